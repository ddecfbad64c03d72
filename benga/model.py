import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from benga import MeasureError
from benga.ac import cutoff_hz
from benga.cli import run
from benga.waves import frequency_scale, increasing, real
from benga.wrdata import read

ROOT = Path(__file__).resolve().parents[1]
CHARACTERISATION_DECK = ROOT / "benches" / "model_ota.sp"
FILTER_DECK = ROOT / "benches" / "model_filter.sp"
MODEL_NETLIST = ROOT / "model" / "benga_ota.spice"
MODEL_OSDI = ROOT / "build" / "model" / "benga_ota.osdi"
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

CELL = "benga_ota"
CAPACITANCE_HZ = 450e3     # capacitances and Gm phase are read at the nominal cutoff
SATURATED = 0.5            # least Gm past the knee on each side, share of its small-signal value:
                           # the class-AB tail lets the current rise again past the knee, so the
                           # slope there falls to about a third of Gm, not to zero
FIT_RANGE = 0.6            # fitted input range (V), the whole sweep, since the knee reaches 0.5 V at ff_hot
FIT_TOLERANCE = 0.01       # worst current error of the fit, share of the peak current
PARAMETERS = ("gm", "cubic", "quintic", "knee", "sharpness", "beyond", "tau", "gout", "gcm", "icm", "cin", "cout")

ERROR_LINE = re.compile(r"^\s*(error|.*simulation interrupted|.*timestep too small)", re.I)


# FITS

def small_signal_gm(vd, current):
    """Slope of the transfer curve at zero input, from its two nearest points."""
    vd = increasing(real(vd, "input"), "input")
    current = real(current, "current")
    if len(vd) < 11:
        raise MeasureError(f"transfer curve has {len(vd)} points, need at least 11")
    zero = int(np.argmin(np.abs(vd)))
    step = np.median(np.diff(vd))
    if abs(vd[zero]) > 0.01 * step or zero in (0, len(vd) - 1):
        raise MeasureError("transfer curve has no point at zero input inside the sweep")
    return float((current[zero + 1] - current[zero - 1]) / (vd[zero + 1] - vd[zero - 1]))


def compressed(vd, gm, cubic, quintic, knee, sharpness, beyond):
    """The model's differential current, as in benga_ota.va."""
    limited = vd / (1 + np.abs(vd / knee) ** sharpness) ** (1 / sharpness)
    return gm * (limited + cubic * limited**3 + quintic * limited**5 + beyond * (vd - limited))


def fit_transfer(vd, current):
    """Gm at zero input, then the compression terms by least squares on the
    current and, more lightly, on its slope, within +-FIT_RANGE."""
    vd = increasing(real(vd, "input"), "input")
    current = real(current, "current")
    gm = small_signal_gm(vd, current)
    if gm <= 0:
        raise MeasureError(f"small-signal Gm is {gm:g} S, expected positive")

    inside = np.abs(vd) <= FIT_RANGE
    vd, current = vd[inside], current[inside]
    slope = np.gradient(current, vd) / gm
    if max(np.min(slope[vd < 0]), np.min(slope[vd > 0])) > SATURATED:
        raise MeasureError(f"the current does not level off within +-{FIT_RANGE:g} V")
    peak = float(np.max(np.abs(current)))

    def residual(terms):
        model = compressed(vd, gm, *terms)
        return np.concatenate([(model - current) / peak,
                               0.1 * (np.gradient(model, vd) / gm - slope)])

    # A few fixed starts, because the knee's sharpness has local minima
    bounds = ([-100, -1e4, 1e-3, 1, 0], [100, 1e4, 10, 200, 1])
    best = None
    for sharpness in (4, 8, 16, 32):
        for share in (0.8, 1.0):
            start = (0.0, 0.0, share * peak / gm, sharpness, 0.0)
            result = least_squares(residual, start, bounds=bounds)
            if result.success and (best is None or result.cost < best.cost):
                best = result
    if best is None:
        raise MeasureError("compression fit did not converge from any start")
    cubic, quintic, knee, sharpness, beyond = (float(value) for value in best.x)

    error = np.max(np.abs(compressed(vd, gm, *best.x) - current)) / peak
    if error > FIT_TOLERANCE:
        raise MeasureError(
            f"compression fit misses the current by {100 * error:.2f}% of its peak, "
            f"more than {100 * FIT_TOLERANCE:g}%")
    return {"gm": gm, "cubic": cubic, "quintic": quintic, "knee": knee,
            "sharpness": sharpness, "beyond": beyond, "fit_error": error}


def line(x, y, what):
    """Slope and intercept of a straight line through a DC sweep."""
    x = increasing(real(x, what), what)
    y = real(y, what)
    if len(x) < 3:
        raise MeasureError(f"{what} sweep has {len(x)} points, need at least 3")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def at_frequency(freq, values, at_hz, what):
    """values interpolated on a log frequency scale at at_hz, inside the sweep."""
    freq = frequency_scale(real(freq, "frequency"))
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"{what}: {at_hz:g} Hz is outside the sweep")
    return float(np.interp(math.log10(at_hz), np.log10(freq), values))


def capacitance(freq, current, at_hz, what):
    """Capacitance to ground of each side, from the half-difference current
    that a pair of pins sources into a 1 V differential drive."""
    imaginary = at_frequency(freq, np.imag(current), at_hz, what)
    value = -2 * imaginary / (2 * math.pi * at_hz)
    if value <= 0:
        raise MeasureError(f"{what} capacitance is {value:g} F, expected positive")
    return float(value)


def excess_delay(freq, gain, at_hz):
    """Time constant of a first-order lag with the phase of Gm at one frequency."""
    phase = at_frequency(freq, np.unwrap(np.angle(gain)), at_hz, "Gm")
    if not -math.pi / 4 < phase <= 0:
        raise MeasureError(f"Gm has a phase of {math.degrees(phase):.3g} deg at {at_hz:g} Hz, "
                           "expected a small lag")
    return float(math.tan(-phase) / (2 * math.pi * at_hz))


def characterise(folder):
    """Model parameters from the files of one characterisation run."""
    vd, vectors = read(folder / "transfer.dat", ["current"])
    parameters = fit_transfer(vd, vectors["current"])

    vod, vectors = read(folder / "output.dat", ["current"])
    slope, _ = line(vod, vectors["current"], "output")
    parameters["gout"] = -slope
    if parameters["gout"] < 0:
        raise MeasureError(f"output conductance is {-slope:g} S, expected positive")

    vsc, vectors = read(folder / "common.dat", ["current"])
    slope, intercept = line(vsc, vectors["current"], "common-mode")
    parameters["gcm"] = -slope
    parameters["icm"] = intercept
    if parameters["gcm"] <= 0:
        raise MeasureError(f"common-mode loop transconductance is {-slope:g} S, expected positive")

    freq, vectors = read(folder / "admittance.dat", ["gain", "input", "output"])
    parameters["tau"] = excess_delay(freq, vectors["gain"], CAPACITANCE_HZ)
    parameters["cin"] = capacitance(freq, vectors["input"], CAPACITANCE_HZ, "input")
    parameters["cout"] = capacitance(freq, vectors["output"], CAPACITANCE_HZ, "output")
    return parameters


# NETLISTS

def subcircuits(text):
    """Each .subckt block of a netlist by name, in order."""
    blocks = {}
    current = None
    for line in text.splitlines(keepends=True):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise MeasureError(f"unexpected .subckt line: {line.strip()}")
            current = words[1]
            blocks[current] = line
        elif current is not None:
            blocks[current] += line
            if keyword == ".ends":
                current = None
    if current is not None:
        raise MeasureError(f"subcircuit {current} has no .ends")
    return blocks


def model_cells(netlist, parameters):
    """The cells of a run with benga_ota replaced by its model."""
    blocks = subcircuits(netlist)
    if CELL not in blocks:
        raise MeasureError(f"the netlist has no subcircuit {CELL}")
    lines = [f".param ota_{name} = {parameters[name]:.9g}" for name in PARAMETERS]
    lines += [block.rstrip("\n") for name, block in blocks.items() if name != CELL]
    lines.append(f".include {MODEL_NETLIST}")
    return "\n".join(lines) + "\n"


# SIMULATION

def spiceinit(pdk):
    osdi = [pdk / "libs.tech" / "ngspice" / "osdi" / name for name in KIT_OSDI] + [MODEL_OSDI]
    paths = [pdk / "libs.tech" / "ngspice" / "models",
             pdk / "libs.ref" / "sg13g2_stdcell" / "spice", ROOT / "spice"]
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in osdi]
    lines.append("setcs sourcepath = ( $sourcepath " + " ".join(map(str, paths)) + " )")
    return "\n".join(lines) + "\n"


def simulate(deck, folder, files, pdk, outputs):
    """Run one deck in a fresh folder that holds the files it includes, and
    fail on any ngspice error or missing output."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk))
    for name, text in files.items():
        (folder / name).write_text(text)

    # ngspice reads .spiceinit from SPICE_USERINIT_DIR where it is set, as
    # signoff sets it for its own runs, so it is pointed at this folder.
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"cannot run ngspice ({error})") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)

    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.match(line)]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {result.returncode}"
        raise MeasureError(f"{deck.name} failed in {folder}: {reason}")
    for name in outputs:
        if not (folder / name).is_file():
            raise MeasureError(f"{deck.name} wrote no {name} in {folder}")
    return log


def echoed(log, name):
    values = re.findall(rf"^{name} = (\S+)$", log, re.M)
    if len(values) != 1:
        raise MeasureError(f"expected one line '{name} = ...' from ngspice, found {len(values)}")
    return float(values[0])


def high_cutoff(folder):
    freq, vectors = read(folder / "response.dat", ["high"])
    return cutoff_hz(freq, vectors["high"], "high-range response")


def measure(args):
    if not MODEL_OSDI.is_file():
        raise MeasureError(f"{MODEL_OSDI} is missing (run make)")
    try:
        header = Path(args.header).read_text()
        netlist = Path(args.netlist).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {error.filename} ({error.strerror})") from None
    folder = Path(args.folder)
    pdk = Path(args.pdk)

    # CHARACTERISATION
    char_folder = folder / "characterisation"
    log = simulate(CHARACTERISATION_DECK, char_folder,
                   {"header.spice": header, "cells.spice": netlist}, pdk,
                   ["transfer.dat", "output.dat", "common.dat", "admittance.dat"])
    parameters = characterise(char_folder)

    # FILTERS
    simulate(FILTER_DECK, folder / "transistors",
             {"header.spice": header, "cells.spice": netlist}, pdk, ["response.dat"])
    simulate(FILTER_DECK, folder / "model",
             {"header.spice": header, "cells.spice": model_cells(netlist, parameters)}, pdk,
             ["response.dat"])
    transistor_f0 = high_cutoff(folder / "transistors")
    model_f0 = high_cutoff(folder / "model")

    return {
        "f0_error_pct": 100 * (model_f0 / transistor_f0 - 1),
        "f0_high_khz": model_f0 / 1e3,
        "transistor_f0_high_khz": transistor_f0 / 1e3,
        "gm_us": parameters["gm"] * 1e6,
        "cubic": parameters["cubic"],
        "quintic": parameters["quintic"],
        "knee_mv": parameters["knee"] * 1e3,
        "sharpness": parameters["sharpness"],
        "beyond": parameters["beyond"],
        "fit_error_pct": 100 * parameters["fit_error"],
        "tau_ns": parameters["tau"] * 1e9,
        "gout_ns": parameters["gout"] * 1e9,
        "gcm_us": parameters["gcm"] * 1e6,
        "icm_na": parameters["icm"] * 1e9,
        "cin_ff": parameters["cin"] * 1e15,
        "cout_ff": parameters["cout"] * 1e15,
        "vcm_v": echoed(log, "vcm_v"),
    }


def parser():
    environ = os.environ
    result = argparse.ArgumentParser(
        prog="benga.model",
        description="Characterise benga_ota for its Verilog-A model and compare the "
                    "model filter's cutoff with the transistor filter's.")
    result.add_argument("--header", default=environ.get("SIGNOFF_HEADER"),
                        required="SIGNOFF_HEADER" not in environ,
                        help="corner header: models, options, temperature, vdd")
    result.add_argument("--netlist", default=environ.get("SIGNOFF_NETLIST"),
                        required="SIGNOFF_NETLIST" not in environ,
                        help="cells of the run, benga_ota among them")
    result.add_argument("--folder", default=environ.get("SIGNOFF_DIR"),
                        required="SIGNOFF_DIR" not in environ, help="run folder")
    result.add_argument("--pdk", default=Path(environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2",
                        help="kit folder")
    return result


def main(argv=None):
    return run("benga.model", parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
