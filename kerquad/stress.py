"""Largest terminal voltages of the hv devices in a transient, from the deck, its cells and its raw file."""

import re
from pathlib import Path

import numpy as np

MOS = re.compile(r"sg13_hv_[np]mos", re.I)


class StressError(ValueError):
    pass


def _lines(path):
    text = Path(path).read_text(errors="replace")
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    lines = []
    for line in text.split("\n"):
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def read_netlist(deck, cells):
    """({subcircuit: (ports, [(name, nodes, model)])}, [top-level (name, nodes, model)])."""
    subcircuits, top, inside = {}, [], None
    for line in _lines(cells) + _lines(deck):
        words = [word for word in line.split() if "=" not in word and word.lower() != "params:"]
        first = words[0].lower()
        if first == ".subckt":
            inside = words[1].lower()
            subcircuits[inside] = ([word.lower() for word in words[2:]], [])
        elif first == ".ends":
            inside = None
        elif first[0] == "x" and len(words) > 2:
            element = (first, [word.lower() for word in words[1:-1]], words[-1].lower())
            (subcircuits[inside][1] if inside else top).append(element)
    return subcircuits, top


def devices(subcircuits, top):
    """Every hv MOS with its drain, gate, source and body as ngspice names them in a raw file."""
    found = []

    def expand(elements, prefix, mapping):
        for name, nodes, model in elements:
            named = [mapping.get(node, node if node == "0" else prefix + node) for node in nodes]
            if MOS.fullmatch(model):
                found.append((prefix + name, named))
            elif model in subcircuits:
                ports, inner = subcircuits[model]
                if len(ports) != len(named):
                    raise StressError(f"{prefix + name} has {len(named)} nodes, {model} has {len(ports)} ports")
                expand(inner, prefix + name + ".", dict(zip(ports, named)))

    expand(top, "", {})
    if not found:
        raise StressError("no hv MOS device in the netlist")
    return found


PAIRS = (("vgs", 1, 2), ("vds", 0, 2), ("vgd", 1, 0), ("vgb", 1, 3), ("vdb", 0, 3), ("vsb", 2, 3))


def largest(traces, found, rows):
    """{pair: (volts, device)} over the given rows of the raw file, for every terminal pair.

    The pairs are vgs, vds, vgd, vgb, vdb and vsb, and 'any' holds the largest of them all."""
    def voltage(node):
        if node == "0":
            return np.zeros(len(rows))
        key = f"v({node})"
        if key not in traces:
            raise StressError(f"no trace of node {node}")
        return np.asarray(traces[key])[rows]

    worst = {key: (0.0, "") for key, _, _ in PAIRS}
    worst["any"] = (0.0, "")
    for name, nodes in found:
        volts = [voltage(node) for node in nodes]
        for key, first, second in PAIRS:
            peak = float(np.max(np.abs(volts[first] - volts[second])))
            if peak > worst[key][0]:
                worst[key] = (peak, name)
            if peak > worst["any"][0]:
                worst["any"] = (peak, f"{name} {key}")
    return worst
