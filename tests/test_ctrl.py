import os
import shutil
import subprocess
import sys

import pytest

from clitools import ROOT, command, failure_message, figures
from benga import MeasureError
from benga.ctrl import main, parse_log

FAULT = ROOT / "tests" / "faults" / "range_decode_inverted.patch"
NETLIST = ROOT / "build" / "ctrl" / "benga_ctrl.v"

FAIL_ONE = ("FAIL start 110, toggle range_lo: rst_n=1 en=1 range_lo=1 gives "
            "on=1 on_n=0 bank=0 clear=1, want 1 0 1 0")
FAIL_TWO = ("FAIL reset from 111, en=x range_lo=z: rst_n=0 en=x range_lo=z gives "
            "on=0 on_n=1 bank=x clear=1, want 0 1 0 1")


cli = command("benga.ctrl")


@pytest.fixture(scope="module")
def netlist():
    result = subprocess.run(["make", "build/ctrl/benga_ctrl.spice"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, f"make failed:\n{result.stdout}\n{result.stderr}"
    return NETLIST


# PARSER

def test_parse_known_log():
    text = "\n".join([FAIL_ONE, FAIL_TWO, "checks = 448", "failures = 2"]) + "\n"
    checks, failures = parse_log(text, "rtl")
    assert checks == 448
    assert failures == [FAIL_ONE, FAIL_TWO]

    assert parse_log("checks = 448\nfailures = 0\n", "rtl") == (448, [])


@pytest.mark.parametrize("text, message", [
    ("", "no final failure count"),
    ("checks = 448\n", "no final failure count"),
    (f"{FAIL_ONE}\nchecks = 448\n", "no final failure count"),
    ("checks = 448\nfailures = 0\n$finish called at 448 (1ns)\n", "can't be parsed"),
    ("checks = 448\nfailures = O\n", "can't be parsed"),
    ("checks = 448\nfailures = -1\n", "can't be parsed"),
    ("checks = 448\nfailures = 0\nfailures = 0\n", "can't be parsed"),
    (f"checks = 448\nfailures = 1\n{FAIL_ONE}\n", "can't be parsed"),
    ("warning: something\nchecks = 448\nfailures = 0\n", "can't be parsed"),
    (f"{FAIL_ONE}\nchecks = 448\nfailures = 2\n", "counts 2 failures but printed 1"),
    (f"{FAIL_ONE}\nchecks = 448\nfailures = 0\n", "counts 0 failures but printed 1"),
    ("failures = 0\n", "no checks"),
    ("checks = 0\nfailures = 0\n", "no checks"),
])
def test_parse_garbled(text, message):
    with pytest.raises(MeasureError, match=message):
        parse_log(text, "rtl")


# BENCH

def test_bench_passes(netlist, tmp_path):
    result = cli("--work", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": 0}
    assert "rtl: 448 checks, 0 failures" in result.stderr
    assert "netlist: 448 checks, 0 failures" in result.stderr


def test_bench_work_from_environment(netlist, tmp_path):
    result = subprocess.run([sys.executable, "-m", "benga.ctrl"], cwd=ROOT, capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": 0}


def test_inverted_decode_fails(netlist, tmp_path):
    rtl = tmp_path / "benga_ctrl.sv"
    shutil.copy(ROOT / "rtl" / "benga_ctrl.sv", rtl)
    patched = subprocess.run(["patch", str(rtl), str(FAULT)], capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    # The good netlist is copied after the patch so that it is not older than the RTL.
    shutil.copy(netlist, tmp_path / "benga_ctrl.v")
    result = cli("--work", tmp_path, "--rtl", rtl, "--netlist", tmp_path / "benga_ctrl.v")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": 48}
    assert "rtl: 448 checks, 48 failures" in result.stderr


def test_missing_inputs(netlist, tmp_path, capsys):
    message = failure_message(capsys, main(["--work", str(tmp_path / "none")]))
    assert "does not exist" in message

    message = failure_message(capsys, main(["--work", str(tmp_path), "--netlist", str(tmp_path / "none.v")]))
    assert "none.v is missing" in message

    message = failure_message(capsys, main(["--work", str(tmp_path), "--cells", str(tmp_path)]))
    assert "sg13g2_udp.v is missing" in message


def test_broken_netlist(netlist, tmp_path):
    broken = tmp_path / "benga_ctrl.v"
    broken.write_text(netlist.read_text().replace("endmodule", ""))
    result = cli("--work", tmp_path, "--netlist", broken)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "netlist: iverilog failed" in result.stderr


def test_stale_netlist(netlist, tmp_path):
    rtl = tmp_path / "benga_ctrl.sv"
    shutil.copy(ROOT / "rtl" / "benga_ctrl.sv", rtl)
    stamp = netlist.stat().st_mtime
    os.utime(rtl, (stamp + 10, stamp + 10))
    result = cli("--work", tmp_path, "--rtl", rtl)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "is older than" in result.stderr
