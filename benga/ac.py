import argparse
import sys

import numpy as np

from benga import MeasureError
from benga.cli import run
from benga.waves import first_below, frequency_scale
from benga.wrdata import read

CUTOFF_DB = -3.01


def _db(freq, h, what):
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        at = freq[np.argmax(magnitude == 0)]
        raise MeasureError(f"{what} is exactly zero at {at:g} Hz")
    return 20 * np.log10(magnitude)


def gain_db(freq, h, what="transfer function"):
    frequency_scale(freq)
    return float(_db(freq, h, what)[0])


def cutoff_hz(freq, h, what="transfer function"):
    """The -3.01 dB frequency relative to the lowest-frequency gain."""
    freq = frequency_scale(freq)
    db = _db(freq, h, what)
    log_f = first_below(np.log10(freq), db, db[0] + CUTOFF_DB)
    if log_f is None:
        raise MeasureError(
            f"{what} never falls 3.01 dB below its low-frequency gain "
            f"between {freq[0]:g} and {freq[-1]:g} Hz")
    return float(10**log_f)


def q_factor(freq, h, what="transfer function"):
    """|H| where the phase has turned by -90 degrees, over |H| at low frequency."""
    freq = frequency_scale(freq)
    db = _db(freq, h, what)
    log_freq = np.log10(freq)

    # unwrap before referencing, so an inverting path (180 deg at DC) also works
    phase = np.degrees(np.unwrap(np.angle(h)))
    log_f90 = first_below(log_freq, phase - phase[0], -90.0)
    if log_f90 is None:
        raise MeasureError(f"{what} phase never turns by -90 degrees in the data")

    return float(10 ** ((np.interp(log_f90, log_freq, db) - db[0]) / 20))


def measure(args):
    freq, vectors = read(args.file, [args.high, args.low])
    high, low = vectors[args.high], vectors[args.low]

    f0_high = cutoff_hz(freq, high, args.high)
    f0_low = cutoff_hz(freq, low, args.low)
    return {
        "f0_high_khz": f0_high / 1e3,
        "f0_low_khz": f0_low / 1e3,
        "f0_ratio": f0_high / f0_low,
        "q_high": q_factor(freq, high, args.high),
        "gain_high_db": gain_db(freq, high, args.high),
    }


def parser():
    result = argparse.ArgumentParser(
        prog="benga.ac", description="Cutoff, Q and gain of the two filter ranges.")
    result.add_argument("file", help="wrdata file of the .ac run")
    result.add_argument("--high", required=True, help="complex vector of the high range")
    result.add_argument("--low", required=True, help="complex vector of the low range")
    return result


def main(argv=None):
    return run("benga.ac", parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
