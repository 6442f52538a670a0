import json
import math

import numpy as np
import pytest

from kerquad import model, model_bench, product

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# PLAN'S QUADS

def plan(loop_gain, n=1.275, vt0=0.69, k_out=74e-6, ratio=2.7):
    """Quads of the plan: K_o = 74 uA/V^2, K_i = 2.7 K_o, 0.45 and 0.58 V of overdrive at 0.8 V."""
    vt = vt0 + (n - 1) * model.COMMON
    gate_x = model.COMMON + vt + 0.45
    gate_z = model.COMMON + vt + 0.58
    quad_in = model.Quad(*[model.Device(ratio * k_out, vt0, n)] * 4)
    quad_out = model.Quad(*[model.Device(k_out, vt0, n)] * 4)
    parameters = model.Parameters(quad_in, quad_out, gm_ota=1.0, go_ota=0.0, v_ocm=model.COMMON, r_y=0.0,
                                  x_plus=[gate_x, 0.5, 0.0], x_minus=[gate_x, -0.5, 0.0], zgp=gate_z + 0.25,
                                  zgm=gate_z - 0.25, i_trim0=0.0, bit_weights=[0.0] * 7)
    # gm_ota from T = (gm - c)*c/(G_out*G_A) solved by hand
    c = k_out * 0.5
    g_a = 2 * ratio * k_out * 0.45 + 2 * k_out * 0.58
    g_out = 2 * k_out * 0.58
    parameters.gm_ota = loop_gain * g_out * g_a / c + c
    return parameters


@pytest.mark.parametrize("loop_gain", [2.4, 24])
def test_small_signal_gain_is_the_hand_solution(loop_gain):
    parameters = plan(loop_gain)
    assert model.loop_gain(parameters) == pytest.approx(loop_gain, rel=1e-9)
    x = y = 0.01
    expected = 2.7 / 0.5 * x * y * loop_gain / (1 + loop_gain)
    assert model.output(parameters, x, y, 0) == pytest.approx(expected, rel=2e-3)


def test_factor_of_two_in_gm_or_k_moves_the_gain():
    base = model.output(plan(2.4), 0.01, 0.01, 0)
    doubled_gm = plan(2.4)
    doubled_gm.gm_ota *= 2
    assert model.output(doubled_gm, 0.01, 0.01, 0) / base == pytest.approx((1 + 2.4) / 2.4 * 4.8 / 5.8, rel=3e-3)
    assert model.output(plan(2.4, ratio=5.4), 0.01, 0.01, 0) / base > 1.5


@pytest.mark.parametrize("loop_gain, expected", [(2.4, 0.426), (24, 0.106)])
def test_finite_loop_gain_error_of_the_plan(loop_gain, expected):
    # The design review estimates 0.43 and 0.08 %FS; the node equations give these with n = 1.275.
    x, y, outs = model.static_grid(plan(loop_gain), 0)
    assert np.max(np.abs(model.residuals(x, y, outs))) == pytest.approx(expected, abs=0.01)


def test_infinite_loop_gain_leaves_no_error_with_body_factor():
    x, y, outs = model.static_grid(plan(1e5), 0)
    assert np.max(np.abs(model.residuals(x, y, outs))) < 0.002


# DEVICE FIT

def device_points(device):
    gate, drain = np.meshgrid(np.linspace(1.9, 2.3, 5), np.linspace(0.65, 0.95, 7))
    source = np.full(gate.shape, 0.8)
    return gate.ravel(), drain.ravel(), source.ravel(), device.current(gate, drain, source).ravel()


def test_device_fit_recovers_square_law():
    device = model.Device(146e-6, 0.65, 1.26)
    fitted = model.fit_device(*device_points(device))
    assert fitted.k == pytest.approx(146e-6, rel=1e-9)
    assert fitted.vt0 == pytest.approx(0.65, abs=1e-9)
    assert fitted.n == pytest.approx(1.26, abs=1e-9)


def test_device_fit_refuses_a_swapped_sign():
    gate, drain, source, current = device_points(model.Device(146e-6, 0.65, 1.26))
    with pytest.raises(model.ModelError):
        model.fit_device(gate, drain, source, -current)


def test_device_current_is_antisymmetric():
    device = model.Device(50e-6, 0.65, 1.25)
    assert device.current(2.2, 0.9, 0.7) == pytest.approx(-device.current(2.2, 0.7, 0.9))
    assert device.current(2.2, 0.9, 0.7) > 0


# AGREEMENT

def test_agreement_finds_the_worst_point_first_or_last():
    x, y = product.grid(9)
    transistors = 4.0 * x * y
    for position, other in ((0, -1), (-1, 0)):
        outs = 4.0 * x * y
        outs[position] += 1.0e-3
        outs[other] += 0.25e-3
        # a constant error at one point moves the fit a little, so compare against the residuals
        expected = np.max(np.abs(model.residuals(x, y, outs) - model.residuals(x, y, transistors)))
        assert model.agreement(x, y, outs, transistors) == pytest.approx(expected)
        assert 0.35 < model.agreement(x, y, outs, transistors) < 0.45


@pytest.mark.parametrize("scale", [-1.0, 2.0, 0.5])
def test_agreement_refuses_a_swapped_sign_or_a_factor_of_two(scale):
    x, y = product.grid(9)
    with pytest.raises(model.ModelError):
        model.agreement(x, y, scale * 4.0 * x * y, 4.0 * x * y)


# SAR RULE

@pytest.mark.parametrize("comparator, first, second", [(1.5, 33, 36), (-1.5, 36, 33), (0.0, 34, 34)])
def test_searches_land_below_their_crossings(comparator, first, second):
    crossing = 34.55
    found_first = model.search(lambda code: code - crossing + comparator < 0)
    found_second = model.search(lambda code: code - crossing - comparator < 0)
    assert (found_first, found_second) == (first, second)
    assert abs(model.applied(found_first, found_second) - crossing) <= 0.5


def test_trim_current_in_half_steps():
    parameters = plan(2.4)
    parameters.i_trim0 = -1e-6
    parameters.bit_weights = [0.25e-6] + [0.5e-6 * 2 ** bit for bit in range(6)]
    assert parameters.trim_current(31.5) == pytest.approx(-1e-6 + 31 * 0.5e-6 + 0.25e-6)
    with pytest.raises(model.ModelError):
        parameters.trim_current(64)


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    parameters = plan(2.4)
    parameters.save(tmp_path / "p.json")
    again = model.load(tmp_path / "p.json")
    assert again.k_in == pytest.approx(parameters.k_in)
    assert model.output(again, 0.1, 0.1, 0) == pytest.approx(model.output(parameters, 0.1, 0.1, 0))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "absent.json")


@pytest.mark.parametrize("damage", ["truncate", "drop", "nan", "short"])
def test_garbled_parameter_file_fails(tmp_path, damage):
    path = tmp_path / "p.json"
    plan(2.4).save(path)
    text = path.read_text()
    data = json.loads(text)
    if damage == "truncate":
        path.write_text(text[: len(text) // 2])
    else:
        if damage == "drop":
            del data["gm_ota"]
        elif damage == "nan":
            data["quad_in"]["a_p"]["k"] = math.nan
        else:
            data["bit_weights"] = data["bit_weights"][:3]
        path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.load(path)


# NOISE

def test_output_noise_adds_blocks_in_power():
    frequency = np.logspace(3, 6, 301)
    spectra = {"quads": (frequency, np.full(frequency.size, 30e-9)), "ota": (frequency, np.full(frequency.size, 40e-9))}
    blocks, total = model.output_noise(spectra)
    band = math.sqrt(1e6 - 1e3)
    assert blocks["quads"] == pytest.approx(30e-9 * band, rel=1e-3)
    assert total == pytest.approx(50e-9 * band, rel=1e-3)


def test_output_noise_needs_spectra():
    with pytest.raises(model.ModelError):
        model.output_noise({})


# BENCH PARSING

@pytest.mark.parametrize("name, half", [("model_core_extracted.spice", ("quad_in", "b_p", "l=5.1u")),
                                        ("model_core_schematic.spice", ("quad_in", "b_p", "w=5.1u"))])
def test_quad_devices_found_in_either_netlist(name, half):
    quads, node_a, node_b = model_bench.quad_devices((CASES / name).read_text())
    assert {quad: sorted(devices) for quad, devices in quads.items()} == {q: sorted(model.POSITIONS) for q in quads}
    quad, position, size = half
    assert size in quads[quad][position]
    assert [size in values for values in quads[quad].values()].count(True) == 1
    assert (node_a, node_b) in (("a_544_11297#", "a_896_11297#"), ("a", "b"))


def test_quad_devices_missing_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.quad_devices(".subckt core a b\n.ends\n")


def open_log(gm, go, offset, step):
    lines = []
    def point(code, vfb, vout, ab):
        name = f"{model_bench.label(code)}_{model_bench.label(vfb)}_{model_bench.label(vout)}"
        current = gm * ab - go * vout + offset + step * code
        lines.append(f"ab_{name} = {ab:.12e}\nid_{name} = {current:.12e}")
    probe = model_bench.OFFSET_PROBE
    point(32, probe, 0, 3e-3)
    point(32, -probe, 0, -2e-3)
    point(32, 0, probe, 0.5e-3)
    point(32, 0, -probe, 0.5e-3)
    for code in model_bench.CODES:
        point(code, 0, 0, 0.5e-3)
    return "\n".join(lines)


def test_ota_fit_known_answer():
    gm_ota, go_ota, i_trim0, weights = model_bench.ota_fit(open_log(1.5e-3, 0.3e-6, -2e-6, 0.5e-6))
    assert gm_ota == pytest.approx(1.5e-3)
    assert go_ota == pytest.approx(0.3e-6)
    assert i_trim0 == pytest.approx(-2e-6)
    assert weights == pytest.approx([0.25e-6] + [0.5e-6 * 2 ** bit for bit in range(6)])


def test_ota_fit_missing_point_fails():
    log = open_log(1.5e-3, 0.3e-6, -2e-6, 0.5e-6).replace("id_16_0_0", "id_16_0_x")
    with pytest.raises(model_bench.BenchError):
        model_bench.ota_fit(log)


def test_y_resistance_known_answer():
    current = np.linspace(-20e-6, 20e-6, 9)
    traces = {}
    for side, sign in (("p", 1), ("m", -1)):
        source = 0.8 + sign * np.linspace(-0.125, 0.125, 9)
        traces[f"v(y{side}_source)"] = source
        traces[f"v(y{side})"] = source - 100 * sign * current
        traces[f"v(xdut.xblocks.y{side}s)"] = source - 122 * sign * current
    assert model_bench.y_resistance(traces) == pytest.approx(122)


def test_device_fit_recovers_the_slope_of_k():
    device = model.Device(120e-6, 0.6, 1.3, 0.5, 2.1)
    gate, drain, source, current = device_points(device)
    fitted = model.fit_device(gate, drain, source, current)
    assert fitted.gain(2.3) == pytest.approx(device.gain(2.3), rel=1e-4)
    assert fitted.k_slope * (2.3 - fitted.gate_ref) == pytest.approx(0.5 * 0.2, rel=1e-3)


def test_bench_without_its_runs_fails(tmp_path):
    with pytest.raises((OSError, model_bench.BenchError)):
        model_bench.evaluate(tmp_path, CASES / "model_core_extracted.spice")


def test_bench_with_a_garbled_grid_fails(tmp_path):
    (tmp_path / "grid.raw").write_text("Title: garbled\nNo. Variables: 3\n")
    with pytest.raises(model_bench.raw.RawError):
        model_bench.raw.read(tmp_path / "grid.raw")


# DRAWS

def test_headroom_takes_the_nearer_end_in_either_order():
    from kerquad import draws
    assert draws.headroom(5, 60) == 3
    assert draws.headroom(60, 5) == 3
    assert draws.headroom(31, 32) == 31


def test_bit_sigmas_fall_with_the_bit_weight():
    from kerquad import draws
    sigmas = draws.bit_sigmas()
    assert len(sigmas) == model.BITS + 1
    assert sigmas[1] == pytest.approx(math.sqrt(5.3e-5))
    assert sigmas[6] == pytest.approx(sigmas[1] / math.sqrt(32))


# NOISE BY BLOCK

NOISE_NAMES = ["frequency", "inoise_spectrum", "onoise_n.xdut.xblocks.xcore.x41.nsg13_hv_nmos",
               "onoise_n.xdut.xblocks.xcore.x41.nsg13_hv_nmos_flicker",
               "onoise_n.xdut.xblocks.xcore.x41.nsg13_hv_nmos_flicker",
               "onoise_n.xdut.xblocks.xcore.x2.nsg13_hv_pmos", "onoise_rxp", "onoise_spectrum"]


def noise_raw(path, densities):
    """An ascii raw file as ngspice writes a noise spectrum, with a repeated component name."""
    frequencies = [1e3, 1e4, 1e5, 1e6]
    lines = ["Title: noise case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(NOISE_NAMES)}", f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(NOISE_NAMES)]
    lines.append("Values:")
    for point, frequency in enumerate(frequencies):
        lines.append(f" {point}\t{frequency:.6e}")
        lines += [f"\t{value:.6e}" for value in densities]
    path.write_text("\n".join(lines) + "\n")


def test_noise_by_block_known_answer(tmp_path):
    noise_raw(tmp_path / "noise.raw", [1e-9, 3e-8, 1e-9, 1e-9, 2e-8, 4e-8, math.sqrt(29e-16)])
    spectra = model_bench.noise_spectra(model_bench.noise_columns(tmp_path / "noise.raw"), {"x41"})
    assert spectra["quads"][1] == pytest.approx([3e-8] * 4)
    assert spectra["ota"][1] == pytest.approx([2e-8] * 4)
    assert spectra["sources"][1] == pytest.approx([4e-8] * 4)
    _, total = model.output_noise(spectra)
    assert total == pytest.approx(math.sqrt(29e-16 * (1e6 - 1e3)), rel=1e-6)


def test_noise_that_does_not_add_up_fails(tmp_path):
    noise_raw(tmp_path / "noise.raw", [1e-9, 3e-8, 1e-9, 1e-9, 2e-8, 4e-8, 5e-8])
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_spectra(model_bench.noise_columns(tmp_path / "noise.raw"), {"x41"})


def test_garbled_noise_file_fails(tmp_path):
    noise_raw(tmp_path / "noise.raw", [1e-9, 3e-8, 1e-9, 1e-9, 2e-8, 4e-8, math.sqrt(29e-16)])
    text = (tmp_path / "noise.raw").read_text()
    (tmp_path / "noise.raw").write_text(text[: len(text) - 40])
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_columns(tmp_path / "noise.raw")
