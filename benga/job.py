import argparse
import math
import re
import sys
from fractions import Fraction

import numpy as np

from benga import MeasureError
from benga.cli import run
from benga.waves import increasing, real
from benga.wrdata import read


def common_period(first, second):
    """Shortest time (s) holding whole periods of both tones."""
    if first <= 0 or second <= 0:
        raise MeasureError("tone frequencies must be positive")

    # repr gives the shortest decimal, so 112.5e3 and 1.8e6 stay exact ratios
    a, b = Fraction(repr(float(first))), Fraction(repr(float(second)))
    numerator = math.gcd(a.numerator * b.denominator, b.numerator * a.denominator)
    return float(Fraction(a.denominator * b.denominator, numerator))


def analysis_window(time, start, first, second):
    """(start, end) of the longest run of common periods between start and the record end."""
    period = common_period(first, second)
    end = time[-1]
    if start < time[0]:
        raise MeasureError(f"start {start:g} s lies before the record ({time[0]:g} s)")
    count = math.floor((end - start) / period * (1 + 1e-9))
    if count < 1:
        raise MeasureError(
            f"no whole common period ({period:g} s) of {first:g} Hz and {second:g} Hz "
            f"fits between {start:g} s and the record end {end:g} s")
    return max(end - count * period, time[0]), end


def tone(time, signal, start, end, freq, points):
    """Complex peak amplitude at freq by a single-bin DFT of resampled data."""
    grid = start + (end - start) * np.arange(points) / points
    samples = np.interp(grid, time, signal)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * freq * (grid - start)))


def tag_figures(time, vin, vout, start, band, stop, what="filter"):
    """(in-band gain, stop-band gain) in dB of one filter instance."""
    time = increasing(time, "time")
    vin = real(vin, f"{what} input")
    vout = real(vout, f"{what} output")
    low, high = analysis_window(time, start, band, stop)

    # 64 points per period of the faster tone
    points = math.ceil(64 * max(band, stop) * (high - low))
    gains = []
    for freq in (band, stop):
        drive = tone(time, vin, low, high, freq, points)
        if abs(drive) == 0:
            raise MeasureError(f"{what} input carries no tone at {freq:g} Hz")
        gains.append(20 * math.log10(abs(tone(time, vout, low, high, freq, points) / drive)))
    return gains[0], gains[1]


def stop_tone(text):
    match = re.fullmatch(r"([a-z0-9_]+)=(.+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"expected TAG=FREQ, got {text!r}")
    try:
        return match.group(1), float(match.group(2))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{match.group(2)!r} is not a frequency") from None


def measure(args):
    tags = [tag for tag, _ in args.stop]
    if len(set(tags)) != len(tags):
        raise MeasureError(f"--stop repeats a tag: {', '.join(tags)}")
    names = [f"{side}_{tag}" for tag in tags for side in ("in", "out")]
    time, vectors = read(args.file, names)

    figures = {}
    for tag, stop in args.stop:
        gain, stop_gain = tag_figures(
            time, vectors[f"in_{tag}"], vectors[f"out_{tag}"], args.start, args.band, stop, tag)
        figures[f"gain_{tag}_db"] = gain
        figures[f"stop_{tag}_db"] = stop_gain
        figures[f"rejection_{tag}_db"] = gain - stop_gain

    figures["rejection_db"] = min(figures[f"rejection_{tag}_db"] for tag in tags)
    figures["gain_db"] = min(figures[f"gain_{tag}_db"] for tag in tags)
    return figures


def parser():
    result = argparse.ArgumentParser(
        prog="benga.job", description="In-band gain and stop-band rejection from two tones.")
    result.add_argument("file", help="wrdata file of the .tran run")
    result.add_argument("--start", type=float, required=True, help="first time to analyse (s)")
    result.add_argument("--band", type=float, required=True, help="in-band tone (Hz)")
    result.add_argument("--stop", type=stop_tone, action="append", required=True,
                        metavar="TAG=FREQ", help="stop-band tone of the instance TAG (Hz)")
    return result


def main(argv=None):
    return run("benga.job", parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
