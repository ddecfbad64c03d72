import argparse
import sys

import numpy as np

from benga import MeasureError
from benga.cli import run
from benga.waves import frequency_scale
from benga.wrdata import read

# wrdata prints nine digits, so band edges get that much slack
SLACK = 1e-7


def _magnitude(freq, values, what):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        at = freq[np.argmax(magnitude == 0)]
        raise MeasureError(f"{what} is exactly zero at {at:g} Hz")
    return magnitude


def rejection(freq, ripple, output, low, high):
    """Rejection in dB, 20 log10 |ripple / output|, on the band [low, high]:
    (frequencies, rejection), with log-frequency interpolated points at both edges."""
    freq = frequency_scale(freq)
    if not 0 < low < high:
        raise MeasureError(f"band [{low:g}, {high:g}] Hz is not a positive interval")
    if freq[0] > low * (1 + SLACK) or freq[-1] < high * (1 - SLACK):
        raise MeasureError(
            f"data [{freq[0]:g}, {freq[-1]:g}] Hz does not cover the band "
            f"[{low:g}, {high:g}] Hz")
    low, high = max(low, freq[0]), min(high, freq[-1])

    # samples that bracket the band
    first = max(np.searchsorted(freq, low, side="right") - 1, 0)
    last = np.searchsorted(freq, high, side="left") + 1
    freq = freq[first:last]
    db = 20 * np.log10(_magnitude(freq, ripple[first:last], "supply ripple")
                       / _magnitude(freq, output[first:last], "differential output"))

    inside = (freq > low) & (freq < high)
    edges = np.interp(np.log([low, high]), np.log(freq), db)
    return (np.concatenate(([low], freq[inside], [high])),
            np.concatenate(([edges[0]], db[inside], [edges[1]])))


def worst(freq, db):
    """(frequency, rejection) of the least rejection, the first if several tie."""
    index = int(np.argmin(db))
    return float(freq[index]), float(db[index])


def measure(args):
    freq, vectors = read(args.file, [args.ripple, args.output])
    band_freq, db = rejection(freq, vectors[args.ripple], vectors[args.output],
                              args.low, args.high)
    worst_freq, worst_db = worst(band_freq, db)
    return {
        "rejection_db": worst_db,
        "worst_khz": worst_freq / 1e3,
        "rejection_low_edge_db": db[0],
        "rejection_high_edge_db": db[-1],
    }


def parser():
    result = argparse.ArgumentParser(
        prog="benga.psrr", description="Least differential supply rejection over a band.")
    result.add_argument("file", help="wrdata file of the .ac run")
    result.add_argument("--ripple", required=True, help="complex vector of the supply ripple")
    result.add_argument("--output", required=True, help="complex differential output vector")
    result.add_argument("--from", dest="low", type=float, required=True, help="lower band edge (Hz)")
    result.add_argument("--to", dest="high", type=float, required=True, help="upper band edge (Hz)")
    return result


def main(argv=None):
    return run("benga.psrr", parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
