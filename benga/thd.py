import argparse
import math
import sys

import numpy as np

from benga import MeasureError
from benga.cli import run
from benga.waves import increasing, mean, real
from benga.wrdata import read


def window(time, freq, periods):
    """The last whole periods of the record, as (start, end) in s."""
    if freq <= 0 or periods < 1:
        raise MeasureError("need a positive frequency and at least one period")
    end = time[-1]
    start = end - periods / freq
    if start < time[0] - 1e-9 * (end - time[0]):
        raise MeasureError(
            f"record is {end - time[0]:g} s long, {periods} periods at {freq:g} Hz "
            f"need {periods / freq:g} s")
    return max(start, time[0]), end


def harmonics(time, signal, freq, periods, count):
    """Peak amplitudes of harmonics 1..count over the last periods of the record."""
    time = increasing(time, "time")
    signal = real(signal, "signal")
    start, end = window(time, freq, periods)

    # uniform grid, power of two per period
    per_period = 2 ** math.ceil(math.log2(64 * count))
    points = per_period * periods
    grid = start + (end - start) * np.arange(points) / points
    samples = np.interp(grid, time, signal)
    samples -= samples.mean()

    spectrum = np.fft.rfft(samples)
    bins = periods * np.arange(1, count + 1)
    amplitudes = 2 * np.abs(spectrum[bins]) / points

    scale = np.max(np.abs(signal[(time >= start) & (time <= end)]), initial=0.0)
    if amplitudes[0] <= 1e-9 * scale or amplitudes[0] == 0:
        raise MeasureError(f"no fundamental at {freq:g} Hz in the window")
    return amplitudes


def distortion(amplitudes):
    """THD, h2 and h3 in dB relative to the fundamental."""
    fundamental = amplitudes[0]
    ratio = np.sqrt(np.sum(amplitudes[1:] ** 2)) / fundamental
    with np.errstate(divide="ignore"):
        return {
            "thd_db": 20 * np.log10(ratio),
            "h2_db": 20 * np.log10(amplitudes[1] / fundamental),
            "h3_db": 20 * np.log10(amplitudes[2] / fundamental),
        }


def mean_power(time, power, start, end, what="power window"):
    time = increasing(time, "time")
    return mean(time, real(power, "supply power"), start, end, what,
                slack=1e-9 * (time[-1] - time[0]))


def measure(args):
    if args.harmonics < 3:
        raise MeasureError("--harmonics must be at least 3")
    if (args.idle_from is None) != (args.idle_to is None):
        raise MeasureError("--idle-from and --idle-to go together")

    time, vectors = read(args.file, [args.signal, args.power])
    amplitudes = harmonics(time, vectors[args.signal], args.freq, args.periods, args.harmonics)
    start, end = window(time, args.freq, args.periods)

    # distortion
    figures = distortion(amplitudes)
    figures["fund_mv"] = amplitudes[0] * 1e3

    # A supply delivering power must read positive here. A negative mean means
    # the deck wrote v*i with the source current sign and would pass any limit.
    supply = mean_power(time, vectors[args.power], start, end)
    if supply <= 0:
        raise MeasureError(
            f"mean supply power is {supply:g} W, expected positive (check the current sign)")
    figures["supply_uw"] = supply * 1e6

    if args.idle_from is not None:
        figures["idle_uw"] = 1e6 * mean_power(
            time, vectors[args.power], args.idle_from, args.idle_to, "idle window")
    return figures


def parser():
    result = argparse.ArgumentParser(
        prog="benga.thd", description="Harmonic distortion and supply power of a transient.")
    result.add_argument("file", help="wrdata file of the .tran run")
    result.add_argument("--signal", required=True, help="differential output vector")
    result.add_argument("--power", required=True, help="instantaneous supply power (W)")
    result.add_argument("--freq", type=float, required=True, help="fundamental (Hz)")
    result.add_argument("--periods", type=int, required=True, help="whole periods analysed")
    result.add_argument("--harmonics", type=int, default=10, help="highest harmonic in THD")
    result.add_argument("--idle-from", type=float, help="start of the idle window (s)")
    result.add_argument("--idle-to", type=float, help="end of the idle window (s)")
    return result


def main(argv=None):
    return run("benga.thd", parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
