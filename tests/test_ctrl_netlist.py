import itertools
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "ctrl" / "benga_ctrl.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

VDD = 1.2
MARGIN = 0.1 * VDD
INPUTS = ("rst_n", "en", "range_lo")
OUTPUTS = ("on", "on_n", "bank", "clear")
SUBCKT_LINE = ".subckt benga_ctrl vdd vss rst_n en range_lo on on_n bank clear"


def expected(rst_n, en, range_lo):
    on = rst_n & en
    bank = on & range_lo
    return {"on": on, "on_n": 1 - on, "bank": bank, "clear": 1 - bank}


def write_deck(path, cases):
    lines = [
        "benga_ctrl truth table at the typical corner",
        ".lib cornerMOSlv.lib mos_tt",
        ".include sg13g2_stdcell.spice",
        f'.include "{NETLIST}"',
        ".option num_threads=1",
        ".temp 25",
        f"Vdd vdd 0 {VDD}",
        "Vss vss 0 0",
    ]

    # One instance per input combination
    for index, levels in enumerate(cases):
        for name, level in zip(INPUTS, levels):
            lines.append(f"V{name}_{index} {name}_{index} 0 {VDD * level}")
        nodes = " ".join(f"{name}_{index}" for name in INPUTS + OUTPUTS)
        lines.append(f"Xctrl_{index} vdd vss {nodes} benga_ctrl")

    probes = " ".join(f"v({name}_{index})" for index in range(len(cases)) for name in OUTPUTS)
    lines += [".control", "op", f"print {probes}", ".endc", ".end", ""]
    path.write_text("\n".join(lines))


@pytest.fixture(scope="module")
def netlist():
    result = subprocess.run(
        ["make", "build/ctrl/benga_ctrl.spice"], cwd=ROOT, capture_output=True, text=True
    )
    assert result.returncode == 0, f"make failed:\n{result.stdout}\n{result.stderr}"
    assert NETLIST.is_file(), f"{NETLIST} was not built"
    return NETLIST.read_text()


def test_subckt_ports(netlist):
    # Yosys writes the keyword as .SUBCKT, which SPICE reads without regard to case.
    subckt_lines = [line.split() for line in netlist.splitlines() if line.lower().startswith(".subckt")]
    assert [[fields[0].lower(), *fields[1:]] for fields in subckt_lines] == [SUBCKT_LINE.split()]


def test_truth_table(netlist, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found on PATH"
    assert SPICEINIT.is_file(), f"{SPICEINIT} missing"

    shutil.copy(SPICEINIT, tmp_path / ".spiceinit")
    cases = list(itertools.product((0, 1), repeat=len(INPUTS)))
    deck = tmp_path / "benga_ctrl_tt.cir"
    write_deck(deck, cases)

    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(
        [ngspice, "-b", deck.name], cwd=tmp_path, env=environment,
        capture_output=True, text=True, timeout=300,
    )
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice failed:\n{log}"
    assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log

    # ngspice prints each probe as "v(node) = value"
    voltages = {
        match.group(1).lower(): float(match.group(2))
        for match in re.finditer(r"^v\((\w+)\)\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    }

    failures = []
    for index, levels in enumerate(cases):
        for name, level in expected(*levels).items():
            node = f"{name}_{index}"
            assert node in voltages, f"no result for {node} in ngspice output:\n{log}"
            target = VDD * level
            if abs(voltages[node] - target) > MARGIN:
                failures.append(f"{dict(zip(INPUTS, levels))}: {name} = {voltages[node]:.3f} V, want {target:.1f} V")
    assert not failures, "\n".join(failures)
