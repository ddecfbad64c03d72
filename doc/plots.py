import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benga.wrdata import read

RUNS = Path("build/signoff")
STAMP = "signoff sim, tt, extracted benga_ota"


def figure():
    fig, axis = plt.subplots(figsize=(5.0, 3.2), dpi=90)
    axis.grid(True, which="both", alpha=0.3)
    return fig, axis


def save(fig, path, title):
    fig.axes[0].set_title(f"{title} ({STAMP})", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def response(out):
    freq, vectors = read(RUNS / "benga.sim.ac/spec/ac/tt/ac.dat")
    fig, axis = figure()
    for name, label in (("hh", "range_lo = 0"), ("hl", "range_lo = 1")):
        axis.semilogx(freq, 20 * np.log10(np.abs(vectors[name])), label=label)
    axis.set_ylim(-60, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.legend(fontsize=8)
    save(fig, out / "response.png", "Differential response")


def transconductance(out):
    sweep, vectors = read(RUNS / "benga.sim.gm/spec/gm/tt/gm.dat")
    current = vectors["iout"]
    gm = np.gradient(current, sweep)
    gm0 = np.interp(0.0, sweep, gm)
    fig, axis = figure()
    axis.plot(1e3 * sweep, 100 * (gm / gm0 - 1))
    axis.axhline(1, color="grey", lw=0.8)
    axis.axhline(-1, color="grey", lw=0.8)
    axis.set_ylim(-5, 3)
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("Gm change (%)")
    save(fig, out / "gm.png", f"benga_ota, Gm0 = {1e6 * gm0:.2f} uS")


def spectrum(out, freq=10e3, periods=2):
    time, vectors = read(RUNS / "benga.sim.thd/spec/thd/tt/thd.dat")
    start = time[-1] - periods / freq
    points = 4096
    uniform = start + np.arange(points) * periods / freq / points
    signal = np.interp(uniform, time, vectors["vout"])
    level = np.abs(np.fft.rfft(signal - signal.mean())) * 2 / points
    bins = np.arange(len(level)) * freq / periods
    fig, axis = figure()
    keep = bins <= 12 * freq
    axis.plot(bins[keep] / 1e3, 20 * np.log10(np.maximum(level[keep], 1e-9) / level.max()), marker=".", lw=0.6)
    axis.set_ylim(-120, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBc")
    save(fig, out / "spectrum.png", "Output spectrum, 10 kHz, 400 mVpp")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from the typical-corner runs of the ac, gm and thd benches.")
    parser.add_argument("--out", default="doc/img", type=Path)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    response(args.out)
    transconductance(args.out)
    spectrum(args.out)


if __name__ == "__main__":
    main()
