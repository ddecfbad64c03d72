import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from benga import MeasureError
from benga.cli import run

CELL_MODELS = ("sg13g2_udp.v", "sg13g2_stdcell.v")
COUNT_LINE = re.compile(r"(checks|failures) = (\d+)")


def parse_log(text, what):
    """(checks, failure lines) of one run of the self-checking bench."""
    counts = {}
    failures = []
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        match = COUNT_LINE.fullmatch(line)
        if match and match[1] not in counts:
            counts[match[1]] = int(match[2])
        elif line.startswith("FAIL ") and "failures" not in counts:
            failures.append(line)
        else:
            raise MeasureError(f"{what}: line {number} can't be parsed: {line!r}")

    if not lines or not COUNT_LINE.fullmatch(lines[-1]) or "failures" not in counts:
        raise MeasureError(f"{what}: the bench printed no final failure count")
    if not counts.get("checks"):
        raise MeasureError(f"{what}: the bench reported no checks")
    if counts["failures"] != len(failures):
        raise MeasureError(
            f"{what}: the bench counts {counts['failures']} failures but printed {len(failures)}")
    return counts["checks"], failures


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} not found on PATH")
    return path


def simulate(what, sources, work):
    for source in sources:
        if not source.is_file():
            raise MeasureError(f"{what}: {source} is missing")

    image = work / f"ctrl_{what}.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    (work / f"ctrl_{what}_iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise MeasureError(f"{what}: iverilog failed (exit {compiled.returncode}):\n"
                           + compiled.stdout + compiled.stderr)

    # -n makes $stop end the run instead of waiting for input
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    (work / f"ctrl_{what}_vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{what}: vvp failed (exit {result.returncode}):\n"
                           + result.stdout + result.stderr)
    if result.stderr:
        raise MeasureError(f"{what}: vvp wrote to stderr:\n{result.stderr}")
    return parse_log(result.stdout, what)


def measure(args):
    work = args.work or os.environ.get("SIGNOFF_DIR")
    if not work:
        raise MeasureError("no work directory: give --work or set SIGNOFF_DIR")
    work = Path(work)
    if not work.is_dir():
        raise MeasureError(f"work directory {work} does not exist")
    models = [args.cells / name for name in CELL_MODELS]

    # A netlist older than its RTL would pass for a design that is no longer there.
    if args.netlist.is_file() and args.rtl.is_file() \
            and args.netlist.stat().st_mtime < args.rtl.stat().st_mtime:
        raise MeasureError(f"{args.netlist} is older than {args.rtl}; run make")

    # RUNS
    runs = {
        "rtl": [args.bench, args.rtl],
        "netlist": [args.bench, args.netlist, *models],
    }
    checks = {}
    total = 0
    for what, sources in runs.items():
        checks[what], failures = simulate(what, sources, work)
        for line in failures:
            print(f"{what}: {line}", file=sys.stderr)
        print(f"{what}: {checks[what]} checks, {len(failures)} failures", file=sys.stderr)
        total += len(failures)

    if len(set(checks.values())) != 1:
        raise MeasureError(f"the runs made different numbers of checks: {checks}")
    return {"failures": total}


def parser():
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
    result = argparse.ArgumentParser(
        prog="benga.ctrl",
        description="Self-checking Icarus bench of benga_ctrl on the RTL and on the gate netlist.")
    result.add_argument("--work", type=Path, help="folder for the compiled benches and logs (default: $SIGNOFF_DIR)")
    result.add_argument("--bench", type=Path, default=Path("tb/benga_ctrl_tb.sv"))
    result.add_argument("--rtl", type=Path, default=Path("rtl/benga_ctrl.sv"))
    result.add_argument("--netlist", type=Path, default=Path("build/ctrl/benga_ctrl.v"))
    result.add_argument("--cells", type=Path, default=cells, help="folder of the kit's Verilog cell models")
    return result


def main(argv=None):
    return run("benga.ctrl", parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
