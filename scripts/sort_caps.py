"""Put the capacitors of an extracted netlist in one fixed order, in place.

Magic's ext2spice writes the same coupling capacitors in a different order, and with their two
nodes either way round, from one extraction to the next. The order of the elements sets the
order of the simulator's matrix, so two extractions of one layout gave transients that differed
in their time steps. Each capacitor here gets its nodes in sorted order, the capacitors are
sorted by node pair, and they are numbered again from C0. Devices and every other line stay as
written.

usage: python3 scripts/sort_caps.py NETLIST
"""

import sys
from pathlib import Path


def sort_caps(lines):
    """Return the lines with every C line in fixed order, in the place of the first one."""
    caps = []
    kept = []
    first = None
    for line in lines:
        if line.startswith("C"):
            body, _, comment = line.partition("$")
            fields = body.split()
            if len(fields) != 4:
                raise ValueError(f"capacitor line not 'name node node value': {line!r}")
            _, node_a, node_b, value = fields
            node_a, node_b = sorted((node_a, node_b))
            caps.append((node_a, node_b, value, comment.strip()))
            if first is None:
                first = len(kept)
        else:
            kept.append(line)
    if first is None:
        return kept
    caps.sort()
    written = []
    for number, (node_a, node_b, value, comment) in enumerate(caps):
        line = f"C{number} {node_a} {node_b} {value}"
        written.append(f"{line} $ {comment}" if comment else line)
    return kept[:first] + written + kept[first:]


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip().splitlines()[-1])
    path = Path(sys.argv[1])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(sort_caps(lines)) + "\n")


if __name__ == "__main__":
    main()
