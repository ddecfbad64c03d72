import argparse
import csv
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benga.wrdata import read

RUNS = Path("build/plots")
SWEEPS = Path("doc/sweeps.csv")
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def figure():
    fig, axis = plt.subplots(figsize=(5.0, 3.2), dpi=90)
    axis.grid(True, which="both", alpha=0.3)
    return fig, axis


def save(fig, path, title, source):
    fig.axes[0].set_title(f"{title}\n{source}", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def run_file(bench, corner, name):
    return RUNS / bench / "spec" / bench / corner / name


def response(out):
    fig, axis = figure()
    for corner in CORNERS:
        freq, vectors = read(run_file("ac", corner, "ac.dat"), ["hh", "hl"])
        axis.semilogx(freq, 20 * np.log10(np.abs(vectors["hh"])), color=COLOURS[corner], label=corner)
        axis.semilogx(freq, 20 * np.log10(np.abs(vectors["hl"])), color=COLOURS[corner], ls="--")
    axis.set_ylim(-60, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.legend(fontsize=8, title="solid: high range, dashed: low", title_fontsize=7)
    save(fig, out / "response.png", "Differential response",
         "signoff sim ac at each corner, extracted benga_ota")


def transconductance(out):
    fig, axis = figure()
    for corner in CORNERS:
        sweep, vectors = read(run_file("gm", corner, "gm.dat"), ["iout"])
        gm = np.gradient(vectors["iout"], sweep)
        gm0 = np.interp(0.0, sweep, gm)
        axis.plot(1e3 * sweep, 100 * (gm / gm0 - 1), color=COLOURS[corner],
                  label=f"{corner}, {1e6 * gm0:.2f} uS")
    axis.axhline(1, color="grey", lw=0.8)
    axis.axhline(-1, color="grey", lw=0.8)
    axis.set_ylim(-5, 3)
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("Gm change (%)")
    axis.legend(fontsize=8)
    save(fig, out / "gm.png", "benga_ota Gm against input",
         "signoff sim gm at each corner, extracted benga_ota, no mismatch")


def distortion(out):
    with open(SWEEPS, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    fig, axis = figure()
    for corner in CORNERS:
        for range_name, style in (("high", "-"), ("low", "--")):
            points = sorted((int(row["amplitude_mvpp"]), float(row["thd_db"])) for row in rows
                            if row["corner"] == corner and row["range"] == range_name
                            and row["frequency_khz"] == "10" and row["thd_db"])
            axis.plot(*zip(*points), color=COLOURS[corner], ls=style, marker=".",
                      label=corner if range_name == "high" else None)
    axis.axhline(-40, color="grey", lw=0.8)
    axis.set_xlabel("differential input (mVpp)")
    axis.set_ylabel("THD (dB)")
    axis.legend(fontsize=8, title="solid: high range, dashed: low", title_fontsize=7)
    save(fig, out / "thd_amplitude.png", "THD at 10 kHz against amplitude",
         "make sweeps, Verilog-A model filter")


def noise(out):
    freq, vectors = read(run_file("noise", "tt", "noise.dat"), ["onoise_spectrum"])
    gain_freq, gain = read(run_file("noise", "tt", "gain.dat"), ["hh"])
    gain_at_noise = np.interp(np.log10(freq), np.log10(gain_freq), np.abs(gain["hh"]))
    density = vectors["onoise_spectrum"] / gain_at_noise
    fig, axis = figure()
    axis.loglog(freq, 1e9 * density)
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.ScalarFormatter())
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    save(fig, out / "noise.png", "Input-referred noise density, high range",
         "signoff sim noise at tt, extracted benga_ota")


def startup(out):
    time, vectors = read(run_file("startup", "tt", "startup.dat"), ["vcm_ref", "cm_out", "bias_pin"])
    fig, axis = figure()
    for name, label in (("vcm_ref", "vcm"), ("cm_out", "output common mode"), ("bias_pin", "ibias pin")):
        axis.plot(1e6 * time, vectors[name], label=label)
    axis.axvspan(60, 80, color="grey", alpha=0.15, lw=0)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.legend(fontsize=8)
    save(fig, out / "startup.png", "Supply ramp to 10 us, en low from 60 to 80 us",
         "signoff sim startup at tt, extracted benga_ota")


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from the runs that make plots leaves in build/plots.")
    parser.add_argument("--out", default="doc/img", type=Path)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    response(args.out)
    transconductance(args.out)
    distortion(args.out)
    noise(args.out)
    startup(args.out)


if __name__ == "__main__":
    main()
