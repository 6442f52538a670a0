"""Figures of the kerquad benches, read from the raw files that each deck writes in $SIGNOFF_DIR.

Each command prints 'name = value' lines and exits non-zero when a file or trace is missing or a
measurement cannot be made, so a broken run never reads as a figure."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import loop, noise, product, raw, stress, waves


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def show(name, value):
    print(f"{name} = {value:.6g}")


def differential(traces, plus, minus):
    return traces[plus] - traces[minus]


def show_fit(name, xs, ys, outs):
    error, k, worst = product.error(xs, ys, outs)
    show(name, error)
    show("gain_k", k)
    show("full_scale_out_mv", k * product.FULL_SCALE ** 2 * 1e3)
    show("worst_x_mv", xs[worst] * 1e3)
    show("worst_y_mv", ys[worst] * 1e3)


# WHOLE CIRCUIT

def whole(args):
    traces = raw.read(folder() / "whole.raw", ["time", "v(outp)", "v(outm)", "v(ready)"])
    time = traces["time"]
    ready = waves.rising(time, traces["v(ready)"], 0.5 * traces["v(ready)"].max())
    if ready > args.start:
        raise waves.WaveError(f"ready rose at {ready * 1e6:.2f} us, after the grid began at {args.start * 1e6:.2f} us")
    out = differential(traces, "v(outp)", "v(outm)")
    x_in = differential(traces, "v(xp_source)", "v(xm_source)")
    y_in = differential(traces, "v(yp_source)", "v(ym_source)")
    xs, ys, outs = [], [], []
    for n in range(args.points * args.points):
        stop = args.start + (n + 1) * args.step
        start = stop - args.window
        xs.append(waves.mean(time, x_in, start, stop))
        ys.append(waves.mean(time, y_in, start, stop))
        outs.append(waves.mean(time, out, start, stop))
    show_fit("prod_err_pct", xs, ys, outs)
    show("ready_us", ready * 1e6)

    show_stress(traces)


def show_stress(traces):
    """Largest terminal voltages of every hv device at every native time point; returns the devices found."""
    found = stress.devices(*stress.read_netlist(folder() / "run.sp", folder() / "cells.spice"))
    worst = stress.largest(traces, found, np.arange(traces["time"].size))
    for key, (volts, device) in worst.items():
        show(f"max_{key}_v", volts)
    print(f"largest terminal voltage {worst['any'][0]:.3f} V on {worst['any'][1]}")
    return found


# ENABLE PULSES

def disable(args):
    """Device stress over the whole run, and its largest value in each pulse's window (rise to next rise)."""
    traces = raw.read(folder() / "dac_disable.raw", ["time"])
    time = traces["time"]
    widths = [(n + 1) * args.step for n in range(args.pulses)]
    end = args.first + sum(widths) + args.pulses * args.gap
    if time[-1] < end - 1e-12:
        raise waves.WaveError(f"the transient ends at {time[-1] * 1e6:.3f} us, before the last pulse's window ends at {end * 1e6:.3f} us")
    found = show_stress(traces)

    rise = args.first
    for width in widths:
        stop = rise + width + args.gap
        rows = np.flatnonzero((time >= rise) & (time < stop))
        if rows.size == 0:
            raise waves.WaveError(f"no time point in the window of the {width * 1e9:.0f} ns pulse")
        volts, device = stress.largest(traces, found, rows)["any"]
        show(f"pulse_{width * 1e9:.0f}ns_max_v", volts)
        print(f"pulse of {width * 1e9:.0f} ns: {volts:.3f} V on {device}")
        rise = stop


# CALIBRATION

def high_at(traces, time, at, name):
    return bool(np.interp(at, time, traces[f"v({name})"]) > 0.5 * traces["v(vddd)"].max())


def code_at(traces, time, at, name="trim"):
    return sum(int(high_at(traces, time, at, f"{name}{n}")) << n for n in range(6))


def applied_at(traces, time, at, name, half):
    """Trim in steps: the six searched bits and the half-weight bit of the applied result."""
    return code_at(traces, time, at, name) + 0.5 * high_at(traces, time, at, half)


# Bit kept while the output has not crossed the threshold: the offset trim raises the output, the
# x trim lowers it at +Yref and raises it at -Yref, and the exchanged search inverts the decision.
SEARCHES = (("trim", False), ("trim", True), ("xdut.xtrim", True), ("xdut.xtrim", False))


def searches(traces, time, strobes, logic_high):
    """(final codes, trial codes) of the four 6-bit searches, decoded from their strobes: both
    offset searches, then the x searches at +Yref and -Yref."""
    if len(strobes) != 6 * len(SEARCHES):
        raise waves.WaveError(f"{len(strobes)} strobes, not the {6 * len(SEARCHES)} of four 6-bit searches")
    # the offset trim's half bit is applied, and may be high, through the x searches
    if any(high_at(traces, time, at, "xdut.trimh") for at in strobes[:2 * 6]) or \
            any(high_at(traces, time, at, "xdut.xtrimh") for at in strobes):
        raise waves.WaveError("a half-weight bit is high during its own search")
    finals, trials = [], []
    for n, (name, kept_high) in enumerate(SEARCHES):
        times = strobes[6 * n:6 * n + 6]
        codes = [code_at(traces, time, at + 50e-9, name) for at in times]
        high = np.interp(times[-1] + 80e-9, time, traces["v(xdut.decision_l)"]) > 0.5 * logic_high
        finals.append(codes[-1] - int(high != kept_high))
        trials.extend(codes)
    return finals, trials


def rule(first, second):
    """The SAR applies c1 + c2 + 1 in half steps, the mean crossing of two searches that each end at or below it."""
    return (first + second + 1) / 2


def headroom(*codes):
    return min(min(code, 63 - code) for code in codes)


def cal(args):
    names = ["time", "v(outp)", "v(outm)", "v(ready)", "v(en)", "v(xdut.strobe_l)", "v(xdut.decision_l)", "v(vdda)",
             "v(vddd)", "i(vvdda)", "i(vvddd)", "v(xp_source)", "v(xm_source)", "v(yp_source)", "v(ym_source)"]
    names += [f"v({name}{n})" for name in ("trim", "xdut.xtrim") for n in range(6)]
    names += ["v(xdut.trimh)", "v(xdut.xtrimh)"]
    traces = raw.read(folder() / "cal.raw", names)
    time = traces["time"]
    logic_high = traces["v(vddd)"].max()
    enable = waves.rising(time, traces["v(en)"], 0.5 * traces["v(en)"].max())
    ready = waves.rising(time, traces["v(ready)"], 0.5 * traces["v(ready)"].max())
    strobes = waves.risings(time, traces["v(xdut.strobe_l)"], 0.5 * logic_high)
    out = differential(traces, "v(outp)", "v(outm)")
    raw_offset = waves.mean(time, out, strobes[0] - 300e-9, strobes[0] - 20e-9)
    calibrated = waves.mean(time, out, ready + 0.5e-6, ready + 1e-6)
    power = -(traces["v(vdda)"] * traces["i(vvdda)"] + traces["v(vddd)"] * traces["i(vvddd)"])
    show("t_cal_us", (ready - enable) * 1e6)
    show("offset_raw_mv", abs(raw_offset) * 1e3)
    show("offset_cal_mv", abs(calibrated) * 1e3)
    show("offset_cal_signed_mv", calibrated * 1e3)
    show("power_mw", waves.mean(time, power, ready + 0.5e-6, ready + 1e-6) * 1e3)
    show("trim_code", applied_at(traces, time, ready + 0.5e-6, "trim", "xdut.trimh"))
    show("xtrim_code", applied_at(traces, time, ready + 0.5e-6, "xdut.xtrim", "xdut.xtrimh"))

    # ALL FOUR SEARCHES
    (first, second, positive, negative), trials = searches(traces, time, strobes, logic_high)
    show("search_first_code", first)
    show("search_second_code", second)
    show("search_rule_code", rule(first, second))
    show("search_headroom_codes", headroom(first, second))
    show("xsearch_pos_code", positive)
    show("xsearch_neg_code", negative)
    show("xsearch_rule_code", rule(positive, negative))
    show("xsearch_headroom_codes", headroom(positive, negative))
    for n, (at, trial) in enumerate(zip(strobes, trials)):
        show(f"trial{n + 1}_code", trial)
        show(f"trial{n + 1}_out_mv", waves.mean(time, out, at - 120e-9, at - 20e-9) * 1e3)
    if ready + 1e-6 > args.grid_start - args.dwell:
        raise waves.WaveError(f"ready rose at {ready * 1e6:.2f} us, too late for the grid at {args.grid_start * 1e6:.2f} us")

    # GRID AT THE KEPT CODE
    x_in = differential(traces, "v(xp_source)", "v(xm_source)")
    y_in = differential(traces, "v(yp_source)", "v(ym_source)")
    xs, ys, outs, drift = [], [], [], []
    for n in range(args.points * args.points):
        stop = args.grid_start + (n + 1) * args.dwell
        xs.append(waves.mean(time, x_in, stop - args.window, stop))
        ys.append(waves.mean(time, y_in, stop - args.window, stop))
        outs.append(waves.mean(time, out, stop - args.window, stop))
        drift.append(outs[-1] - waves.mean(time, out, stop - 2 * args.window, stop - args.window))
    xs, ys, outs = np.array(xs), np.array(ys), np.array(outs)
    show_fit("grid_err_pct", xs, ys, outs)
    show("grid_settle_pct", 100 * np.max(np.abs(drift)) / product.FULL_SCALE)
    for label, sign in (("pos", 1), ("neg", -1)):
        at = np.nonzero((np.abs(xs) < 1e-3) & (np.abs(ys - sign * product.FULL_SCALE) < 1e-3))[0]
        if at.size != 1:
            raise product.FitError(f"the grid has {at.size} points at x = 0, y = {sign * product.FULL_SCALE:+g} V")
        show(f"grid_x0_y{label}_mv", outs[at[0]] * 1e3)


# SIGNAL PATH

def static(args, name="static.raw", stack=True):
    folding_nodes = ["v(xdut.xblocks.trimp)", "v(xdut.xblocks.trimm)"] if stack else []
    traces = raw.read(folder() / name, ["v(outp)", "v(outm)", "v(xp_source)", "v(xm_source)",
                                        "v(yp_source)", "v(ym_source)"] + folding_nodes)
    xs = differential(traces, "v(xp_source)", "v(xm_source)")
    ys = differential(traces, "v(yp_source)", "v(ym_source)")
    outs = differential(traces, "v(outp)", "v(outm)")
    if xs.size != args.points ** 2:
        raise product.FitError(f"the grid holds {xs.size} points, not {args.points ** 2}")
    show_fit("err_pct", xs, ys, outs)
    if stack:
        folding = np.minimum(traces["v(xdut.xblocks.trimp)"], traces["v(xdut.xblocks.trimm)"])
        cascode = np.minimum(traces["v(outp)"] - traces["v(xdut.xblocks.trimp)"], traces["v(outm)"] - traces["v(xdut.xblocks.trimm)"])
        show("sink_vds_min_mv", np.min(folding) * 1e3)
        show("cascode_vds_min_mv", np.min(cascode) * 1e3)


def core(args):
    static(args, "core.raw", stack=False)


def bw(args):
    traces = raw.read(folder() / "bw.raw", ["frequency", "v(outp)", "v(outm)"])
    gain = differential(traces, "v(outp)", "v(outm)")
    show("f3db_mhz", loop.bandwidth(traces["frequency"].real, gain) / 1e6)
    show("gain_lf", abs(gain[0]))


def tian(mode):
    """Return ratio from a voltage and a current injection at the break (Middlebrook's double injection).

    vinjp/vinjm sit in series from outp to fbp (and outm to fbm) and carry the crossing current;
    vsensep/vsensem carry the injected current into fbp/fbm."""
    voltage = raw.read(folder() / f"stb_{mode}_v.raw", ["frequency", "v(outp)", "v(outm)", "v(fbp)", "v(fbm)"])
    current = raw.read(folder() / f"stb_{mode}_i.raw", ["frequency", "i(vinjp)", "i(vinjm)", "i(vsensep)", "i(vsensem)"])
    sign = -1 if mode == "dm" else 1

    def side(traces, plus, minus):
        return (traces[plus] + sign * traces[minus]) / 2

    by_voltage = -side(voltage, "v(outp)", "v(outm)") / side(voltage, "v(fbp)", "v(fbm)")
    from_amplifier = -side(current, "i(vinjp)", "i(vinjm)")
    into_load = from_amplifier + side(current, "i(vsensep)", "i(vsensem)")
    by_current = -from_amplifier / into_load
    return voltage["frequency"].real, (by_voltage * by_current - 1) / (by_voltage + by_current + 2)


def stb(args):
    for mode in ("dm", "cm"):
        frequency, ratio = tian(mode)
        margin, crossing = loop.phase_margin(frequency, ratio)
        show(f"pm_{mode}_deg", margin)
        show(f"fc_{mode}_mhz", crossing / 1e6)
        show(f"t0_{mode}", abs(ratio[0]))


def noise_figure(args):
    worst = None
    for state in ("00", "0f", "f0"):
        traces = raw.read(folder() / f"noise_{state}.raw", ["frequency", "onoise_spectrum"])
        rms = noise.integrated(traces["frequency"].real, np.abs(traces["onoise_spectrum"]))
        show(f"noise_{state}_uv", rms * 1e6)
        worst = rms if worst is None else max(worst, rms)
    show("dr_db", noise.dynamic_range(worst))


def thd(args):
    traces = raw.read(folder() / "thd.raw", ["time", "v(outp)", "v(outm)"])
    out = differential(traces, "v(outp)", "v(outm)")
    show("thd_dbc", waves.thd(traces["time"], out, args.frequency, args.periods))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kerquad.post")
    commands = parser.add_subparsers(dest="bench", required=True)
    grid = commands.add_parser("whole")
    grid.add_argument("--start", type=float, required=True)
    grid.add_argument("--step", type=float, required=True)
    grid.add_argument("--points", type=int, default=3)
    grid.add_argument("--window", type=float, default=300e-9)
    calibration = commands.add_parser("cal")
    calibration.add_argument("--grid-start", type=float, default=29.3e-6)
    calibration.add_argument("--dwell", type=float, default=0.7e-6)
    calibration.add_argument("--points", type=int, default=9)
    calibration.add_argument("--window", type=float, default=100e-9)
    pulses = commands.add_parser("disable")
    pulses.add_argument("--first", type=float, required=True)
    pulses.add_argument("--step", type=float, required=True)
    pulses.add_argument("--pulses", type=int, required=True)
    pulses.add_argument("--gap", type=float, required=True)
    commands.add_parser("static").add_argument("--points", type=int, default=9)
    commands.add_parser("core").add_argument("--points", type=int, default=9)
    commands.add_parser("bw")
    commands.add_parser("stb")
    commands.add_parser("noise")
    sine = commands.add_parser("thd")
    sine.add_argument("--frequency", type=float, default=100e3)
    sine.add_argument("--periods", type=int, default=2)
    args = parser.parse_args(argv)
    handler = {"whole": whole, "disable": disable, "cal": cal, "static": static, "core": core, "bw": bw, "stb": stb, "noise": noise_figure, "thd": thd}[args.bench]
    try:
        handler(args)
    except (raw.RawError, product.FitError, loop.LoopError, noise.NoiseError, waves.WaveError, stress.StressError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
