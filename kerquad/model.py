"""Static error and noise model of the kerquad core, solved from its node equations."""

import json
import math
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from . import noise, product

COMMON = 0.8        # V, signal common mode
BITS = 6
Y_SCALE = 1e-3      # S, turns the y pins' voltage residuals into currents
TOLERANCE = 1e-12   # A, largest residual current of a solution
SLOPE_LIMIT = 3.0   # 1/V, largest fitted slope of K with gate voltage


class ModelError(ValueError):
    pass


# QUAD DEVICE

@dataclass(frozen=True)
class Device:
    k: float        # A/V^2, mu*Cox*W/L
    vt0: float      # V, threshold extrapolated to the source at the body
    n: float        # 1 + dVt/dVsb, the body factor's slope
    k_slope: float = 0.0    # 1/V, rise of K with gate voltage, near moderate inversion
    gate_ref: float = 0.0   # V, gate voltage at which K is k

    def gain(self, gate):
        return self.k * (1 + self.k_slope * (gate - self.gate_ref))

    def channel(self, gate, v):
        """Channel charge integral F(V) from the body; beyond pinch-off it stays at its peak."""
        pinch = np.maximum((gate - self.vt0) / self.n, 0.0)
        v = np.minimum(v, pinch)
        return (gate - self.vt0) * v - self.n * v * v / 2

    def current(self, gate, drain, source):
        """Current from drain to source, symmetric in the two, square law with body factor."""
        return self.gain(gate) * (self.channel(gate, drain) - self.channel(gate, source))

    def overdrive(self, gate, source):
        return gate - self.vt0 - self.n * source


def fit_device(gate, drain, source, current, slope=True):
    """K, vt0, n and K's slope of one device from I-V points in triode.

    Without the slope, I = K*Vg*(Vd - Vs) - K*vt0*(Vd - Vs) - K*n*(Vd^2 - Vs^2)/2 is linear in K,
    K*vt0 and K*n; that fit starts the full one. A device seen at one gate voltage only is fitted
    without the slope, which it cannot show."""
    gate, drain, source, current = (np.asarray(values, dtype=float) for values in (gate, drain, source, current))
    if not (gate.shape == drain.shape == source.shape == current.shape) or gate.size < 4:
        raise ModelError("a device fit needs equal shapes and four points or more")
    if not np.all(np.isfinite(current)):
        raise ModelError("a device current is not finite")
    vds = drain - source
    columns = np.column_stack([gate * vds, -vds, -(drain ** 2 - source ** 2) / 2])
    (k, k_vt0, k_n), *_ = np.linalg.lstsq(columns, current, rcond=None)
    if not k > 0:
        raise ModelError(f"fitted K of {k:g} A/V^2 is not positive; is the current's sign swapped?")
    scale = np.max(np.abs(current))
    if not slope:
        return checked(Device(float(k), float(k_vt0 / k), float(k_n / k)))

    centre = float(np.mean(gate))

    def misfit(values):
        return (Device(values[0] * k, *values[1:], centre).current(gate, drain, source) - current) / scale

    result = optimize.least_squares(misfit, [1.0, k_vt0 / k, k_n / k, 0.0], method="trf", x_scale=[1, 0.1, 0.1, 0.1],
                                    bounds=([0.1, 0.0, 1.0, -SLOPE_LIMIT], [10.0, 1.5, 2.0, SLOPE_LIMIT]))
    device = Device(float(result.x[0] * k), *(float(value) for value in result.x[1:]), centre)
    if not result.success or not device.k > 0:
        raise ModelError(f"device fit failed: {result.message}")
    return checked(device)


def checked(device):
    if not 1.0 <= device.n < 2.0:
        raise ModelError(f"fitted body factor slope {device.n:g} is outside 1 to 2")
    return device


# QUAD

POSITIONS = ("a_p", "a_m", "b_m", "b_p")   # node on the source side, then the drain-side pin


@dataclass(frozen=True)
class Quad:
    """Four devices: a_p and b_m on gp, a_m and b_p on gm; a_p joins p to a, a_m joins m to a."""
    a_p: Device
    a_m: Device
    b_m: Device
    b_p: Device

    def currents(self, gp, gm, p, m, a, b):
        """(current into a, into b, out of p, out of m)."""
        a_p = self.a_p.current(gp, p, a)
        a_m = self.a_m.current(gm, m, a)
        b_m = self.b_m.current(gp, m, b)
        b_p = self.b_p.current(gm, p, b)
        return a_p + a_m, b_m + b_p, a_p + b_p, a_m + b_m

    @property
    def k(self):
        return float(np.mean([getattr(self, name).k for name in POSITIONS]))


# PARAMETERS

@dataclass
class Parameters:
    quad_in: Quad
    quad_out: Quad
    gm_ota: float               # S, d(i_outp - i_outm)/d(va - vb)
    go_ota: float               # S, d(i_outp - i_outm)/d(vop - vom) with the sign of a load
    v_ocm: float                # V, output common mode held by the CMFB
    r_y: float                  # Ohm, y source and switch
    x_plus: list                # xgp as a polynomial in the differential x, lowest order first
    x_minus: list
    zgp: float                  # V, z gates at vz
    zgm: float
    i_trim0: float              # A, i_outp - i_outm at code 0, OTA offset included
    bit_weights: list           # A, half bit then bits 0 to 5
    common: float = COMMON
    x_step: float = 0.0         # V of x that one code of the x trim removes, zero at code 32

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @property
    def k_in(self):
        return self.quad_in.k

    @property
    def k_out(self):
        return self.quad_out.k

    @property
    def vov_in(self):
        gate = np.polyval(self.x_plus[::-1], 0.0)
        return float(np.mean([getattr(self.quad_in, name).overdrive(gate, self.common) for name in POSITIONS]))

    @property
    def vov_out(self):
        gate = (self.zgp + self.zgm) / 2
        return float(np.mean([getattr(self.quad_out, name).overdrive(gate, self.common) for name in POSITIONS]))

    def trim_current(self, code):
        whole = int(math.floor(code))
        half = code - whole
        if not 0 <= whole < 2 ** BITS or half not in (0.0, 0.5):
            raise ModelError(f"code {code} is not a code of the trim DAC in half steps")
        bits = [half * 2] + [(whole >> bit) & 1 for bit in range(BITS)]
        return self.i_trim0 + float(np.dot(bits, self.bit_weights))

    def step(self):
        """Mean current of one code over the six bits."""
        return float(np.dot(self.bit_weights[1:], 2.0 ** -np.arange(BITS)) / BITS)


def load(path):
    """Parameters from a file that save() wrote; anything missing, extra or not finite fails."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        quads = {}
        for name in ("quad_in", "quad_out"):
            devices = data.pop(name)
            quads[name] = Quad(**{position: Device(**devices[position]) for position in POSITIONS})
        parameters = Parameters(**quads, **data)
    except (OSError, ValueError, TypeError, KeyError, AttributeError) as error:
        raise ModelError(f"{path}: not a parameter file ({error})") from error
    numbers = [parameters.gm_ota, parameters.go_ota, parameters.v_ocm, parameters.r_y, parameters.zgp,
               parameters.zgm, parameters.i_trim0, parameters.common, parameters.x_step, *parameters.x_plus,
               *parameters.x_minus, *parameters.bit_weights]
    numbers += [value for quad in quads.values() for name in POSITIONS for value in asdict(getattr(quad, name)).values()]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
        raise ModelError(f"{path}: a parameter is not a finite number")
    if not 2 <= len(parameters.x_plus) == len(parameters.x_minus) <= 5 or len(parameters.bit_weights) != BITS + 1:
        raise ModelError(f"{path}: follower or DAC coefficients of the wrong length")
    return parameters


# NODE EQUATIONS

def equations(unknowns, parameters, x, y, code, x_code=32):
    """Residual currents at A, B, the differential output and the two y pins."""
    va, vb, vo, yps, yms = unknowns
    p = parameters
    x_trim = -p.x_step * (x_code - 32)
    xgp = np.polyval(p.x_plus[::-1], x) + x_trim / 2
    xgm = np.polyval(p.x_minus[::-1], x) - x_trim / 2
    fbp = p.v_ocm + vo / 2
    fbm = p.v_ocm - vo / 2
    in_a, in_b, from_yp, from_ym = p.quad_in.currents(xgp, xgm, yps, yms, va, vb)
    # quad_out sees fbm on its p pin, so the product comes out positive
    out_a, out_b, from_fbm, from_fbp = p.quad_out.currents(p.zgp, p.zgm, fbm, fbp, va, vb)
    ota = p.gm_ota * (va - vb) - p.go_ota * vo + p.trim_current(code)
    return [
        in_a + out_a,
        in_b + out_b,
        ota - from_fbp + from_fbm,
        (p.common + y / 2 - yps - p.r_y * from_yp) * Y_SCALE,
        (p.common - y / 2 - yms - p.r_y * from_ym) * Y_SCALE,
    ]


def solve(parameters, x, y, code, x_code=32, guess=None):
    """(va, vb, vo, yps, yms) at one input point and trim codes."""
    p = parameters
    if guess is None:
        gain = p.k_in / (p.k_out * (p.zgp - p.zgm))
        guess = [p.common, p.common, gain * x * y, p.common + y / 2, p.common - y / 2]
    result = optimize.root(equations, guess, args=(parameters, x, y, code, x_code), method="hybr")
    if np.max(np.abs(equations(result.x, parameters, x, y, code, x_code))) > TOLERANCE:
        raise ModelError(f"no operating point at x = {x:g}, y = {y:g}, code {code}: {result.message}")
    return result.x


def output(parameters, x, y, code, x_code=32):
    return float(solve(parameters, x, y, code, x_code)[2])


def loop_gain(parameters):
    """T of the linearised loop at zero input: (gm_ota - c)*c/(G_out*G_A), c = K_o*vz."""
    p = parameters
    c = p.k_out * (p.zgp - p.zgm)
    g_a = 2 * p.k_in * p.vov_in + 2 * p.k_out * p.vov_out
    g_out = p.go_ota + 2 * p.k_out * p.vov_out
    return float((p.gm_ota - c) * c / (g_out * g_a))


# CALIBRATION BY THE SAR'S RULE

def search(decide):
    """Keep each bit while decide(code) says the output is below the threshold; lands on floor of the crossing."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code + (1 << bit)
        if decide(trial):
            code = trial
    return code


def applied(first, second):
    """c1 + c2 + 1 in half steps, as a code."""
    return (first + second + 1) / 2


def calibrate(parameters, comparator_offset=0.0):
    """(applied code, first search, second search) with the comparator's offset in V at its inputs."""
    first = search(lambda code: output(parameters, 0.0, 0.0, code) + comparator_offset < 0)
    second = search(lambda code: output(parameters, 0.0, 0.0, code) - comparator_offset < 0)
    return applied(first, second), first, second


def calibrate_x(parameters, code, reference, comparator_offset=0.0):
    """(applied x code, search at +reference, search at -reference), the offset trim at code.

    The x trim lowers the output as its code rises at +reference and raises it at -reference,
    and each search keeps a bit while the output has not crossed the threshold."""
    first = search(lambda x_code: output(parameters, 0.0, reference, code, x_code) + comparator_offset > 0)
    second = search(lambda x_code: output(parameters, 0.0, -reference, code, x_code) + comparator_offset < 0)
    return applied(first, second), first, second


def static_grid(parameters, code, points=9, x_code=32):
    x, y = product.grid(points)
    outs = np.array([output(parameters, xi, yi, code, x_code) for xi, yi in zip(x, y)])
    return x, y, outs


def static_error(parameters, points=9, comparator_offset=0.0):
    """(err_pct, gain_k, applied code, grid outputs)."""
    code, _, _ = calibrate(parameters, comparator_offset)
    x, y, outs = static_grid(parameters, code, points)
    err, k, _ = product.error(x, y, outs)
    return err, k, code, outs


def residuals(x, y, outs):
    """Error of each grid point against its own best fit, in %FS."""
    k = product.best_fit(x, y, outs)
    return (np.asarray(outs) - k * np.asarray(x) * np.asarray(y)) / product.FULL_SCALE * 100


def agreement(x, y, model_outs, transistor_outs):
    """Largest pointwise difference of the static error, in %FS, between two grids.

    The errors are taken against each grid's own fit, so the gains must first agree within the
    product's gain tolerance; a model with a swapped sign or a factor of 2 fails here."""
    model_k = product.best_fit(x, y, model_outs)
    transistor_k = product.best_fit(x, y, transistor_outs)
    if not abs(model_k / transistor_k - 1) <= product.GAIN_TOLERANCE:
        raise ModelError(f"the model's gain {model_k:g} is not the transistors' {transistor_k:g}")
    return float(np.max(np.abs(residuals(x, y, model_outs) - residuals(x, y, transistor_outs))))


# MISMATCH DRAWS

@dataclass
class Sigmas:
    ota_offset: float           # V at the output, with the trim at zero
    comparator_offset: float    # V
    follower_offset: float      # V, each x follower
    bit_relative: list = field(default_factory=lambda: [0.0] * (BITS + 1))   # of each bit's weight


def output_per_ampere(parameters, current=1e-7):
    """Change of the output offset with the current at the folding nodes, V/A."""
    shifted = replace(parameters, i_trim0=parameters.i_trim0 + current)
    return (output(shifted, 0.0, 0.0, 31.5) - output(parameters, 0.0, 0.0, 31.5)) / current


def draw(parameters, sigmas, rng):
    """(a copy with offsets drawn, comparator offset) for one mismatch sample."""
    p = parameters
    bits = [w * (1 + s * rng.standard_normal()) for w, s in zip(p.bit_weights, sigmas.bit_relative)]
    x_plus = [p.x_plus[0] + sigmas.follower_offset * rng.standard_normal(), *p.x_plus[1:]]
    x_minus = [p.x_minus[0] + sigmas.follower_offset * rng.standard_normal(), *p.x_minus[1:]]
    i_trim0 = p.i_trim0 + sigmas.ota_offset / output_per_ampere(p) * rng.standard_normal()
    drawn = replace(p, bit_weights=bits, x_plus=x_plus, x_minus=x_minus, i_trim0=i_trim0)
    return drawn, sigmas.comparator_offset * rng.standard_normal()


# NOISE

def output_noise(spectra, band=noise.BAND):
    """({block: rms V}, total rms V) of each block's output noise density integrated over the band."""
    if not spectra:
        raise ModelError("no noise spectra")
    blocks = {name: noise.integrated(frequency, density, band) for name, (frequency, density) in spectra.items()}
    return blocks, float(math.sqrt(sum(rms ** 2 for rms in blocks.values())))
