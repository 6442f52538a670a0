"""Offset drift after a trim found at 27 C: a command bench that runs its own ngspice deck.

The deck takes the corner's models and the cells from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, finds
the trim code at 27 C by the SAR's rule, and holds it at -40 C and 85 C."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURES = (27, -40, 85)

DECK = """kerquad offset drift with the trim held from 27 C
.include {header}
.include {netlist}
.include {root}/spice/kerquad.spice
.param vz=0.5 x_dc=0 x_ac=0 y_dc=0 code=32 x_sine=0 t_step_cm=1 t_step_x=1 t_step_z=1 step_cm=0 step_x=0 step_z=0
.include {root}/benches/analog.spice
vjoinp fbp outp 0
vjoinm fbm outm 0

.control
option temp=27
.endc
{search}
.control
{runs}
.endc
.end
"""

RUN = """option temp={temperature}
op
let offset_{label} = v(outp) - v(outm)
print offset_{label}
"""


def label(temperature):
    return f"m{-temperature}" if temperature < 0 else f"p{temperature}"


def largest_drift(offsets):
    """Largest change in V of the offset from its value at 27 C, over the other temperatures."""
    if 27 not in offsets or len(offsets) < 2:
        raise ValueError("need the offset at 27 C and at one other temperature or more")
    return max(abs(offset - offsets[27]) for temperature, offset in offsets.items() if temperature != 27)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    runs = "".join(RUN.format(temperature=t, label=label(t)) for t in TEMPERATURES)
    # Run directly by ngspice, an included control block lost its $& values, so the search is written in.
    search = (ROOT / "benches" / "trim_search.spice").read_text()
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, search=search, runs=runs)
    (folder / "drift.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "drift.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "drift.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small", done.stdout + done.stderr):
        print(f"error: ngspice failed, see {folder / 'drift.log'}", file=sys.stderr)
        return 1
    offsets = {}
    for temperature in TEMPERATURES:
        match = re.search(rf"(?m)^offset_{label(temperature)} = (\S+)", done.stdout)
        if not match:
            print(f"error: no offset at {temperature} C in {folder / 'drift.log'}", file=sys.stderr)
            return 1
        offsets[temperature] = float(match[1])
    code = re.search(r"(?m)^trim_code = (\S+)", done.stdout)
    if not code:
        print("error: no trim code", file=sys.stderr)
        return 1
    for temperature, offset in offsets.items():
        print(f"offset_{label(temperature)}_mv = {offset * 1e3:.6g}")
    print(f"trim_code = {float(code[1]):.6g}")
    print(f"drift_mv = {largest_drift(offsets) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
