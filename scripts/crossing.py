"""Runs block benches at the crossings of process, passives, temperature and supply.

usage: python3 scripts/crossing.py [-j 2] [--at NAME ...] [--process ss --temp -40 ...] [BENCH ...]"""

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "blocks"
NGRUN = ROOT / "scripts" / "ngrun"
OUT = ROOT / "build" / "crossings"


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    res: str
    cap: str
    temp: float
    vdd: float
    vddd: float

    def describe(self):
        return (f"{self.process}, res_{self.res}, cap_{self.cap}, {self.temp:g} C, "
                f"{self.vdd:g} V, vddd {self.vddd:g} V")


# Passives follow the process as in the sign-off corners, except in the crossing that sets slow
# transistors against the passives of the fast corner.
CROSSINGS = {crossing.name: crossing for crossing in [
    Crossing("ss_m40_3v0", "ss", "wcs", "wcs", -40, 3.0, 1.08),
    Crossing("ss_85_3v0", "ss", "wcs", "wcs", 85, 3.0, 1.08),
    Crossing("ff_85_3v0", "ff", "bcs", "bcs", 85, 3.0, 1.32),
    Crossing("ss_bcs_m40_3v0", "ss", "bcs", "bcs", -40, 3.0, 1.08),
    Crossing("ss_m40_3v6", "ss", "wcs", "wcs", -40, 3.6, 1.08),
    Crossing("tt", "tt", "typ", "typ", 27, 3.3, 1.2),
]}
STANDARD = ["ss_m40_3v0", "ss_85_3v0", "ff_85_3v0", "ss_bcs_m40_3v0"]
EXTRA = {"shifters": ["ss_m40_3v6"]}

# Values that a bench takes from another bench run at the same crossing: the bias currents from
# the bias generator and the quad gate centres from the shift servo.
TAKES = {
    "ota": {"ib_ota": ("bias", "ib_ota"), "ib_cmfb": ("bias", "ib_cmfb")},
    "cmfb": {"ib_ota": ("bias", "ib_ota"), "ib_cmfb": ("bias", "ib_cmfb")},
    "core": {"ib_ota": ("bias", "ib_ota"), "ib_cmfb": ("bias", "ib_cmfb"),
             "xcs": ("lsbias", "x_gate_centre"), "zcs": ("lsbias", "z_gate_centre")},
    "quad_in": {"gcs": ("lsbias", "x_gate_centre")},
    "quad_out": {"gcs": ("lsbias", "z_gate_centre")},
    "dac_enable": {"iref": ("bias", "ib_dac")},
}


# PASS CRITERIA
@dataclass
class Check:
    label: str
    figure: str
    low: float | Callable | None = None
    high: float | Callable | None = None
    scale: float = 1.0
    unit: str = ""


@dataclass
class Criterion:
    text: str
    checks: list[Check] = field(default_factory=list)


CRITERIA = {
    "bias": Criterion(
        "starts in all four start-up cases, bias_ok asserted while running and released when off, "
        "detector trips between 50 and 90 % of the running current; its currents are judged in the "
        "benches that take them",
        [Check("started", r"started_.*", 1, 1),
         Check("iok running", r"iok_running", low=lambda c: 0.9 * c.vdd, unit="V"),
         Check("iok off", r"iok_off", high=0.1, unit="V"),
         Check("trip", r"iok_trip_fraction", 0.5, 0.9),
         Check("ib_ptat", r"ib_ptat", scale=1e6, unit="uA"),
         Check("ib_ota", r"ib_ota", scale=1e6, unit="uA")]),
    "lsbias": Criterion(
        "quad_in overdrive 0.40 to 0.50 V, quad_out 0.53 to 0.63 V, x gate at most 2.45 V, z gate "
        "at most 2.65 V, top source of z saturated, ok asserted, overshoot on a 10 mV step at most "
        "10 %",
        [Check("od in", r"quad_in_overdrive", 0.40, 0.50, unit="V"),
         Check("od out", r"quad_out_overdrive", 0.53, 0.63, unit="V"),
         Check("x gate", r"highest_x_gate", high=2.45, unit="V"),
         Check("z gate", r"highest_z_gate", high=2.65, unit="V"),
         Check("z top margin", r"z_top_source_margin", low=0.0, unit="V"),
         Check("ok after en", r"ok_settling_time", low=0.0, scale=1e6, unit="us"),
         Check("ok with en low", r"ok_with_en_low", high=0.1, unit="V"),
         Check("overshoot", r"step_overshoot_[xz]_pct", high=10.0, unit="%")]),
    "ls": Criterion(
        "overshoot at most 10 % on 10 mV steps up and down, x and z",
        [Check("overshoot", r"[xz]_overshoot_(up|down)_pct", high=10.0, unit="%"),
         Check("rise", r"[xz]_rise_time", scale=1e9, unit="ns")]),
    "sw": Criterion(
        "series Ron at most 100 Ohm at 0.675, 0.8 and 0.925 V with vdda 3.0 V, output within 10 % "
        "of its new level inside one 10 MHz clock cycle",
        [Check("Ron", r"series_ron_at_.*", high=100.0, unit="Ohm"),
         Check("settling", r"outp_90pct_to_(vcm|input)", high=100e-9, scale=1e9, unit="ns")]),
    "quad_in": Criterion(
        "every device in triode with 0.15 V to spare at full scale, half-scale error at most "
        "0.7 %FS, with the servo's gate centre",
        [Check("triode margin", r"triode_margin_.*", low=0.15, unit="V"),
         Check("half-scale error", r"half_signal_error_pct_.*", -0.7, 0.7, unit="%FS"),
         Check("K", r"k_eff_.*", scale=1e6, unit="uA/V2")]),
    "quad_out": Criterion(
        "every device in triode with 0.15 V to spare at full scale, half-scale error at most "
        "0.7 %FS, with the servo's gate centre",
        [Check("triode margin", r"triode_margin_.*", low=0.15, unit="V"),
         Check("half-scale error", r"half_signal_error_pct_.*", -0.7, 0.7, unit="%FS"),
         Check("K", r"k_eff_.*", scale=1e6, unit="uA/V2")]),
    "ota": Criterion(
        "open-loop DC gain into the quad load at least 23.3 dB (T0 of 2.0 at beta 0.136), phase "
        "margin at its own unity gain at least 55 deg, gain at outp 0.675 V within 10 % of the "
        "centre, tail node at most 1.8 V",
        [Check("A0", r"a0_db", low=23.3, unit="dB"),
         Check("PM", r"pm_at_ugf", low=55.0, unit="deg"),
         Check("gain at 0.675 V", r"gain_ratio_at_outp_0675", low=0.9),
         Check("tail", r"v_tail", high=1.8, unit="V"),
         Check("gm", r"gm_in", scale=1e3, unit="mS")]),
    "cmfb": Criterion(
        "common-mode loop gain at least 30 dB, phase margin at least 60 deg, output common mode "
        "within 20 mV of vcm",
        [Check("T0 cm", r"t0_cm_db", low=30.0, unit="dB"),
         Check("PM cm", r"pm_cm", low=60.0, unit="deg"),
         Check("cm error", r"vout_cm_error_mv", -20.0, 20.0, unit="mV")]),
    "core": Criterion(
        "differential phase margin at least 55 deg, common-mode at least 60 deg and crossing below "
        "the differential loop, T0 at least 2.0, x bandwidth at least 1 MHz, output common mode "
        "within 20 mV of vcm",
        [Check("PM dm", r"pm_dm_.*", low=55.0, unit="deg"),
         Check("PM cm", r"pm_cm_.*", low=60.0, unit="deg"),
         Check("fc cm / fc dm", r"cm_dm_crossover_ratio_.*", high=1.0),
         Check("T0", r"t0_dm_.*", low=2.0),
         Check("bw_x", r"bw_x_.*", low=1e6, scale=1e-6, unit="MHz"),
         Check("out cm", r"vout_cm_.*", 0.78, 0.82, unit="V"),
         Check("gain", r"gain_.*")]),
    "dac_enable": Criterion(
        "differential current at code 63 within half an LSB within the 20 wake cycles (2 us) after "
        "en, with the bias generator's DAC current",
        [Check("settling", r"dac_en_settle_ns", 0.0, 2000.0, unit="ns")]),
    "trim_step_tt": Criterion(
        "trim range beyond -27 and +27 mV at codes 0 and 63, step at most 2.0 mV",
        [Check("code 0", r"out_code0_mv", high=-27.0, unit="mV"),
         Check("code 63", r"out_code63_mv", low=27.0, unit="mV"),
         Check("step", r"step_mv", high=2.0, unit="mV")]),
    "cmp": Criterion(
        "every decision right (four at 1 mV in both orientations, four at 30 mV), decision at most "
        "20 ns after the strobe, no device above 3.63 V",
        [Check("low decisions", r"case[0246]_q", 0, 0),
         Check("high decisions", r"case[1357]_q", 1, 1),
         Check("delay", r"case\d_delay_ns|30mv_delay_ns", 0.0, 20.0, unit="ns"),
         Check("stress", r"stress_worst_v", high=3.63, unit="V")]),
    "shifters": Criterion(
        "both shifters pass both edges within 20 ns to full levels (within 50 mV of the rails), "
        "static current at most 0.1 uA on each supply, no device above 3.63 V",
        [Check("delay", r"ls(up|dn)_delay_(rise|fall)_ns", 0.0, 20.0, unit="ns"),
         Check("up high", r"lsup_out_high_v", low=lambda c: c.vdd - 0.05, unit="V"),
         Check("down high", r"lsdn_out_high_v", low=lambda c: c.vddd - 0.05, unit="V"),
         Check("lows", r"ls(up|dn)_out_low_v", high=0.05, unit="V"),
         Check("static", r"vdd[ad]_static_ua", high=0.1, unit="uA"),
         Check("stress", r"hv_v(gs|ds)_peak_v", high=3.63, unit="V")]),
    "xtrim": Criterion(
        "x trim range beyond 25 mV at both ends and both reference signs (17 mV of x_eq and 7.5 mV "
        "of comparator at three sigma), a 16-code step within half a step 300 ns after the code "
        "changes (3.1 %)",
        [Check("+Yref code 0", r"pos0_mv", low=25.0, unit="mV"),
         Check("+Yref code 63", r"pos63_mv", high=-25.0, unit="mV"),
         Check("-Yref code 0", r"neg0_mv", high=-25.0, unit="mV"),
         Check("-Yref code 63", r"neg63_mv", low=25.0, unit="mV"),
         Check("settling", r"settle_(pos|neg)_pct", -3.1, 3.1, unit="%"),
         Check("step", r"step_(pos|neg)_mv", unit="mV")]),
}


def judge(bench, crossing, found):
    verdicts = []
    for check in CRITERIA[bench].checks:
        values = [value for name, values in found.items() if re.fullmatch(check.figure, name)
                  for value in values]
        low = check.low(crossing) if callable(check.low) else check.low
        high = check.high(crossing) if callable(check.high) else check.high
        if not values:
            verdicts.append((check, None, False))
            continue
        inside = all((low is None or value >= low) and (high is None or value <= high)
                     for value in values)
        verdicts.append((check, values, inside))
    return verdicts


def shown(check, values):
    if values is None:
        return f"{check.label} missing"
    scaled = sorted(value * check.scale for value in values)
    lowest, highest = f"{scaled[0]:.4g}", f"{scaled[-1]:.4g}"
    if check.low is not None and check.high is None:
        text = lowest
    elif check.high is not None and check.low is None:
        text = highest
    elif lowest == highest:
        text = lowest
    else:
        text = f"{lowest} to {highest}"
    return f"{check.label} {text} {check.unit}".rstrip()


# DECK REWRITING
NUMBER = r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([\w.]+)\s*=\s*({NUMBER})\s*$")


def assign(line, name, value):
    return re.sub(rf"\b{name}\s*=\s*\S+", f"{name}={value:g}", line)


def corner_section(line, crossing):
    match = re.match(r"(\.lib\s+)(\S+)(\s+)(\S+)(.*)", line, re.IGNORECASE)
    if not match:
        return line
    head, library, space, section, tail = match.groups()
    corners = {"cornermoshv.lib": ("mos", crossing.process), "cornermoslv.lib": ("mos", crossing.process),
               "cornerres.lib": ("res", crossing.res), "cornercap.lib": ("cap", crossing.cap)}
    if library.lower() in corners:
        kind, corner = corners[library.lower()]
        section = re.sub(rf"^{kind}_[a-z]+", f"{kind}_{corner}", section)
    return head + library + space + section + tail


def expand(deck):
    """Lines of a deck with its include paths made absolute and bench fragments inlined."""
    lines = []
    for line in deck.read_text().splitlines():
        match = re.match(r"(\.(?:include|inc|lib)\s+)(\S+)(.*)", line, re.IGNORECASE)
        if match and (deck.parent / match.group(2)).exists():
            target = (deck.parent / match.group(2)).resolve()
            if target.parent == BLOCKS:
                lines += expand(target)
                continue
            line = match.group(1) + str(target) + match.group(3)
        lines.append(line)
    return lines


def rewrite(deck, crossing, values):
    lines = expand(deck)
    out = [f"{lines[0]} at {crossing.describe()}", f".temp {crossing.temp:g}"]
    for line in lines[1:]:
        command = line.strip().lower()
        if command.startswith(".temp"):
            continue
        if command.startswith(".lib"):
            line = corner_section(line, crossing)
        if re.match(rf"(set|option)\s+temp\s*=\s*{NUMBER}$", command):
            line = re.sub(rf"temp\s*=\s*{NUMBER}", f"temp={crossing.temp:g}", line)
        if re.match(rf"foreach\s+t(\s+{NUMBER})+$", command):
            line = re.sub(rf"(foreach\s+t)(\s+{NUMBER})+", rf"\g<1> {crossing.temp:g}", line)
        if re.match(r"set\s+temps\s*=", command):
            line = re.sub(r"\(.*\)", f"( {crossing.temp:g} )", line)
        if command.startswith(".param") or command.startswith("alterparam"):
            line = assign(assign(line, "vdd", crossing.vdd), "vddd", crossing.vddd)
        for name, value in values.items():
            if re.match(rf"set\s+{name}\s*=", command):
                line = re.sub(r"\(.*\)", f"( {value:g} )", line)
            elif command.startswith(".param"):
                line = assign(line, name, value)
        out.append(line)
    return "\n".join(out) + "\n"


# RUNNING
def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def run(bench, crossing, values):
    folder = OUT / crossing.name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{bench}.sp"
    deck.write_text(rewrite(BLOCKS / f"{bench}.sp", crossing, values))
    result = subprocess.run([str(NGRUN), str(deck), str(folder / bench)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{bench}.log").write_text(log)
    found = figures(log)
    (folder / f"{bench}.json").write_text(json.dumps({"values": values, "figures": found}, indent=1))
    return result.returncode, found


def taken(bench, crossing, results):
    values = {}
    for name, (source, figure) in TAKES.get(bench, {}).items():
        code, found = results[source, crossing.name]
        if code != 0 or len(found.get(figure, [])) != 1:
            raise LookupError(f"{bench} at {crossing.name}: no single {figure} from {source}")
        values[name] = found[figure][0]
    return values


def run_taking(bench, crossing, results):
    try:
        values = taken(bench, crossing, results)
    except LookupError as missing:
        print(missing, file=sys.stderr)
        return -1, {}
    return run(bench, crossing, values)


def row(bench, crossing, code, found, first=True):
    verdicts = judge(bench, crossing, found)
    passed = code == 0 and all(inside for _, _, inside in verdicts)
    figures_text = "; ".join(shown(check, values) for check, values, _ in verdicts)
    if code != 0:
        figures_text = f"run failed ({code}); " + figures_text
    failed = ", ".join(check.label for check, _, inside in verdicts if not inside)
    verdict = "pass" if passed else f"fail ({failed or 'run'})"
    head = f"| {bench} | {CRITERIA[bench].text} |" if first else "| | |"
    return passed, f"{head} {crossing.name} | {figures_text} | {verdict} |"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("benches", nargs="*", default=list(CRITERIA))
    parser.add_argument("--at", action="append", choices=list(CROSSINGS))
    parser.add_argument("--process", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--res", default="typ", choices=["typ", "bcs", "wcs"])
    parser.add_argument("--cap", default="typ", choices=["typ", "bcs", "wcs"])
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--vddd", type=float, default=1.2)
    parser.add_argument("--name")
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=[1, 2])
    args = parser.parse_args()

    unknown = [bench for bench in args.benches if bench not in CRITERIA]
    if unknown:
        parser.error(f"no criterion for {', '.join(unknown)}")
    if args.process:
        name = args.name or f"{args.process}_{args.res}_{args.cap}_{args.temp:g}_{args.vdd:g}_{args.vddd:g}"
        crossings = [Crossing(name, args.process, args.res, args.cap, args.temp, args.vdd, args.vddd)]
        plan = [(bench, crossings[0]) for bench in args.benches]
    elif args.at:
        plan = [(bench, CROSSINGS[name]) for bench in args.benches for name in args.at]
    else:
        plan = [(bench, CROSSINGS[name]) for bench in args.benches
                for name in STANDARD + EXTRA.get(bench, [])]

    # The benches that others take values from run first, at every crossing that needs them.
    providers = {}
    for bench, crossing in plan:
        for source, _ in TAKES.get(bench, {}).values():
            providers[source, crossing.name] = (source, crossing)
    providers = list(providers.values())
    results = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = pool.map(lambda item: run(item[0], item[1], {}), providers)
        for (bench, crossing), outcome in zip(providers, outcomes):
            results[bench, crossing.name] = outcome
        rest = [(bench, crossing) for bench, crossing in plan if (bench, crossing.name) not in results]
        jobs = [pool.submit(run_taking, bench, crossing, results) for bench, crossing in rest]
        for (bench, crossing), job in zip(rest, jobs):
            results[bench, crossing.name] = job.result()

    lines = ["| Bench | Criterion | Crossing | Figures | Result |", "|---|---|---|---|---|"]
    failures = 0
    for index, (bench, crossing) in enumerate(plan):
        first = index == 0 or plan[index - 1][0] != bench
        passed, text = row(bench, crossing, *results[bench, crossing.name], first)
        failures += not passed
        lines.append(text)
    table = "\n".join(lines) + "\n"
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "table.md").write_text(table)
    print(table, end="")
    print(f"{len(plan)} runs, {failures} failing")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
