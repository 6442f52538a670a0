import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
DESIGN = Path("ihp-sg13g2") / "kerquad_sar" / "base"
SDC = ROOT / "flow" / "kerquad_sar.sdc"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

STA = """read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def parse_slacks(text):
    """Worst setup and hold slack in ns from OpenSTA's report_worst_slack lines."""
    slacks = {}
    for kind, check in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"expected one 'worst slack {kind}' line, found {len(found)}")
        if not re.fullmatch(NUMBER, found[0]):
            raise ValueError(f"worst slack {kind} is not a number: {found[0]!r}")
        value = float(found[0])
        # OpenSTA reports an unconstrained design as a huge slack
        if not math.isfinite(value) or abs(value) > 1e4:
            raise ValueError(f"worst slack {kind} of {value} means no constrained path")
        slacks[check] = value
    return slacks


def parse_violations(text):
    """The detailed router's violation count after its last iteration."""
    found = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", text, re.MULTILINE)
    if not found:
        raise ValueError("no 'Number of violations' line in the detailed-route log")
    if not re.fullmatch(r"\d+", found[-1]):
        raise ValueError(f"violation count is not a whole number: {found[-1]!r}")
    return int(found[-1])


def count_markers(report):
    """Violations listed in the detailed router's DRC report, which is empty on a clean route."""
    return len(re.findall(r"^\s*violation type:", report, re.MULTILINE))


def parse_size(report):
    """Standard-cell count and area in um2 from the flow's final metrics."""
    metrics = json.loads(report)
    try:
        return int(metrics["finish__design__instance__count__stdcell"]), float(metrics["finish__design__instance__area__stdcell"])
    except KeyError as missing:
        raise ValueError(f"final metrics lack {missing}") from None


def time_corner(corner, results, folder):
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
    script = STA.format(liberty=platform / "lib" / LIBERTY[corner], odb=results / "6_final.odb", sdc=SDC,
                        spef=results / "6_final.spef")
    path = folder / f"sta_{corner}.tcl"
    path.write_text(script)
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(path)],
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"sta_{corner}.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\[ERROR", log, re.MULTILINE):
        raise RuntimeError(f"OpenSTA failed at the {corner} corner, see {folder / f'sta_{corner}.log'}")
    return parse_slacks(log)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", WORK))
    folder.mkdir(parents=True, exist_ok=True)
    results, logs = WORK / "results" / DESIGN, WORK / "logs" / DESIGN

    # The flow rebuilds only when the RTL or the flow folder has changed.
    built = subprocess.run(["make", "flow"], cwd=ROOT, capture_output=True, text=True, timeout=3600)
    (folder / "make_flow.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        print(f"error: make flow failed, see {folder / 'make_flow.log'}", file=sys.stderr)
        return 1

    try:
        for needed in ("6_final.odb", "6_final.spef"):
            if not (results / needed).is_file():
                raise ValueError(f"the flow left no {needed}")
        figures = {}
        for corner in LIBERTY:
            slacks = time_corner(corner, results, folder)
            figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
            figures[f"hold_slack_{corner}_ns"] = slacks["hold"]
        # Either source alone could miss a count, so the larger one stands.
        markers = count_markers((WORK / "reports" / DESIGN / "5_route_drc.rpt").read_text())
        figures["route_violations"] = max(parse_violations((logs / "5_2_route.log").read_text()), markers)
        cells, area = parse_size((logs / "6_report.json").read_text())
        wall = (WORK / "wall_s").read_text().strip()
        if not wall.isdigit():
            raise ValueError(f"the flow's wall time is not a whole number of seconds: {wall!r}")
    except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.6g}")
    print(f"flow_wall_s = {wall}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
