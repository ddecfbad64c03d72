import argparse
import sys

import numpy as np

from benga import MeasureError
from benga.cli import run, sanitize
from benga.waves import increasing, mean, real, segment
from benga.wrdata import read

FINAL_SHARE = 0.05


def settle_time(time, signal, start, end, tolerance):
    """Time after start (s) at which signal last lies outside final +- tolerance."""
    time = increasing(time, "time")
    signal = real(signal, "signal")
    if tolerance <= 0:
        raise MeasureError(f"tolerance must be positive, got {tolerance:g}")

    slack = 1e-9 * (time[-1] - time[0])
    times, values = segment(time, signal, start, end, "settling window", slack)
    final = mean(time, signal, end - FINAL_SHARE * (end - start), end, "settling window", slack)

    error = values - final
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        return float(times[-1] - start)

    # re-entry into the band
    level = np.sign(error[last]) * tolerance
    step = (error[last] - level) / (error[last] - error[last + 1])
    return float(times[last] + step * (times[last + 1] - times[last]) - start)


def measure(args):
    time, vectors = read(args.file, args.columns or ())
    columns = args.columns or vectors.others()
    if not columns:
        raise MeasureError(f"{args.file}: no signal columns")

    tags = {}
    for column in columns:
        tag = sanitize(column)
        if tag in tags:
            raise MeasureError(f"columns {column!r} and {tags[tag]!r} both print as {tag!r}")
        tags[tag] = column

    figures = {}
    for tag, column in tags.items():
        figures[f"settle_{tag}_us"] = 1e6 * max(
            settle_time(time, vectors[column], start, end, args.tol)
            for start, end in args.window)
    figures["settle_us"] = max(figures.values())
    return figures


def parser():
    result = argparse.ArgumentParser(
        prog="benga.settle", description="Settling time after events in a transient.")
    result.add_argument("file", help="wrdata file of the .tran run")
    result.add_argument("--window", nargs=2, type=float, action="append", required=True,
                        metavar=("T0", "T1"), help="event time and end of its segment (s)")
    result.add_argument("--tol", type=float, required=True, help="settling band (V)")
    result.add_argument("--columns", nargs="+", help="columns to check (default: all)")
    return result


def main(argv=None):
    return run("benga.settle", parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
