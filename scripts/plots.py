"""Datasheet plots from the raw files of a signoff sim run at tt.

usage: python3 scripts/plots.py RUNS OUT, where RUNS holds the spec folders of the static, cal, bw
and noise benches (build/signoff/kerquad.sim.BENCH/spec) and OUT is the folder for the PNG files."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kerquad import product, raw  # noqa: E402


def static_curves(folder, out):
    traces = raw.read(folder / "static" / "tt_temp_27" / "static.raw")
    x = traces["v(xp_source)"] - traces["v(xm_source)"]
    y = traces["v(yp_source)"] - traces["v(ym_source)"]
    vo = traces["v(outp)"] - traces["v(outm)"]
    k = product.best_fit(x, y, vo)
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    for level in np.unique(np.round(y, 6)):
        row = np.isclose(y, level)
        left.plot(x[row] * 1e3, vo[row] * 1e3, marker="o", markersize=3, label=f"{level * 1e3:.0f}")
        right.plot(x[row] * 1e3, (vo[row] - k * x[row] * y[row]) / product.FULL_SCALE * 100, marker="o", markersize=3)
    left.set_xlabel("x (mV)")
    left.set_ylabel("output (mV)")
    left.legend(title="y (mV)", fontsize=6, ncol=3)
    right.set_xlabel("x (mV)")
    right.set_ylabel(f"error against {k:.3f}·x·y (% FS)")
    figure.suptitle("Static transfer, tt, 27 C, static bench, extracted core")
    figure.tight_layout()
    figure.savefig(out / "static_tt.png", dpi=80)


def calibration(folder, out):
    traces = raw.read(folder / "cal" / "tt" / "cal.raw")
    time = traces["time"] * 1e6
    shown = (time > 12) & (time < 31)
    time = time[shown]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.4), sharex=True)
    top.plot(time, (traces["v(outp)"] - traces["v(outm)"])[shown] * 1e3)
    top.set_ylabel("outp - outm (mV)")
    top.set_ylim(-60, 60)
    code = sum((traces[f"v(trim{n})"][shown] > 0.6).astype(int) << n for n in range(6))
    xcode = sum((traces[f"v(xdut.xtrim{n})"][shown] > 0.6).astype(int) << n for n in range(6))
    ready = traces["v(ready)"][shown]
    bottom.step(time, code, where="post", label="offset trim")
    bottom.step(time, xcode, where="post", label="x trim")
    bottom.plot(time, ready / ready.max() * 63, linestyle="--", label="ready")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7)
    figure.suptitle("Calibration, tt, 27 C, cal bench, extracted core")
    figure.tight_layout()
    figure.savefig(out / "calibration_tt.png", dpi=80)


def finish_frequency_plot(figure, axis, ylabel, title, path):
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def x_path(folder, out):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for temperature in (-40, 27, 85):
        traces = raw.read(folder / "bw" / f"tt_temp_{temperature}" / "bw.raw")
        frequency = traces["frequency"].real
        gain = np.abs(traces["v(outp)"] - traces["v(outm)"])
        axis.semilogx(frequency, 20 * np.log10(gain / gain[0]), label=f"{temperature} C")
    axis.set_ylim(-20, 6)
    axis.axhline(-3, color="grey", linewidth=0.5)
    finish_frequency_plot(figure, axis, "x to output, relative to 10 kHz (dB)",
                          "x-path response, y at full scale, tt, bw bench, extracted core", out / "x_path_tt.png")


def output_noise(folder, out):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    labels = {"00": "x = 0, y = 0", "0f": "x = 0, y = FS", "f0": "x = FS, y = 0"}
    for state, label in labels.items():
        traces = raw.read(folder / "noise" / "tt_temp_27" / f"noise_{state}.raw")
        axis.loglog(traces["frequency"].real, np.abs(traces["onoise_spectrum"]) * 1e9, label=label)
    finish_frequency_plot(figure, axis, "output noise (nV/√Hz)",
                          "Differential output noise, tt, 27 C, noise bench (.noise), extracted core", out / "noise_tt.png")


def main():
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    static_curves(runs / "kerquad.sim.static" / "spec", out)
    calibration(runs / "kerquad.sim.cal" / "spec", out)
    x_path(runs / "kerquad.sim.bw" / "spec", out)
    output_noise(runs / "kerquad.sim.noise" / "spec", out)


if __name__ == "__main__":
    main()
