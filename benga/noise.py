import argparse
import sys

import numpy as np

from benga import MeasureError
from benga.cli import run
from benga.waves import frequency_scale, real, segment, trapezoid
from benga.wrdata import read

SPECTRUM = "onoise_spectrum"

# wrdata prints nine digits, so band edges get that much slack
SLACK = 1e-7


def band_power(freq, density, low, high):
    """Frequencies and squared density on [low, high], band edges included."""
    freq = frequency_scale(freq)
    density = real(density, SPECTRUM)
    if np.any(density < 0):
        raise MeasureError(f"{SPECTRUM} has negative values")
    if not 0 < low < high:
        raise MeasureError(f"noise band [{low:g}, {high:g}] Hz is not a positive interval")
    return segment(freq, density**2, low, high, "noise band", slack=SLACK * high)


def gain_magnitude(freq, gain_freq, h, low, high):
    """|H| interpolated log-log onto freq, from gain data covering [low, high]."""
    gain_freq = frequency_scale(gain_freq)
    slack = SLACK * high
    if gain_freq[0] > low + slack or gain_freq[-1] < high - slack:
        raise MeasureError(
            f"gain data [{gain_freq[0]:g}, {gain_freq[-1]:g}] Hz does not cover "
            f"the noise band [{low:g}, {high:g}] Hz")

    # samples that bracket the band
    first = max(np.searchsorted(gain_freq, low, side="right") - 1, 0)
    last = np.searchsorted(gain_freq, high, side="left") + 1
    gain_freq = gain_freq[first:last]
    magnitude = np.abs(h[first:last])
    if np.any(magnitude == 0):
        at = gain_freq[np.argmax(magnitude == 0)]
        raise MeasureError(f"|H| is zero at {at:g} Hz, inside the noise band")

    log_gain = np.interp(np.log(freq), np.log(gain_freq), np.log(magnitude))
    return np.exp(log_gain)


def integrated_rms(freq, density, low, high):
    """Root of the integral of density squared over [low, high] (V rms)."""
    xs, power = band_power(freq, density, low, high)
    return float(np.sqrt(trapezoid(xs, power)))


def input_referred_rms(freq, density, gain_freq, h, low, high):
    """Root of the integral of (density / |H|) squared over [low, high] (V rms)."""
    xs, power = band_power(freq, density, low, high)
    gain = gain_magnitude(xs, gain_freq, h, low, high)
    return float(np.sqrt(trapezoid(xs, power / gain**2)))


def measure(args):
    freq, vectors = read(args.file, [SPECTRUM])
    gain_freq, gain_vectors = read(args.gain_file, [args.gain])

    density = vectors[SPECTRUM]
    h = gain_vectors[args.gain]
    onoise = integrated_rms(freq, density, args.low, args.high)
    inoise = input_referred_rms(freq, density, gain_freq, h, args.low, args.high)
    return {
        "onoise_uvrms": onoise * 1e6,
        "inoise_uvrms": inoise * 1e6,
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
