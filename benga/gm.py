import argparse
import sys

import numpy as np

from benga import MeasureError
from benga.cli import run
from benga.waves import first_below, ordered, real
from benga.wrdata import read


def transconductance(vin, iout):
    """Sorted input voltage and d iout / d vin (S) by central differences."""
    vin = real(vin, "input voltage")
    iout = real(iout, "output current")
    if len(vin) < 5:
        raise MeasureError(f"sweep has {len(vin)} points, too few for a derivative")

    vin, (iout,) = ordered(vin, iout)
    if not vin[0] < 0 < vin[-1]:
        raise MeasureError(f"input sweep [{vin[0]:g}, {vin[-1]:g}] V does not span 0")

    return vin, np.gradient(iout, vin, edge_order=2)


def _edge(distance, deviation, tolerance):
    distance = np.concatenate(([0.0], distance))
    deviation = np.concatenate(([0.0], deviation))
    return first_below(distance, -deviation, -tolerance)


def flat_region(vin, iout, tolerance=0.01):
    """(flat range peak to peak in V, gm at 0 V in S)."""
    if tolerance <= 0:
        raise MeasureError(f"tolerance must be positive, got {tolerance:g}")
    vin, gm = transconductance(vin, iout)
    gm0 = float(np.interp(0.0, vin, gm))
    if gm0 == 0:
        raise MeasureError("gm is zero at 0 V")
    deviation = np.abs(gm / gm0 - 1)

    # band edges
    right = vin > 0
    left = vin < 0
    edges = {
        "right": (_edge(vin[right], deviation[right], tolerance), vin[-1]),
        "left": (_edge(-vin[left][::-1], deviation[left][::-1], tolerance), -vin[0]),
    }
    found = [edge for edge, _ in edges.values() if edge is not None]
    if not found:
        raise MeasureError(
            f"gm stays within {tolerance:g} of gm0 over the whole sweep, extend the sweep")

    # A side without an edge is only known to reach the end of the sweep,
    # which must lie beyond the edge on the other side for the minimum to hold.
    nearest = min(found)
    for side, (edge, reach) in edges.items():
        if edge is None and reach < nearest:
            raise MeasureError(f"gm never leaves the band on the {side} side, extend the sweep")
    return 2 * nearest, gm0


def measure(args):
    _, vectors = read(args.file, [args.input, args.output])
    flat, gm0 = flat_region(vectors[args.input], vectors[args.output], args.tolerance)
    return {
        "flat_mvpp": flat * 1e3,
        "gm_us": abs(gm0) * 1e6,
    }


def parser():
    result = argparse.ArgumentParser(
        prog="benga.gm", description="Transconductance and its flat input range.")
    result.add_argument("file", help="wrdata file of the .dc sweep")
    result.add_argument("--input", required=True, help="differential input voltage (scale or column)")
    result.add_argument("--output", required=True, help="differential output current")
    result.add_argument("--tolerance", type=float, default=0.01, help="allowed relative gm change")
    return result


def main(argv=None):
    return run("benga.gm", parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
