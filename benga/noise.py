import argparse
import sys

import numpy as np

from benga import MeasureError
from benga.cli import run
from benga.waves import frequency_scale, integral, real
from benga.wrdata import read

SPECTRUM = "onoise_spectrum"


def passband_gain(freq, h):
    """|H| at the lowest frequency of the data."""
    frequency_scale(freq)
    gain = abs(h[0])
    if gain == 0:
        raise MeasureError("passband gain is zero")
    return float(gain)


def integrated_rms(freq, density, low, high):
    """Root of the integral of density squared over [low, high] (V rms)."""
    freq = frequency_scale(freq)
    density = real(density, SPECTRUM)
    if np.any(density < 0):
        raise MeasureError(f"{SPECTRUM} has negative values")
    if not 0 < low < high:
        raise MeasureError(f"noise band [{low:g}, {high:g}] Hz is not a positive interval")

    # wrdata prints nine digits, so allow the band edges that much slack
    power = integral(freq, density**2, low, high, "noise band", slack=1e-7 * high)
    return float(np.sqrt(power))


def measure(args):
    freq, vectors = read(args.file, [SPECTRUM])
    gain_freq, gain_vectors = read(args.gain_file, [args.gain])

    gain = passband_gain(gain_freq, gain_vectors[args.gain])
    onoise = integrated_rms(freq, vectors[SPECTRUM], args.low, args.high)
    return {
        "onoise_uvrms": onoise * 1e6,
        "inoise_uvrms": onoise / gain * 1e6,
    }


def parser():
    result = argparse.ArgumentParser(
        prog="benga.noise", description="Integrated output and input-referred noise.")
    result.add_argument("file", help="wrdata file of the .noise run (onoise_spectrum)")
    result.add_argument("--gain-file", required=True, help="wrdata file of the .ac run")
    result.add_argument("--gain", required=True, help="complex transfer function in the gain file")
    result.add_argument("--from", dest="low", type=float, required=True, help="lower band edge (Hz)")
    result.add_argument("--to", dest="high", type=float, required=True, help="upper band edge (Hz)")
    return result


def main(argv=None):
    return run("benga.noise", parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
