import argparse
import datetime
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/benga.toml"
DOCUMENT = "doc/crossings.rst"
RUNS = "build/crossings"
SCHEMATIC_SUFFIX = " on the schematic"


@dataclass(frozen=True)
class Point:
    name: str
    corner: str
    process: str
    passives: str
    vdd: float
    temp: float
    changes: tuple = ()  # --at settings on the named corner
    shift: float = 0.0   # source common mode minus vcm (V)

    def settings(self):
        return [*self.changes, *([f"vcm_shift={self.shift:g}"] if self.shift else [])]


@dataclass(frozen=True)
class Bench:
    name: str
    block: str
    figures: tuple | None  # shown in the tables; None shows every figure printed
    shifted: bool = False
    note: str = ""


# POINTS
POINTS = [
    Point("ff_wcs_cold_low", "ff_wcs_cold_low", "ff", "wcs", 1.14, -20),
    Point("ff_wcs_cold_high", "ff_wcs_cold_high", "ff", "wcs", 1.26, -20),
    Point("ff_wcs_hot_low", "ff_wcs_hot_low", "ff", "wcs", 1.14, 85),
    Point("ff_wcs_hot_high", "ff_wcs_hot_high", "ff", "wcs", 1.26, 85),
    Point("ss_bcs_cold_low", "ss_bcs_cold_low", "ss", "bcs", 1.14, -20),
    Point("ss_bcs_cold_high", "ss_bcs_cold_high", "ss", "bcs", 1.26, -20),
    Point("ss_bcs_hot_low", "ss_bcs_hot_low", "ss", "bcs", 1.14, 85),
    Point("ss_bcs_hot_high", "ss_bcs_hot_high", "ss", "bcs", 1.26, 85),
    Point("ss_wcs_cold_low", "ss_cold", "ss", "wcs", 1.14, -20),
    Point("ff_bcs_hot_low", "ff_hot", "ff", "bcs", 1.14, 85, ("vdd=1.14",)),
    Point("tt_typ_cold_high", "tt", "tt", "typ", 1.26, -20, ("vdd=1.26", "temp=-20")),
    Point("ss_wcs_cold_high", "ss_cold", "ss", "wcs", 1.26, -20, ("vdd=1.26", "temp=-20")),
    Point("ff_bcs_cold_high", "ff_hot", "ff", "bcs", 1.26, -20, ("vdd=1.26", "temp=-20")),
]

SHIFTED_POINTS = [
    Point("ss_wcs_cold_low_vcm_up", "ss_cold", "ss", "wcs", 1.14, -20, shift=0.025),
    Point("ss_wcs_cold_low_vcm_down", "ss_cold", "ss", "wcs", 1.14, -20, shift=-0.025),
    Point("ff_bcs_hot_high_vcm_up", "ff_hot", "ff", "bcs", 1.26, 85, shift=0.025),
    Point("ff_bcs_hot_high_vcm_down", "ff_hot", "ff", "bcs", 1.26, 85, shift=-0.025),
]

# TESTBENCHES
BENCHES = [
    Bench("gm", "benga_ota", ("flat_mvpp", "gm_us", "follower_margin_mv"), shifted=True),
    Bench("adabias", "benga_adabias", ("pm_deg",)),
    Bench("cmfb", "benga_cmfb", ("pm_deg",)),
    Bench("startup", "benga_bias and benga_vcm", ("settle_us", "off_ua", "off_outp_mv")),
    Bench("ac", "benga_bank and the filter", ("f0_high_khz", "f0_low_khz", "f0_ratio", "q_high", "gain_high_db")),
    Bench("offset", "filter operating point", ("vos_mv",),
          note="Without mismatch the offset is zero to within numerical noise, so these runs show only that an operating point is found."),
    Bench("thd", "filter in transient", ("thd_db", "h2_db", "h3_db", "supply_uw", "cm_idle_mv", "cm_full_mv"), shifted=True),
    Bench("dc_transfer", "filter over the DC input range", None),
]


@dataclass(frozen=True)
class Run:
    bench: Bench
    point: Point

    @property
    def label(self):
        return f"{self.bench.name}_{self.point.name}"

    def command(self):
        words = ["signoff", "sim", CONFIG, self.bench.name, "--corner", self.point.corner, "--samples", "0"]
        for setting in self.point.settings():
            words += ["--at", setting]
        return words + ["--out", f"{RUNS}/{self.label}"]


@dataclass(frozen=True)
class Verdict:
    row: str
    status: str
    text: str


@dataclass
class Outcome:
    returncode: int | None = None
    figures: dict = field(default_factory=dict)
    verdicts: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    log: str = ""
    netlists: str = ""
    seconds: float = 0.0

    @property
    def failed(self):
        return bool(self.problems)

    @property
    def missed(self):
        return [verdict for verdict in self.verdicts if verdict.status.startswith("missed")]


def plan(benches=BENCHES):
    return [Run(bench, point) for bench in benches
            for point in POINTS + (SHIFTED_POINTS if bench.shifted else [])]


# OUTPUT OF SIGNOFF SIM
FIGURE = re.compile(r"(\w[\w.+-]*)=(\S+)")
VERDICT = re.compile(r"row (\S+), (met|missed|measured|not measured)((?: on the schematic)?): (.*)")
LOG = re.compile(r"; see (\S+)$")


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "nothing was printed"


def read_figures(body, outcome):
    words = body.split(", ")
    if not all(FIGURE.fullmatch(word) for word in words):
        if FIGURE.fullmatch(words[0]):
            outcome.problems.append(f"unreadable figures: {body}")
            return
        match = LOG.search(body)
        if match:
            outcome.log = match[1]
            body = body[:match.start()]
        outcome.problems.append(body)
        return

    for word in words:
        name, value = FIGURE.fullmatch(word).groups()
        if name in outcome.figures:
            outcome.problems.append(f"{name} was printed twice")
            continue
        try:
            outcome.figures[name] = float(value)
        except ValueError:
            outcome.problems.append(f"{name} is not a number ({value})")


def parse(bench, text, returncode):
    outcome = Outcome(returncode=returncode)
    bodies = []
    for line in map(str.strip, text.splitlines()):
        if line.startswith("row "):
            match = VERDICT.fullmatch(line)
            if match:
                outcome.verdicts.append(Verdict(match[1], match[2] + match[3], match[4]))
            else:
                outcome.problems.append(f"unreadable verdict: {line}")
        elif line.startswith(f"{bench.name} ") and ": " in line:
            bodies.append(line.split(": ", 1)[1])
        elif line.startswith("Not a sign-off."):
            outcome.netlists = "schematic" if "Schematic of" in line else "extracted"

    if not bodies:
        outcome.problems.append(f"no figures were printed (last line: {last_line(text)})")
    elif len(bodies) > 1:
        outcome.problems.append(f"{len(bodies)} lines of figures where one run was asked for")
    else:
        read_figures(bodies[0], outcome)

    if outcome.figures and not outcome.problems:
        for name in bench.figures or ():
            if name not in outcome.figures:
                outcome.problems.append(f"{name} was not printed")

    if returncode != 0 and not outcome.problems and not outcome.missed:
        outcome.problems.append(f"signoff sim exited with {returncode} ({last_line(text)})")
    return outcome


# CONDITIONS OF EACH RUN
HEADER = re.compile(r"\* run at (\w+), (\S+) V, (\S+) C(?:, res (\w+), cap (\w+), hbt (\w+))?\s*$")
SHIFT = re.compile(r"(?im)^\.param\s+vcm_shift\s*=\s*(\S+)\s*$")


def conditions(deck):
    """Process, passives, supply, temperature and vcm_shift that a run.sp was written for."""
    match = HEADER.match(deck.split("\n", 1)[0])
    if not match:
        return None
    process, vdd, temp, res, cap, hbt = match.groups()
    passives = "typ" if res is None else res if res == cap == hbt else f"res {res}, cap {cap}, hbt {hbt}"
    shifts = SHIFT.findall(deck)
    # The deck's own default comes first and signoff's setting last, and the last one counts.
    shift = float(shifts[-1]) if shifts else 0.0
    return process, passives, float(vdd), float(temp), shift


def differences(point, found):
    wanted = (point.process, point.passives, point.vdd, point.temp, point.shift)
    names = ("process", "passives", "vdd", "temp", "vcm_shift")
    return [f"{name} {got} where {want} was asked"
            for name, want, got in zip(names, wanted, found)
            if (abs(got - want) > 1e-9 if isinstance(want, float | int) else got != want)]


def check_conditions(run, outcome):
    decks = sorted((ROOT / RUNS / run.label / "spec" / run.bench.name).glob("*/run.sp"))
    if len(decks) != 1:
        if not outcome.failed:
            outcome.problems.append(f"{len(decks)} run.sp files where one was expected")
        return
    found = conditions(decks[0].read_text(errors="replace"))
    if found is None:
        outcome.problems.append(f"{decks[0].relative_to(ROOT)} does not say what it was run at")
    else:
        outcome.problems += differences(run.point, found)


def log_detail(path):
    """The node that ngspice blamed, which signoff's one-line reason leaves out."""
    try:
        text = (ROOT / path).read_text(errors="replace")
    except OSError:
        return ""
    match = re.search(r'trouble with node "?([^"\s]+)', text)
    return f"trouble with node {match[1]}" if match else ""


def simulate(run):
    # Start empty so that a run which signoff refuses leaves no old run.sp to be checked
    shutil.rmtree(ROOT / RUNS / run.label, ignore_errors=True)
    start = time.monotonic()
    try:
        result = subprocess.run(run.command(), cwd=ROOT, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        return Outcome(problems=[f"signoff could not be started: {error}"])
    (ROOT / RUNS / f"{run.label}.log").write_text(result.stdout)
    outcome = parse(run.bench, result.stdout, result.returncode)
    outcome.seconds = time.monotonic() - start
    # signoff's line lists the schematic cells only, so a drawn cell shows up as
    # the extraction that signoff left in the run folder
    if any((ROOT / RUNS / run.label / "cells").glob("*")):
        outcome.netlists = "extracted"
    check_conditions(run, outcome)
    if outcome.log and (detail := log_detail(outcome.log)):
        outcome.problems.append(detail)
    return outcome


# DOCUMENT
def rounded(value):
    size = abs(value)
    if size == 0:
        return "0"
    if size >= 1000:
        return f"{value:.0f}"
    if size >= 10:
        return f"{value:.1f}"
    if size >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def escaped(text):
    return re.sub(r"([\\*`_|])", r"\\\1", text)


def literal(text):
    return f"``{text.replace('`', chr(39))}``"


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines + [""]


def show_verdict(verdict):
    status = verdict.status.removesuffix(SCHEMATIC_SUFFIX)
    return f"{literal(verdict.row)} {status}"


def reason(outcome):
    return "; ".join(outcome.problems)


def bench_table(bench, results):
    shown = list(bench.figures or dict.fromkeys(name for _, outcome in results for name in outcome.figures))
    rows = []
    for run, outcome in results:
        figures = [rounded(outcome.figures[name]) if name in outcome.figures else "" for name in shown]
        if outcome.failed:
            verdicts = "failed: " + escaped(reason(outcome))
        else:
            verdicts = ", ".join(map(show_verdict, outcome.verdicts)) or "no row"
        rows.append([run.point.name, *figures, verdicts, literal(" ".join(run.command()))])
    return list_table(["Point", *map(literal, shown), "Rows", "Command"], rows)


def heading(text, mark):
    return [text, mark * len(text), ""]


def document(results, day, minutes, jobs):
    failed = [(run, outcome) for run, outcome in results if outcome.failed]
    missed = [(run, outcome) for run, outcome in results if not outcome.failed and outcome.missed]
    benches = list(dict.fromkeys(run.bench for run, _ in results))
    netlists = {outcome.netlists for _, outcome in results if outcome.netlists}
    netlist_words = ("the schematic netlists" if netlists <= {"schematic"}
                     else "the capacitance extraction of the drawn benga_ota and the schematics of the other cells")

    lines = [
        ".. Generated by make crossings (python3 -m benga.crossings). Edit benga/crossings.py, not this file.",
        "",
        *heading("Crossing runs", "="),
        "CI holds the rows at three corners: tt (1.2 V, 27 C, typical passives), ss_cold (ss, 1.14 V, -20 C, worst-case passives) and ff_hot (ff, 1.26 V, 85 C, best-case passives).",
        "Before the corners count as closed, we run each block's shortest testbench once at the crossings that the supply range (1.14 to 1.26 V) and the temperature range (-20 to 85 C) allow.",
        "These are slow and cold, fast and hot at low supply, every process corner at high supply and cold, and each transistor corner set against the other passives.",
        f"Every line below is one ``signoff sim`` of crossings/benga.toml with ``--samples 0``, a single run on {netlist_words} without mismatch.",
        f"This page is generated by ``make crossings``, whose last run was made on {day} and took {minutes:.0f} minutes with {jobs} runs at a time.",
        "",
        "crossings/benga.toml includes signoff/benga.toml and adds eight corners of its own, because ``--at`` can move the supply, the temperature and a deck parameter of a corner but not its passives.",
        "It is kept outside signoff/ so that CI never holds the rows at these corners.",
        "The other points are corners of signoff/benga.toml, moved with ``--at`` where the table says so, and the source common mode is moved by the ``vcm_shift`` parameter (in volts) of the gm and thd testbenches.",
        "",
    ]

    points = POINTS + [point for point in SHIFTED_POINTS if any(bench.shifted for bench in benches)]
    lines += list_table(
        ["Point", "Corner and change", "Process", "Passives", "Supply (V)", "Temperature (C)", "Source common mode"],
        [[point.name, " ".join([literal(point.corner), *map(literal, point.settings())]), point.process,
          point.passives, f"{point.vdd:g}", f"{point.temp:g}",
          f"vcm {point.shift * 1e3:+.0f} mV" if point.shift else "vcm"] for point in points])

    lines += [
        "Each block is run by its shortest testbench, and the source common mode points run gm and thd only.",
        "",
    ]
    lines += list_table(
        ["Block", "Testbench", "Points"],
        [[bench.block, literal(bench.name), str(sum(run.bench == bench for run, _ in results))] for bench in benches])

    lines += [
        "The verdicts are signoff's own.",
        "Under ``--corner`` signoff holds every row of a testbench at the point run, including the rows that the limits file keeps to tt and the stretch rows.",
        "",
        *heading("Results", "-"),
        f"Of {len(results)} runs, {len(failed)} failed and {len(missed)} missed a row.",
        "Figures carry the unit in their names and are rounded for reading.",
        "",
    ]
    for bench in benches:
        lines += heading(f"{bench.name} ({bench.block})", "~")
        lines += [bench.note, ""] if bench.note else []
        lines += bench_table(bench, [(run, outcome) for run, outcome in results if run.bench == bench])

    lines += heading("Failures and missed rows", "-")
    if failed:
        lines += ["These runs gave no usable figures:", ""]
        lines += [f"- {literal(run.bench.name)} at {run.point.name}: {escaped(reason(outcome))}"
                  + (f" (log {literal(outcome.log)})" if outcome.log else "") for run, outcome in failed]
        lines.append("")
    else:
        lines += ["Every run gave its figures.", ""]
    if missed:
        lines += ["These rows were missed:", ""]
        lines += [f"- {literal(verdict.row)} in {literal(run.bench.name)} at {run.point.name}: {escaped(verdict.text)}"
                  for run, outcome in missed for verdict in outcome.missed]
        lines.append("")
    else:
        lines += ["No row was missed.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benga.crossings", description="Runs the testbenches at the crossings and writes " + DOCUMENT + ".")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="signoff sim runs at a time (default 3)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j takes 1 or more")

    runs = plan()
    (ROOT / RUNS).mkdir(parents=True, exist_ok=True)
    day, start = datetime.date.today().isoformat(), time.monotonic()
    outcomes = [None] * len(runs)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(simulate, run): index for index, run in enumerate(runs)}
        for done, future in enumerate(as_completed(futures), 1):
            index = futures[future]
            outcome = outcomes[index] = future.result()
            word = "failed" if outcome.failed else "missed a row" if outcome.missed else "ran"
            print(f"[{done}/{len(runs)}] {runs[index].label}: {word}, {outcome.seconds:.0f} s", flush=True)

    minutes = (time.monotonic() - start) / 60
    results = list(zip(runs, outcomes))
    (ROOT / DOCUMENT).write_text(document(results, day, minutes, args.jobs))

    failed = [run.label for run, outcome in results if outcome.failed]
    missed = [run.label for run, outcome in results if not outcome.failed and outcome.missed]
    print(f"{len(runs)} runs in {minutes:.1f} minutes, {len(failed)} failed, {len(missed)} missed a row; wrote {DOCUMENT}")
    for label in failed:
        print(f"failed: {label}")
    for label in missed:
        print(f"missed a row: {label}")
    return 1 if failed or any(outcome.returncode != 0 for outcome in outcomes) else 0


if __name__ == "__main__":
    sys.exit(main())
