import argparse
import sys

import numpy as np

from benga import MeasureError
from benga.cli import run, sanitize
from benga.waves import frequency_scale
from benga.wrdata import read

SIGN_LIMIT_DEG = 45.0


def crossings(freq, loop, what="loop gain"):
    """(frequency in Hz, phase margin in deg) at every |T| = 1 crossing, or (None, 0) for a loop below unity gain."""
    freq = frequency_scale(freq)
    loop = np.asarray(loop)
    if not np.iscomplexobj(loop):
        raise MeasureError(f"{what} is real, a loop gain must be a complex vector")
    if np.any(loop == 0):
        raise MeasureError(f"{what} is exactly zero at some frequency")

    # A loop whose gain stays below one everywhere regulates nothing, so it is
    # given no margin at all, whatever its phase.
    if np.all(np.abs(loop) < 1):
        return [(None, 0.0)]

    # sign at low frequency
    # A loop that starts near -180 deg is positive feedback. Its phase is counted
    # on from -180 deg, so a regenerative loop that crosses unity gets a margin
    # at or below zero instead of a bogus positive one.
    start = np.degrees(np.angle(loop[0]))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(start) <= SIGN_LIMIT_DEG:
        pass
    elif abs(start) >= 180.0 - SIGN_LIMIT_DEG:
        phase -= 360.0 * (phase[0] > 0)
    else:
        raise MeasureError(
            f"{what} starts at {start:.1f} deg, neither positive nor negative real "
            "(a sign or quadrature slip in the deck)")

    # unity-gain crossings
    level = np.log10(np.abs(loop))
    log_freq = np.log10(freq)

    result = []
    for i in range(len(level) - 1):
        falls = level[i] > 0 >= level[i + 1]
        rises = level[i] < 0 <= level[i + 1]
        if not (falls or rises):
            continue
        step = level[i] / (level[i] - level[i + 1])
        log_f = log_freq[i] + step * (log_freq[i + 1] - log_freq[i])
        result.append((10**log_f, 180.0 + np.interp(log_f, log_freq, phase)))

    if not result:
        raise MeasureError(
            f"|{what}| never crosses 1 between {freq[0]:g} and {freq[-1]:g} Hz")
    return result


def margin(freq, loop, what="loop gain"):
    """(unity-gain frequency, phase margin) at the worst crossing."""
    ugf, pm = min(crossings(freq, loop, what), key=lambda item: item[1])
    return (None if ugf is None else float(ugf)), float(pm)


def dc_gain(freq, loop):
    """|T| at the lowest frequency of the run."""
    return float(np.abs(np.asarray(loop)[np.argmin(freq)]))


def measure_file(path, prefix, seen, figures):
    """Margins of every loop in one file: [(name, phase margin, DC loop gain)]."""
    freq, vectors = read(path)
    loops = vectors.others()
    if not loops:
        raise MeasureError(f"{path}: no loop gain vectors")

    found = []
    for name in loops:
        tag = prefix + sanitize(name)
        if tag in seen:
            raise MeasureError(
                f"{path}: loop {name!r} and {seen[tag]!r} both print as {tag!r}")
        seen[tag] = name

        ugf, pm = margin(freq, vectors[name], f"{path}: {name}")
        figures[f"pm_{tag}"] = pm
        if ugf is None:
            print(f"benga.loop: {path}: {name} stays below unity gain, "
                  "so it regulates nothing and has no margin", file=sys.stderr)
        else:
            figures[f"ugf_{tag}_mhz"] = ugf / 1e6
        found.append((name, pm, dc_gain(freq, vectors[name])))
    return found


def measure(args):
    if not args.files and not args.sets:
        raise MeasureError("no loop gain files given")
    figures = {}
    seen = {}
    worst = None
    for path in args.files:
        for _, pm, _ in measure_file(path, "", seen, figures):
            worst = pm if worst is None else min(worst, pm)

    # NAMED SETS
    names = set()
    for name, path in args.sets or []:
        label = sanitize(name)
        if label in names:
            raise MeasureError(f"set {name!r} is given twice")
        names.add(label)
        found = measure_file(path, label + "_", seen, figures)
        least_pm = min(found, key=lambda item: item[1])
        weakest = min(found, key=lambda item: item[2])
        figures[f"pm_{label}_deg"] = least_pm[1]
        figures[f"loop_gain_{label}"] = weakest[2]
        print(f"benga.loop: {name}: weakest loop {weakest[0]} (DC loop gain {weakest[2]:.4g}), "
              f"least phase margin in {least_pm[0]}", file=sys.stderr)
        worst = least_pm[1] if worst is None else min(worst, least_pm[1])

    figures["pm_deg"] = worst
    return figures


def parser():
    result = argparse.ArgumentParser(
        prog="benga.loop", description="Unity-gain frequency and phase margin of loop gains.")
    result.add_argument("files", nargs="*", metavar="FILE",
                        help="wrdata file of an .ac run, every vector a return ratio T")
    result.add_argument("--set", nargs=2, action="append", dest="sets", metavar=("NAME", "FILE"),
                        help="a file of loops run at one operating point, which also gets "
                             "pm_NAME_deg and loop_gain_NAME (the least DC loop gain)")
    return result


def main(argv=None):
    return run("benga.loop", parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
