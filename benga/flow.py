import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

from benga import MeasureError
from benga.cli import run

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "run_flow.sh"
STAGE = Path("ihp-sg13g2") / "benga_ctrl" / "base"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# OpenSTA reports a slack of about 1e30 where no path is constrained.
SLACK_LIMIT_NS = 1e3


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def tagged_lines(text, tag, pattern, path):
    """Groups of every line that starts with tag, each of which must match pattern in full."""
    found = []
    for line in text.splitlines():
        if not line.strip().startswith(tag):
            continue
        match = re.fullmatch(pattern, line.strip())
        if not match:
            raise MeasureError(f"{path}: cannot parse {line.strip()!r}")
        found.append(match.groups())
    if not found:
        raise MeasureError(f"{path}: no {tag!r} line")
    return found


def corner_timing(path, corner):
    """Worst setup and hold slack (ns) and electrical violations of one corner report."""
    text = read_text(path)
    names = tagged_lines(text, "corner", r"corner (\w+)", path)
    if names != [(corner,)]:
        raise MeasureError(f"{path}: expected corner {corner}, found {[n for n, in names]}")

    slacks = {}
    for kind, value in tagged_lines(text, "worst slack", rf"worst slack (max|min) ({NUMBER})", path):
        if kind in slacks:
            raise MeasureError(f"{path}: worst slack {kind} is reported twice")
        slacks[kind] = float(value)
        if abs(slacks[kind]) >= SLACK_LIMIT_NS:
            raise MeasureError(f"{path}: worst slack {kind} of {value} ns means an unconstrained path")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise MeasureError(f"{path}: no worst slack {kind} line")

    electrical = 0
    for rule in ("max slew", "max capacitance"):
        counts = tagged_lines(text, f"{rule} violations", rf"{rule} violations (\d+)", path)
        if len(counts) != 1:
            raise MeasureError(f"{path}: {rule} violations are reported {len(counts)} times")
        electrical += int(counts[0][0])
    return slacks["max"], slacks["min"], electrical


def route_violations(log_path, drc_path):
    """(DRC, antenna) violation counts after the last detailed routing pass."""
    log = read_text(log_path)
    drc = int(tagged_lines(log, "[INFO DRT-0199]", r"\[INFO DRT-0199\] +Number of violations = (\d+)\.",
                           log_path)[-1][0])
    antenna = int(tagged_lines(log, "[INFO ANT-0002]", r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                               log_path)[-1][0])

    # The router's marker file must agree with its last count.
    markers = len(re.findall(r"(?m)^violation type: ", read_text(drc_path)))
    if markers != drc:
        raise MeasureError(f"{drc_path} lists {markers} violations where {log_path} counts {drc}")
    return drc, antenna


def design_size(metrics_path):
    try:
        metrics = json.loads(read_text(metrics_path))
        cells = int(metrics["finish__design__instance__count__stdcell"])
        die = float(metrics["finish__design__die__area"])
    except json.JSONDecodeError as error:
        raise MeasureError(f"{metrics_path}: {error}") from None
    except KeyError as error:
        raise MeasureError(f"{metrics_path}: no {error.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{metrics_path}: {error}") from None
    return cells, die


def run_flow(folder):
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "flow.log"
    with open(log, "w") as handle:
        status = subprocess.run(["sh", str(SCRIPT), str(folder)],
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = read_text(log).splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise MeasureError(f"{SCRIPT.name} exited with status {status}, log in {log}")


def measure(args):
    folder = Path(args.folder)
    if args.run:
        run_flow(folder)

    figures = {}
    electrical = 0
    for corner in CORNERS:
        setup, hold, count = corner_timing(folder / "sta" / f"{corner}.rpt", corner)
        figures[f"slack_setup_{corner}_ns"] = setup
        figures[f"slack_hold_{corner}_ns"] = hold
        electrical += count
    figures["slack_ns"] = min(figures[f"slack_{kind}_{corner}_ns"]
                              for kind in ("setup", "hold") for corner in CORNERS)

    drc, antenna = route_violations(folder / "logs" / STAGE / "5_2_route.log",
                                    folder / "reports" / STAGE / "5_route_drc.rpt")
    figures["drc_violations"] = drc
    figures["antenna_violations"] = antenna
    figures["electrical_violations"] = electrical
    figures["violations"] = drc + antenna + electrical

    cells, die = design_size(folder / "logs" / STAGE / "6_report.json")
    figures["cells"] = cells
    figures["die_area_um2"] = die
    return figures


def parser():
    result = argparse.ArgumentParser(
        prog="benga.flow", description="Slack and violations of the routed benga_ctrl.")
    result.add_argument("folder", help="work folder of the flow script")
    result.add_argument("--run", action="store_true",
                        help="run the flow script into the folder first")
    return result


def main(argv=None):
    return run("benga.flow", parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
