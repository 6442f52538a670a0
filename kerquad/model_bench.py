"""Model bench: block simulations fit the model's parameters, then model and transistors run the 9 by 9 grid.

Each deck takes the corner's models and the cells from $SIGNOFF_HEADER and $SIGNOFF_NETLIST."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model, noise, product, raw

ROOT = Path(__file__).resolve().parent.parent
PARAMETER_FILE = "model_parameters.json"
OFFSET_PROBE = 0.04     # V, differential step on fb or on the held outputs
CODES = (0, 0.5, 1, 2, 4, 8, 16, 32)
NOISE_BLOCKS = {"xlsxp": "x_followers", "xlsxm": "x_followers", "xlszp": "z_followers", "xlszm": "z_followers",
                "xbias": "bias", "xservo": "bias", "xswx": "switches", "xswy": "switches", "xxcal": "switches",
                "xdac": "dac", "xxdac": "dac", "xcmp": "cmp"}
FOLLOWER_DEGREE = 3

SETUP = """.include {header}
.include {netlist}
.include {root}/spice/kerquad.spice
.param vz=0.5 x_dc=0 x_ac=0 y_dc=0 code=32 x_sine=0 t_step_cm=1 t_step_x=1 t_step_z=1 step_cm=0 step_x=0 step_z=0
.include {root}/benches/analog.spice
"""

# CLOSED LOOP: TRIM SEARCH, FOLLOWERS, Y PATH, GRID
LOOP = """kerquad model bench, closed loop
{setup}
vjoinp fbp outp 0
vjoinm fbm outm 0
{search}
.control
op
let out_cm = (v(outp) + v(outm)) / 2
print out_cm v(xdut.xblocks.zgp) v(xdut.xblocks.zgm)
dc vxd -0.25 0.25 0.0625
write followers.raw v(xp_source) v(xm_source) v(xdut.xblocks.xgp) v(xdut.xblocks.xgm)
dc vyd -0.25 0.25 0.0625
write ypath.raw v(yp_source) v(ym_source) v(yp) v(ym) v(xdut.xblocks.yps) v(xdut.xblocks.yms)
dc vxd -0.25 0.25 0.0625 vyd -0.25 0.25 0.0625
write grid.raw v(outp) v(outm) v(xp_source) v(xm_source) v(yp_source) v(ym_source)
alter vyd dc = 0.25
noise v(outp,outm) vxd dec 10 1k 1meg 1
setplot previous
* the device contributions repeat some names, which the binary reader refuses
set filetype=ascii
write noise.raw all
rusage all
inventory
.endc
.end
"""

# OPEN LOOP: OTA AND DAC WITH FB AND THE OUTPUTS HELD
OPEN = """kerquad model bench, OTA and trim DAC with the loop open
{setup}
.param v_ocm={v_ocm:.9g} vfb=0 vout=0
vfbp fbp 0 dc {{v_ocm + vfb / 2}}
vfbm fbm 0 dc {{v_ocm - vfb / 2}}
voutp outp 0 dc {{v_ocm + vout / 2}}
voutm outm 0 dc {{v_ocm - vout / 2}}
.control
{points}
rusage all
inventory
.endc
.end
"""

POINT = """alterparam code = {code}
alterparam vfb = {vfb}
alterparam vout = {vout}
reset
op
let ab_{label} = v(xdut.xblocks.xcore.{a}) - v(xdut.xblocks.xcore.{b})
let id_{label} = i(voutp) - i(voutm)
print ab_{label} id_{label}
"""

# QUAD DEVICES ALONE, AS THE NETLIST SIZES THEM
DEVICES = """kerquad model bench, quad devices
.include {header}
vg g 0 dc 2.0
vd d 0 dc 0.8
vs s 0 dc {common}
{instances}
.control
{sweeps}
rusage all
inventory
.endc
.end
"""


class BenchError(RuntimeError):
    pass


# NETLIST

def subckt(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    lines = re.sub(r"\n\+", " ", match[1]).splitlines()
    return lines[0].split(), [line.split() for line in lines[1:] if line.strip() and not line.startswith("*")]


def core_devices(text):
    """Device lines of the core, with the quads' own subcircuits flattened into it."""
    _, lines = subckt(text, "core")
    devices = []
    for tokens in lines:
        if tokens[0].lower().startswith("x") and tokens[-1].lower() in ("quad_in", "quad_out"):
            ports, inner = subckt(text, tokens[-1])
            nets = dict(zip(ports, tokens[1:-1]))
            devices += [[f"{tokens[0]}.{device[0]}", *(nets.get(net, net) for net in device[1:5]), *device[5:]]
                        for device in inner]
        else:
            devices.append(tokens)
    return devices


def quad_devices(text):
    """({quad: {position: (first terminal, instance parameters)}}, node a, node b) from the netlist."""
    pins = {"quad_in": (("xgp", "xgm"), "yp", "ym"), "quad_out": (("zgp", "zgm"), "fbm", "fbp")}
    found = {"quad_in": {}, "quad_out": {}}
    sources = {}
    for tokens in core_devices(text):
        if len(tokens) < 6 or tokens[5].lower() != "sg13_hv_nmos":
            continue
        drain, gate, source = (net.lower() for net in tokens[1:4])
        for quad, ((gp, gm), p, m) in pins.items():
            if gate not in (gp, gm) or not ({drain, source} & {p, m}):
                continue
            pin, node = (drain, source) if drain in (p, m) else (source, drain)
            side = "p" if pin == p else "m"
            key = (gate == gp, side)
            sources.setdefault(key, set()).add(node)
            position = {(True, "p"): "a_p", (False, "m"): "a_m", (True, "m"): "b_m", (False, "p"): "b_p"}[key]
            if position in found[quad]:
                raise BenchError(f"two {quad} devices at position {position}")
            found[quad][position] = " ".join(tokens[6:])
    if any(len(devices) != 4 for devices in found.values()):
        raise BenchError(f"quad devices not found in the core: {found}")
    nodes_a = sources[(True, "p")] | sources[(False, "m")]
    nodes_b = sources[(True, "m")] | sources[(False, "p")]
    if len(nodes_a) != 1 or len(nodes_b) != 1:
        raise BenchError(f"the quads do not share one node a and one node b: {nodes_a}, {nodes_b}")
    return found, nodes_a.pop(), nodes_b.pop()


# RUNS

def run(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|singular matrix", log):
        raise BenchError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    return log


def printed(log, name):
    match = re.search(rf"(?m)^{re.escape(name)} = (\S+)", log)
    if not match:
        raise BenchError(f"no {name} in the log")
    return float(match[1])


def evaluations(log):
    """Newton iterations times MOSFETs of one run."""
    counts = re.findall(r"Total iterations = (\d+)", log)
    mosfets = re.findall(r"PSP103VA: (\d+)", log)
    if not counts or not mosfets:
        raise BenchError("no iteration count or device inventory in the log")
    return int(counts[-1]) * int(mosfets[-1])


def label(value):
    return f"{value:g}".replace("-", "m").replace(".", "p")


# NOISE

def noise_columns(path):
    """{vector name: [arrays]} of an ascii raw file, keeping names that repeat."""
    text = Path(path).read_text()
    head, _, values = text.partition("Values:\n")
    fields = dict(line.split(":", 1) for line in head.splitlines() if ":" in line and not line.startswith("\t"))
    try:
        points = int(fields["No. Points"])
        names = [line.split()[1] for line in head.split("Variables:\n")[1].strip().splitlines()]
        numbers = np.array([float(token.split(",")[0]) for token in values.split()])
        data = numbers.reshape(points, len(names) + 1)[:, 1:]
    except (KeyError, IndexError, ValueError) as error:
        raise BenchError(f"{path}: not a noise raw file ({error})") from error
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name.lower(), []).append(data[:, index])
    return columns


def quad_paths(text):
    """Instance paths, inside the core, of the devices with a quad's gate."""
    gates = {"xgp", "xgm", "zgp", "zgm"}
    return {tokens[0].lower() for tokens in core_devices(text) if len(tokens) > 5 and tokens[2].lower() in gates}


def block_of(device, quads):
    """Block that a device's noise is booked to, from its instance path."""
    parts = device.split(".")
    if len(parts) < 4 or parts[1:3] != ["xdut", "xblocks"]:
        return "sources"
    if parts[3] == "xcore":
        return "quads" if ".".join(parts[4:-1]) in quads else "ota"
    return NOISE_BLOCKS.get(parts[3], "other")


def noise_spectra(columns, quads):
    """{block: (frequency, density)}; the blocks must add up to the total output noise."""
    names = [name for name in columns if name.startswith("onoise_") and name != "onoise_spectrum"]
    # a device's own total is the name that no other name extends
    totals = [name for name in names if len(columns[name]) == 1 and not any(
        other != name and name.startswith(other + "_") for other in names)]
    if "frequency" not in columns or "onoise_spectrum" not in columns or not totals:
        raise BenchError("no output noise in the noise raw file")
    frequency = columns["frequency"][0]
    power = {}
    for name in totals:
        block = block_of(name[len("onoise_"):], quads)
        power[block] = power.get(block, 0) + columns[name][0] ** 2
    total = columns["onoise_spectrum"][0] ** 2
    if not np.allclose(sum(power.values()), total, rtol=1e-6, atol=0):
        raise BenchError("the devices' noise does not add up to the total output noise")
    return {block: (frequency, np.sqrt(value)) for block, value in power.items()}


# FITS

def follower_fit(traces):
    x = traces["v(xp_source)"] - traces["v(xm_source)"]
    return (np.polyfit(x, traces["v(xdut.xblocks.xgp)"], FOLLOWER_DEGREE)[::-1].tolist(),
            np.polyfit(x, traces["v(xdut.xblocks.xgm)"], FOLLOWER_DEGREE)[::-1].tolist())


def y_resistance(traces):
    """Ohm from the y source to the quad drains, from the current through the 100 Ohm source resistors."""
    drops, currents = [], []
    for side in ("p", "m"):
        current = (traces[f"v(y{side}_source)"] - traces[f"v(y{side})"]) / 100.0
        drops.append(traces[f"v(y{side}_source)"] - traces[f"v(xdut.xblocks.y{side}s)"])
        currents.append(current)
    drops, currents = np.concatenate(drops), np.concatenate(currents)
    if not np.dot(currents, currents) > 0:
        raise BenchError("no current drawn from y")
    return float(np.dot(drops, currents) / np.dot(currents, currents))


def ota_fit(log):
    """gm_ota, go_ota, i_trim0 and the bit weights from the open-loop points."""
    def point(code, vfb, vout):
        name = f"{label(code)}_{label(vfb)}_{label(vout)}"
        return printed(log, f"ab_{name}"), printed(log, f"id_{name}")

    ab_high, id_high = point(32, OFFSET_PROBE, 0)
    ab_low, id_low = point(32, -OFFSET_PROBE, 0)
    gm_ota = (id_high - id_low) / (ab_high - ab_low)
    _, out_high = point(32, 0, OFFSET_PROBE)
    _, out_low = point(32, 0, -OFFSET_PROBE)
    go_ota = -(out_high - out_low) / (2 * OFFSET_PROBE)
    trims = {}
    for code in CODES:
        ab, current = point(code, 0, 0)
        trims[code] = current - gm_ota * ab
    weights = [trims[code] - trims[0] for code in CODES[1:]]
    return gm_ota, go_ota, trims[0], weights


def device_fit(traces, column, gate_window, slope, drain_window=(0.62, 0.98)):
    gate, drain = traces["v(g)"], traces["v(d)"]
    inside = (gate >= gate_window[0]) & (gate <= gate_window[1]) & (drain >= drain_window[0]) & (drain <= drain_window[1])
    current = traces[column][inside]
    return model.fit_device(gate[inside], drain[inside], np.full(inside.sum(), model.COMMON), current, slope)


# BENCH

def simulate(folder, header, netlist):
    """Run the three decks; returns their device evaluations."""
    setup = SETUP.format(header=header, netlist=netlist, root=ROOT)
    quads, node_a, node_b = quad_devices(Path(netlist).read_text())

    # Run directly by ngspice, an included control block lost its $& values, so the search is written in.
    search = (ROOT / "benches" / "trim_search.spice").read_text()
    cost = evaluations(run(folder, "loop", LOOP.format(setup=setup, search=search)))

    v_ocm = printed((folder / "loop.log").read_text(), "out_cm")
    points = [(32, OFFSET_PROBE, 0), (32, -OFFSET_PROBE, 0), (32, 0, OFFSET_PROBE), (32, 0, -OFFSET_PROBE)]
    points += [(code, 0, 0) for code in CODES]
    text = "".join(POINT.format(code=code, vfb=vfb, vout=vout, a=node_a, b=node_b,
                                label=f"{label(code)}_{label(vfb)}_{label(vout)}") for code, vfb, vout in points)
    cost += evaluations(run(folder, "open", OPEN.format(setup=setup, v_ocm=v_ocm, points=text)))

    instances, names = [], []
    for quad, devices in quads.items():
        for position, values in devices.items():
            name = f"{quad}_{position}"
            instances.append(f"vsense_{name} d d_{name} 0\nx{name} d_{name} g s 0 sg13_hv_nmos {values}")
            names.append(f"i(vsense_{name})")
    names = " ".join(names)
    sweeps = f"dc vd 0.6 1.0 0.02 vg 1.7 2.6 0.02\nwrite devices.raw v(g) v(d) {names}"
    cost += evaluations(run(folder, "devices", DEVICES.format(header=header, common=model.COMMON,
                                                             instances="\n".join(instances), sweeps=sweeps)))
    return cost


def fit(folder):
    """Parameters from the block simulations in folder, and the trim code that the deck's own search found."""
    log = (folder / "loop.log").read_text()
    trim_code = printed(log, "trim_code")
    v_ocm = printed(log, "out_cm")
    zgp, zgm = printed(log, "v(xdut.xblocks.zgp)"), printed(log, "v(xdut.xblocks.zgm)")
    x_plus, x_minus = follower_fit(raw.read(folder / "followers.raw"))
    r_y = y_resistance(raw.read(folder / "ypath.raw"))
    gm_ota, go_ota, i_trim0, weights = ota_fit((folder / "open.log").read_text())

    traces = raw.read(folder / "devices.raw")
    x_gates = np.polyval(x_plus[::-1], [-0.25, 0.25]).tolist() + np.polyval(x_minus[::-1], [-0.25, 0.25]).tolist()
    quads = {}
    for quad in ("quad_in", "quad_out"):
        devices = {}
        for position in model.POSITIONS:
            if quad == "quad_in":
                window = (min(x_gates) - 0.02, max(x_gates) + 0.02)
            else:
                gate = zgp if position in ("a_p", "b_m") else zgm
                window = (gate - 0.03, gate + 0.03)
            devices[position] = device_fit(traces, f"i(vsense_{quad}_{position})", window, quad == "quad_in")
        quads[quad] = model.Quad(**devices)

    parameters = model.Parameters(quads["quad_in"], quads["quad_out"], gm_ota=gm_ota, go_ota=go_ota, v_ocm=v_ocm,
                                  r_y=r_y, x_plus=x_plus, x_minus=x_minus, zgp=zgp, zgm=zgm, i_trim0=i_trim0,
                                  bit_weights=weights)
    return parameters, trim_code


def evaluate(folder, netlist):
    """Figures of the model against the transistor grid, and the output noise by block."""
    parameters, trim_code = fit(folder)
    parameters.save(folder / PARAMETER_FILE)
    parameters = model.load(folder / PARAMETER_FILE)

    err, k, code, outs = model.static_error(parameters)
    grid = raw.read(folder / "grid.raw")
    xs = grid["v(xp_source)"] - grid["v(xm_source)"]
    ys = grid["v(yp_source)"] - grid["v(ym_source)"]
    measured = grid["v(outp)"] - grid["v(outm)"]
    x_model, y_model = product.grid(9)
    if xs.shape != x_model.shape or not (np.allclose(xs, x_model, atol=1e-9) and np.allclose(ys, y_model, atol=1e-9)):
        raise BenchError("the transistor grid is not the model's 9 by 9 grid")
    transistor_err, transistor_k, _ = product.error(xs, ys, measured)

    blocks, total = model.output_noise(noise_spectra(noise_columns(folder / "noise.raw"),
                                                             quad_paths(Path(netlist).read_text())))
    figures = {f"noise_{block}_uv": rms * 1e6 for block, rms in sorted(blocks.items())}

    return {
        "agreement_pct": model.agreement(xs, ys, outs, measured),
        "err_pct": err,
        "gain_k": k,
        "transistor_err_pct": transistor_err,
        "transistor_gain_k": transistor_k,
        "trim_code": code,
        "transistor_trim_code": trim_code,
        "k_in_ua": parameters.k_in * 1e6,
        "k_out_ua": parameters.k_out * 1e6,
        "vov_in_mv": parameters.vov_in * 1e3,
        "vov_out_mv": parameters.vov_out * 1e3,
        "gm_ota_ms": parameters.gm_ota * 1e3,
        "go_ota_us": parameters.go_ota * 1e6,
        "loop_gain": model.loop_gain(parameters),
        "r_y_ohm": parameters.r_y,
        "dac_step_ua": parameters.step() * 1e6,
        **figures,
        "noise_uv": total * 1e6,
        "dr_db": noise.dynamic_range(total),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    cost = simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    figures = evaluate(folder, os.environ["SIGNOFF_NETLIST"])
    figures["evaluations_m"] = cost / 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ModelError, product.FitError, raw.RawError, KeyError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
