"""Mismatch draws of the calibration through the error model."""

import argparse
import sys
from dataclasses import replace

import numpy as np

from . import model, product

# SIGMAS FROM THE BLOCK BENCHES
COMPARATOR_MV = 2.43        # cmp_mc, 30 seeds, tt (note on the comparator's input offset)
OTA_OUTPUT_MV = 5.61        # ota_mc, seeds 1 to 30, tt: 1.70 uA at the folding nodes times the model's 3.30 mV/uA
X_EQ_MV = 5.8               # both x followers and quad_in together (note on the x-equivalent offset)
DAC_UNIT_LSB2 = 2.1e-5      # independent part of one unit's variance (note on the DAC unit grouping)
DAC_WIDTH_LSB2 = 1.6e-5     # width part of one copy, fully correlated within a device
DAC_GROUP = 2               # unit copies in one device
HALF_BIT_SIGMA = 0.0058 / 0.545     # of the half bit's own weight

# X TRIM, FROM THE X TRIM BLOCK BENCH
Y_REFERENCE = 0.2642        # V
X_STEP_OUT = 2.03e-3        # V of output per code at the reference


def bit_sigmas():
    """Relative sigma of the half bit and bits 0 to 5."""
    units = 2 ** np.arange(model.BITS)
    return [HALF_BIT_SIGMA] + list(np.sqrt((DAC_UNIT_LSB2 + DAC_WIDTH_LSB2 * DAC_GROUP) / units))


def headroom(*codes):
    return min(min(code, 2 ** model.BITS - 1 - code) for code in codes)


def one(parameters, sigmas, rng, points):
    drawn, comparator = model.draw(parameters, sigmas, rng)
    raw_offset = model.output(drawn, 0.0, 0.0, 31.5)
    code, first, second = model.calibrate(drawn, comparator)
    x_code, x_first, x_second = model.calibrate_x(drawn, code, Y_REFERENCE, comparator)
    x, y, outs = model.static_grid(drawn, code, points, x_code)
    err, k, _ = product.error(x, y, outs)
    return {
        "offset_raw_mv": abs(raw_offset) * 1e3,
        "offset_cal_mv": abs(model.output(drawn, 0.0, 0.0, code, x_code)) * 1e3,
        "search_headroom_codes": headroom(first, second),
        "xsearch_headroom_codes": headroom(x_first, x_second),
        "err_pct": err,
        "gain_k": k,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameter file written by the model bench")
    parser.add_argument("--draws", type=int, default=200)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--points", type=int, default=9)
    args = parser.parse_args(argv)

    parameters = model.load(args.parameters)
    gain = product.best_fit(*model.static_grid(parameters, 31.5, 3))
    parameters = replace(parameters, x_step=X_STEP_OUT / (gain * Y_REFERENCE))
    sigmas = model.Sigmas(OTA_OUTPUT_MV * 1e-3, COMPARATOR_MV * 1e-3, X_EQ_MV * 1e-3 / np.sqrt(2), bit_sigmas())
    rng = np.random.default_rng(args.seed)

    results = [one(parameters, sigmas, rng, args.points) for _ in range(args.draws)]
    print(f"draws = {args.draws}, seed = {args.seed}, x step = {parameters.x_step * 1e3:.3f} mV of x a code")
    print(f"{'figure':24} {'mean':>9} {'sigma':>9} {'p50':>9} {'p99':>9} {'worst':>9}")
    for name in results[0]:
        values = np.array([result[name] for result in results])
        worst = values.min() if "headroom" in name else values.max()
        print(f"{name:24} {values.mean():9.4g} {values.std():9.4g} {np.percentile(values, 50):9.4g} "
              f"{np.percentile(values, 99):9.4g} {worst:9.4g}")
    failing = sum(result["err_pct"] > 2 or result["offset_cal_mv"] > 4 or result["search_headroom_codes"] < 2
                  or result["xsearch_headroom_codes"] < 2 for result in results)
    print(f"draws over a limit (static 2 %FS, offset 4 mV, headroom 2 codes) = {failing}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except model.ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
