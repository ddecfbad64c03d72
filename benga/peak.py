import argparse
import sys

import numpy as np

from benga import MeasureError
from benga.cli import run
from benga.transfer import at, reach, worst_end
from benga.waves import ordered, real
from benga.wrdata import Vectors, read

# A replica held at a net that is missing from the netlist has its gate at 0 V
# and leaks up to 16 nA at ff_hot, while the least current of a replica in the
# circuit is 0.33 uA at ss_cold.
CURRENT_FLOOR = 100e-9  # A


def label(name):
    """margin_mk1_xota3 -> MK1 in XOTA3."""
    device, _, cell = name.removeprefix("margin_").rpartition("_")
    return f"{device.upper()} in {cell.upper()}" if device else cell.upper()


def replicas(vectors, used):
    """{margin column: current column} for every replica in the file."""
    margins = [name for name in vectors.others() if name.startswith("margin_")]
    currents = [name for name in vectors.others() if name.startswith("current_")]
    if not margins:
        raise MeasureError(f"{vectors.path}: no margin_ columns")
    pairs = {name: "current_" + name.removeprefix("margin_") for name in margins}
    lone = sorted(set(currents) - set(pairs.values())) + [
        current for current in pairs.values() if current not in currents]
    if lone:
        raise MeasureError(f"{vectors.path}: margin and current columns do not pair up: {', '.join(lone)}")
    other = [name for name in vectors.others() if name not in (*margins, *currents, *used)]
    if other:
        raise MeasureError(f"{vectors.path}: unexpected columns {', '.join(other)}")
    return pairs


def least(vin, vectors, pairs, inputs):
    """(margin, column, input) of the replica with the least margin at these inputs."""
    found = []
    for margin, current in pairs.items():
        for v in inputs:
            carried = at(vin, vectors[current], v)
            if not carried >= CURRENT_FLOOR:
                raise MeasureError(
                    f"{label(margin)} carries {carried:.3g} A at {v * 1e3:+g} mV, so its replica is "
                    "held at a net that is not in the netlist")
            found.append((at(vin, vectors[margin], v), margin, v))
    return min(found)


def joined(paths, names):
    """One sweep from the sweeps of several files (each starting at idle), with
    the input rising and each input once."""
    parts = [read(path, names)[1] for path in paths]
    first = parts[0]
    for part in parts[1:]:
        if sorted(part) != sorted(first):
            raise MeasureError(f"{part.path} and {first.path} hold different columns")
    vin = np.concatenate([real(part[names[0]], "input voltage") for part in parts])
    keep = np.unique(vin, return_index=True)[1]
    merged = Vectors(first.path, first.scale_name)
    for name in first:
        merged[name] = np.concatenate([np.asarray(part[name]) for part in parts])[keep]
    return merged


def measure(args):
    vectors = joined(args.file, [args.input, args.common_mode])
    pairs = replicas(vectors, (args.input, args.common_mode))
    names = list(pairs) + list(pairs.values())
    vin, columns = ordered(vectors[args.input], vectors[args.common_mode],
                           *(vectors[name] for name in names))
    common = columns[0]
    rising = dict(zip(names, columns[1:]))
    reach(vin, args.peak)

    full, full_name, full_input = least(vin, rising, pairs, (-args.peak, args.peak))
    idle, idle_name, _ = least(vin, rising, pairs, (0.0,))
    print(f"benga.peak: least margin at the peak in {label(full_name)} at {full_input * 1e3:+g} mV, "
          f"at idle in {label(idle_name)}", file=sys.stderr)
    return {
        "margin_mv": full * 1e3,
        "margin_idle_mv": idle * 1e3,
        "cm_full_mv": worst_end(vin, common, args.peak) * 1e3,
        "cm_idle_mv": at(vin, common, 0.0) * 1e3,
    }


def parser():
    result = argparse.ArgumentParser(
        prog="benga.peak", description="Least saturation margin and output common mode at the peak and at idle.")
    result.add_argument("file", nargs="+", help="wrdata files of the .dc sweeps, each from idle outwards, with margin_DEVICE and current_DEVICE columns")
    result.add_argument("--input", required=True, help="differential input voltage (scale or column)")
    result.add_argument("--common-mode", required=True, help="output common mode minus vcm")
    result.add_argument("--peak", type=float, required=True, help="input of the peak, taken at both signs (V)")
    return result


def main(argv=None):
    return run("benga.peak", parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
