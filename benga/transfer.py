import argparse
import sys

import numpy as np

from benga import MeasureError
from benga.cli import run
from benga.waves import ordered
from benga.wrdata import read

SLOPE_WINDOW = 0.02  # V either side of 0
SLOPE_DEGREE = 3


def reach(vin, peak):
    """Check that the rising sweep covers [-peak, peak]."""
    if not peak > 0:
        raise MeasureError(f"peak input must be positive, got {peak:g} V")

    # wrdata rounds the sweep ends, so allow them a little slack
    slack = 1e-6 * peak
    if vin[0] > -peak + slack or vin[-1] < peak - slack:
        raise MeasureError(
            f"input sweep [{vin[0]:g}, {vin[-1]:g}] V does not reach +-{peak:g} V")


def at(vin, values, v):
    return float(np.interp(v, vin, values))


def slope_at_zero(vin, vout):
    """dVout/dVin at 0 V from a cubic fit over the points near 0 V."""
    inside = np.abs(vin) <= SLOPE_WINDOW
    if np.count_nonzero(inside) < SLOPE_DEGREE + 2 or not vin[0] < 0 < vin[-1]:
        raise MeasureError(
            f"too few points within {SLOPE_WINDOW * 1e3:g} mV of 0 V for the slope")
    fit = np.polynomial.Polynomial.fit(vin[inside], vout[inside], SLOPE_DEGREE)
    return float(fit.deriv()(0.0))


def compression_pct(vin, vout, peak):
    """100 (1 - chord gain over +-peak / slope at 0 V), and the slope."""
    reach(vin, peak)
    slope = slope_at_zero(vin, vout)
    if slope == 0:
        raise MeasureError("small-signal gain at 0 V is zero")
    chord = (at(vin, vout, peak) - at(vin, vout, -peak)) / (2 * peak)
    return 100 * (1 - chord / slope), slope


def worst_end(vin, values, peak):
    """The value at -peak or +peak, whichever is larger in magnitude, sign kept."""
    reach(vin, peak)
    ends = [at(vin, values, -peak), at(vin, values, peak)]
    return max(ends, key=abs)


def measure(args):
    _, vectors = read(args.file, [args.input, args.output, args.common_mode])
    vin, (vout, common) = ordered(
        vectors[args.input], vectors[args.output], vectors[args.common_mode])

    compression, slope = compression_pct(vin, vout, args.peak)
    return {
        "gain_compression_pct": compression,
        "dc_gain_db": 20 * np.log10(abs(slope)),
        "cm_shift_mv": worst_end(vin, common, args.peak) * 1e3,
        "cm_idle_mv": at(vin, common, 0.0) * 1e3,
    }


def parser():
    result = argparse.ArgumentParser(
        prog="benga.transfer", description="DC gain, compression and output common-mode shift.")
    result.add_argument("file", help="wrdata file of the .dc sweep")
    result.add_argument("--input", required=True, help="differential input voltage (scale or column)")
    result.add_argument("--output", required=True, help="differential output voltage")
    result.add_argument("--common-mode", required=True, help="output common mode minus vcm")
    result.add_argument("--peak", type=float, required=True, help="sweep end for the chord gain (V)")
    return result


def main(argv=None):
    return run("benga.transfer", parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
