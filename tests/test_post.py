import numpy as np
import pytest

from kerquad import post, product, raw

from . import rawfile

FS = product.FULL_SCALE
LEVELS = np.linspace(-FS, FS, 9)


def run(monkeypatch, tmp_path, capsys, *argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = post.main(list(argv))
    printed = capsys.readouterr().out
    figures = {}
    for line in printed.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return status, figures


def grid():
    y, x = np.meshgrid(LEVELS, LEVELS, indexing="ij")
    return x.ravel(), y.ravel()


def sources(x, y):
    return {"v(xp_source)": 0.8 + x / 2, "v(xm_source)": 0.8 - x / 2,
            "v(yp_source)": 0.8 + y / 2, "v(ym_source)": 0.8 - y / 2}


# STATIC GRID

@pytest.mark.parametrize("worst", [0, 80])
def test_static_error_and_headroom(monkeypatch, tmp_path, capsys, worst):
    x, y = grid()
    out = 4.0 * x * y
    out[worst] += 2.5e-3
    trimp = np.full(81, 0.45)
    trimp[40] = 0.38
    traces = {"v(outp)": 0.8 + out / 2, "v(outm)": 0.8 - out / 2, **sources(x, y),
              "v(xdut.xblocks.trimp)": trimp, "v(xdut.xblocks.trimm)": np.full(81, 0.47)}
    rawfile.write(tmp_path / "static.raw", traces, plot="DC transfer characteristic")
    status, figures = run(monkeypatch, tmp_path, capsys, "static", "--points", "9")
    assert status == 0
    k = np.dot(x * y, out) / np.dot(x * y, x * y)
    assert figures["err_pct"] == pytest.approx(np.max(np.abs(out - k * x * y)) / FS * 100, rel=1e-4)
    assert figures["err_pct"] > 0.9
    assert figures["sink_vds_min_mv"] == pytest.approx(380)
    # outp - trimp at the lowest output and the lowest trimp
    expected = 1e3 * min(np.min(0.8 + out / 2 - trimp), np.min(0.8 - out / 2 - 0.47))
    assert figures["cascode_vds_min_mv"] == pytest.approx(expected)


def test_static_wrong_grid_size_fails(monkeypatch, tmp_path, capsys):
    x, y = grid()
    out = 4.0 * x * y
    traces = {"v(outp)": 0.8 + out / 2, "v(outm)": 0.8 - out / 2, **sources(x, y),
              "v(xdut.xblocks.trimp)": np.full(81, 0.45), "v(xdut.xblocks.trimm)": np.full(81, 0.45)}
    rawfile.write(tmp_path / "static.raw", {name: values[:72] for name, values in traces.items()})
    status, _ = run(monkeypatch, tmp_path, capsys, "static", "--points", "9")
    assert status == 1


# SMALL-SIGNAL BENCHES

def test_bandwidth_of_single_pole(monkeypatch, tmp_path, capsys):
    frequency = np.logspace(3, 9, 601)
    gain = 1.0 / (1 + 1j * frequency / 2.0e6)
    rawfile.write(tmp_path / "bw.raw", {"frequency": frequency + 0j, "v(outp)": gain / 2, "v(outm)": -gain / 2},
                  plot="AC Analysis")
    status, figures = run(monkeypatch, tmp_path, capsys, "bw")
    assert status == 0
    assert figures["f3db_mhz"] == pytest.approx(2.0, rel=0.01)
    assert figures["gain_lf"] == pytest.approx(1.0, rel=1e-3)


def two_pole(frequency, t0, first, second):
    s = 1j * frequency
    return t0 / ((1 + s / first) * (1 + s / second))


def write_break(folder, mode, frequency, loop_gain):
    """Voltage and current injection files whose ratios both equal 2T + 1, so the combined ratio is T."""
    ratio = 2 * loop_gain + 1
    sign = -1 if mode == "dm" else 1
    fb = np.full(frequency.size, 0.5 + 0j)
    rawfile.write(folder / f"stb_{mode}_v.raw", {"frequency": frequency + 0j, "v(outp)": -ratio * fb,
                                                  "v(outm)": sign * -ratio * fb, "v(fbp)": fb, "v(fbm)": sign * fb},
                  plot="AC Analysis")
    injected = ratio.copy()
    sensed = 1 + ratio
    rawfile.write(folder / f"stb_{mode}_i.raw", {"frequency": frequency + 0j, "i(vinjp)": injected,
                                                  "i(vinjm)": sign * injected, "i(vsensep)": sensed,
                                                  "i(vsensem)": sign * sensed},
                  plot="AC Analysis")


def test_stb_margins_of_analytic_loops(monkeypatch, tmp_path, capsys):
    frequency = np.logspace(2, 9, 701)
    write_break(tmp_path, "dm", frequency, two_pole(frequency, 1000, 1e3, 1e6))
    write_break(tmp_path, "cm", frequency, two_pole(frequency, 100, 1e4, 1e8))
    status, figures = run(monkeypatch, tmp_path, capsys, "stb")
    assert status == 0
    assert figures["pm_dm_deg"] == pytest.approx(51.8, abs=0.3)
    assert figures["t0_dm"] == pytest.approx(abs(two_pole(frequency[0], 1000, 1e3, 1e6)), rel=1e-4)
    # T0 = 100 with poles at 10 kHz and 100 MHz: crossing near 1 MHz, margin 90.0 degrees
    assert figures["pm_cm_deg"] == pytest.approx(90.0, abs=0.1)
    assert figures["t0_cm"] == pytest.approx(100, rel=1e-3)
    assert figures["fc_cm_mhz"] == pytest.approx(1.0, rel=0.02)


@pytest.mark.parametrize("worst", ["00", "f0"])
def test_noise_takes_the_worst_state(monkeypatch, tmp_path, capsys, worst):
    frequency = np.logspace(3, 6, 301)
    for state in ("00", "0f", "f0"):
        density = np.full(frequency.size, 300e-9 if state == worst else 100e-9)
        rawfile.write(tmp_path / f"noise_{state}.raw", {"frequency": frequency, "onoise_spectrum": density},
                      plot="Noise Spectral Density Curves")
    status, figures = run(monkeypatch, tmp_path, capsys, "noise")
    assert status == 0
    rms = 300e-9 * np.sqrt(1e6 - 1e3)
    assert figures[f"noise_{worst}_uv"] == pytest.approx(rms * 1e6, rel=1e-3)
    assert figures["dr_db"] == pytest.approx(20 * np.log10(FS / np.sqrt(2) / rms), abs=0.01)


@pytest.mark.parametrize("second, third", [(-50, -60), (-60, -50)])
def test_thd_counts_both_harmonics(monkeypatch, tmp_path, capsys, second, third):
    time = np.linspace(0, 40e-6, 40001)
    phase = 2 * np.pi * 100e3 * time
    out = FS * (np.sin(phase) + 10 ** (second / 20) * np.sin(2 * phase) + 10 ** (third / 20) * np.sin(3 * phase))
    rawfile.write(tmp_path / "thd.raw", {"time": time, "v(outp)": out / 2, "v(outm)": -out / 2})
    status, figures = run(monkeypatch, tmp_path, capsys, "thd", "--periods", "2")
    assert status == 0
    assert figures["thd_dbc"] == pytest.approx(10 * np.log10(1e-5 + 1e-6), abs=0.05)


@pytest.mark.parametrize("cold, hot, expected", [(2.1e-3, 0.4e-3, 1.6e-3), (0.4e-3, -1.3e-3, 1.8e-3)])
def test_drift_takes_the_worst_temperature(cold, hot, expected):
    from kerquad import drift
    assert drift.largest_drift({27: 0.5e-3, -40: cold, 85: hot}) == pytest.approx(expected)


def test_drift_without_27_fails():
    from kerquad import drift
    with pytest.raises(ValueError):
        drift.largest_drift({-40: 1e-3, 85: 2e-3})


# WHOLE CIRCUIT

CELLS = """.subckt pair vdda vss in out
XM1 out in vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XM2 out in vdda vdda sg13_hv_pmos w=1u l=1u ng=1 m=1
.ends
"""


def whole_case(folder, ready_at=20e-6, worst=4):
    start, step = 27e-6, 0.6e-6
    time = np.arange(0, start + 9 * step + 1e-9, 10e-9)
    levels = np.array([-FS, 0, FS])
    x = np.zeros(time.size)
    y = np.zeros(time.size)
    out = np.zeros(time.size)
    for n in range(9):
        inside = (time >= start + n * step) & (time < start + (n + 1) * step + 1e-12)
        x[inside], y[inside] = levels[n % 3], levels[n // 3]
        out[inside] = 4.0 * x[inside] * y[inside] + (2.5e-3 if n == worst else 0.0)
    swing = np.where(time > 5e-6, 3.3, 0.0)
    traces = {"time": time, "v(outp)": 0.8 + out / 2, "v(outm)": 0.8 - out / 2,
              "v(ready)": np.where(time > ready_at, 1.2, 0.0), **sources(x, y),
              "v(vdda)": np.full(time.size, 3.3), "v(a)": swing, "v(b)": 3.3 - swing}
    rawfile.write(folder / "whole.raw", traces)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text("whole test deck\n.include cells.spice\nxdut vdda 0 a b pair\n")


@pytest.mark.parametrize("worst", [0, 8])
def test_whole_grid_and_stress(monkeypatch, tmp_path, capsys, worst):
    whole_case(tmp_path, worst=worst)
    status, figures = run(monkeypatch, tmp_path, capsys, "whole", "--start", "27e-6", "--step", "0.6e-6", "--points", "3")
    assert status == 0
    assert figures["ready_us"] == pytest.approx(20.0, abs=0.02)
    assert figures["prod_err_pct"] > 0.9
    assert figures["max_vgs_v"] == pytest.approx(3.3)
    assert figures["max_any_v"] == pytest.approx(3.3)


def test_whole_ready_after_grid_fails(monkeypatch, tmp_path, capsys):
    whole_case(tmp_path, ready_at=28e-6)
    status, _ = run(monkeypatch, tmp_path, capsys, "whole", "--start", "27e-6", "--step", "0.6e-6", "--points", "3")
    assert status == 1


# CALIBRATION AND THE GRID AFTER IT

def cal_case(folder, worst=0, half_in_search=False):
    start, dwell = 29e-6, 0.6e-6
    time = np.arange(0, start + 81 * dwell + 1e-9, 10e-9)
    strobes = [15e-6 + k * 0.5e-6 for k in range(24)]
    # last trial code and decision of each search: offset straight, offset exchanged, x at +Yref, x at -Yref
    last = [(37, True), (28, False), (41, True), (21, False)]
    trim = np.full(time.size, 32)
    xtrim = np.full(time.size, 32)
    decision = np.zeros(time.size)
    for n, (code, high) in enumerate(last):
        at = strobes[6 * n + 5]
        inside = (time >= at - 0.2e-6) & (time < at + 0.3e-6)
        (trim if n < 2 else xtrim)[inside] = code
        decision[inside] = 1.2 if high else 0.0
    trim[time >= 27.3e-6] = 33
    xtrim[time >= 27.3e-6] = 31
    # applied results 33.5 and 31.0 steps; the half bits stay low while searching
    trim_half = np.where(time >= 27.3e-6, 1.2, 0.0)
    xtrim_half = np.zeros(time.size)
    # the offset half bit is applied before the x searches
    trim_half[time >= strobes[12] - 0.2e-6] = 1.2
    if half_in_search:
        xtrim_half[(time >= strobes[20] - 0.2e-6) & (time < strobes[20] + 0.3e-6)] = 1.2
    strobe = np.zeros(time.size)
    for at in strobes:
        strobe[(time >= at) & (time < at + 100e-9)] = 1.2
    out = np.zeros(time.size)
    out[(time >= 13.5e-6) & (time < strobes[0])] = 5e-3
    out[(time >= strobes[0]) & (time < 27.3e-6)] = 20e-3
    out[(time >= 27.3e-6) & (time < start)] = -0.8e-3
    levels = np.linspace(-FS, FS, 9)
    x = np.zeros(time.size)
    y = np.zeros(time.size)
    for n in range(81):
        # each point follows its step by one 10 ns edge, as the bench's sources do
        inside = (time >= start + n * dwell + 10e-9) & (time < start + (n + 1) * dwell + 10e-9)
        row = n // 9
        x[inside] = levels[n % 9] if row % 2 == 0 else levels[8 - n % 9]
        y[inside] = levels[row]
        out[inside] = 4.0 * x[inside] * y[inside] + (2.5e-3 if n == worst else 0.0)
    traces = {"time": time, "v(outp)": 0.8 + out / 2, "v(outm)": 0.8 - out / 2,
              "v(ready)": np.where(time >= 27.3e-6, 1.2, 0.0), "v(en)": np.where(time >= 13.5e-6, 1.2, 0.0),
              "v(xdut.strobe_l)": strobe, "v(xdut.decision_l)": decision,
              "v(vdda)": np.full(time.size, 3.3), "v(vddd)": np.full(time.size, 1.2),
              "i(vvdda)": np.full(time.size, -400e-6), "i(vvddd)": np.full(time.size, -1e-6),
              "v(xdut.trimh)": trim_half, "v(xdut.xtrimh)": xtrim_half, **sources(x, y)}
    for n in range(6):
        traces[f"v(trim{n})"] = 1.2 * ((trim >> n) & 1)
        traces[f"v(xdut.xtrim{n})"] = 1.2 * ((xtrim >> n) & 1)
    rawfile.write(folder / "cal.raw", traces)


@pytest.mark.parametrize("worst", [0, 80])
def test_cal_known_answers(monkeypatch, tmp_path, capsys, worst):
    cal_case(tmp_path, worst=worst)
    status, figures = run(monkeypatch, tmp_path, capsys, "cal", "--grid-start", "29e-6", "--dwell", "0.6e-6")
    assert status == 0
    assert figures["t_cal_us"] == pytest.approx(13.8, abs=0.01)
    assert figures["power_mw"] == pytest.approx(1.3212, rel=1e-4)
    assert figures["offset_raw_mv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["offset_cal_signed_mv"] == pytest.approx(-0.8, rel=1e-3)
    assert figures["trim_code"] == 33.5
    assert figures["xtrim_code"] == 31
    # a high decision drops the last bit of the straight search and keeps it in the exchanged one
    assert figures["search_first_code"] == 36
    assert figures["search_second_code"] == 27
    assert figures["search_headroom_codes"] == 27
    assert figures["search_rule_code"] == 32
    # an even sum lands on a half step
    assert figures["xsearch_rule_code"] == 31.5
    assert figures["xsearch_pos_code"] == 41
    assert figures["xsearch_neg_code"] == 21
    assert figures["xsearch_headroom_codes"] == 21
    assert figures["grid_err_pct"] > 0.9
    assert figures["grid_settle_pct"] == pytest.approx(0, abs=1e-6)


def test_cal_with_a_half_bit_high_in_a_search_fails(monkeypatch, tmp_path, capsys):
    cal_case(tmp_path, half_in_search=True)
    status, _ = run(monkeypatch, tmp_path, capsys, "cal", "--grid-start", "29e-6", "--dwell", "0.6e-6")
    assert status == 1


def test_cal_with_a_missing_strobe_fails(monkeypatch, tmp_path, capsys):
    cal_case(tmp_path)
    traces = {name: values.copy() for name, values in raw.read(tmp_path / "cal.raw").items()}
    strobe = traces["v(xdut.strobe_l)"]
    strobe[(traces["time"] >= 15e-6) & (traces["time"] < 15.2e-6)] = 0.0
    rawfile.write(tmp_path / "cal.raw", traces)
    status, _ = run(monkeypatch, tmp_path, capsys, "cal", "--grid-start", "29e-6", "--dwell", "0.6e-6")
    assert status == 1


# ENABLE PULSES

def disable_case(folder, end=None):
    first, step, gap = 1e-6, 100e-9, 500e-9
    rises = [first]
    for n in range(3):
        rises.append(rises[-1] + (n + 1) * step + gap)
    stop = rises[-1] if end is None else end
    time = np.arange(0, stop + 1e-12, 10e-9)
    # b rises to 3.7 V inside the second pulse's window, and to 3.5 V inside the third
    b = np.full(time.size, 0.2)
    b[np.argmin(np.abs(time - (rises[1] + 150e-9)))] = 3.7
    b[np.argmin(np.abs(time - (rises[2] + 50e-9)))] = 3.5
    traces = {"time": time, "v(vdda)": np.full(time.size, 3.3), "v(a)": np.zeros(time.size), "v(b)": b}
    rawfile.write(folder / "dac_disable.raw", traces)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text("disable test deck\n.include cells.spice\nxdut vdda 0 a b pair\n")


def test_disable_stress_by_pulse(monkeypatch, tmp_path, capsys):
    disable_case(tmp_path)
    status, figures = run(monkeypatch, tmp_path, capsys, "disable", "--first", "1e-6", "--step", "100e-9",
                          "--pulses", "3", "--gap", "500e-9")
    assert status == 0
    assert figures["max_any_v"] == pytest.approx(3.7)
    assert figures["pulse_100ns_max_v"] == pytest.approx(3.3)
    assert figures["pulse_200ns_max_v"] == pytest.approx(3.7)
    assert figures["pulse_300ns_max_v"] == pytest.approx(3.5)


def test_disable_short_run_fails(monkeypatch, tmp_path, capsys):
    disable_case(tmp_path, end=2e-6)
    status, _ = run(monkeypatch, tmp_path, capsys, "disable", "--first", "1e-6", "--step", "100e-9",
                    "--pulses", "3", "--gap", "500e-9")
    assert status == 1
