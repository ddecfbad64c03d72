import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benga import MeasureError
from benga.ac import cutoff_hz, gain_db, main, q_factor
from benga.wrdata import write

ROOT = Path(__file__).resolve().parents[1]
FREQ = np.logspace(3, 8, 501)


def lowpass(freq, f0, q=1 / np.sqrt(2), gain=1.0):
    s = 1j * freq / f0
    return gain / (s**2 + s / q + 1)


def figures(text):
    assert all(re.fullmatch(r"[a-z0-9_]+ = \S+", line) for line in text.splitlines())
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines())}


def cli(*args):
    return subprocess.run([sys.executable, "-m", "benga.ac", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.fixture
def ac_file(tmp_path):
    path = tmp_path / "ac.txt"
    write(path, [("frequency", FREQ), ("hh", lowpass(FREQ, 450e3)),
                 ("hl", lowpass(FREQ, 112.5e3))])
    return path


# FUNCTIONS

def test_butterworth_cutoff():
    # |H|^2 = 1 / (1 + (f/f0)^4), so -3.01 dB sits a hair below f0
    expected = 450e3 * (1 / 10 ** (-0.301) - 1) ** 0.25
    assert cutoff_hz(FREQ, lowpass(FREQ, 450e3)) == pytest.approx(expected, rel=2e-4)
    assert cutoff_hz(FREQ, lowpass(FREQ, 112.5e3)) == pytest.approx(expected / 4, rel=2e-4)


def test_q():
    assert q_factor(FREQ, lowpass(FREQ, 450e3)) == pytest.approx(1 / np.sqrt(2), rel=0.01)
    assert q_factor(FREQ, lowpass(FREQ, 450e3, q=2.0)) == pytest.approx(2.0, rel=0.01)
    assert q_factor(FREQ, lowpass(FREQ, 450e3, q=0.5)) == pytest.approx(0.5, rel=0.01)


def test_inverting_path():
    h = lowpass(FREQ, 450e3, gain=-2.0)
    assert gain_db(FREQ, h) == pytest.approx(20 * np.log10(2), abs=1e-6)
    assert q_factor(FREQ, h) == pytest.approx(1 / np.sqrt(2), rel=0.01)


def test_peaking_uses_first_crossing():
    # with Q = 2 the response rises before it falls, and -3 dB is above f0
    h = lowpass(FREQ, 100e3, q=2.0)
    x2 = 1 - 1 / 8 + np.sqrt((1 - 1 / 8) ** 2 - 1 + 1 / 10 ** (-0.301))
    assert cutoff_hz(FREQ, h) == pytest.approx(100e3 * np.sqrt(x2), rel=5e-4)


def test_no_crossing():
    short = FREQ[FREQ < 200e3]
    with pytest.raises(MeasureError, match="3.01 dB"):
        cutoff_hz(short, lowpass(short, 450e3))
    with pytest.raises(MeasureError, match="-90"):
        q_factor(short, lowpass(short, 450e3))


def test_frequency_must_increase():
    with pytest.raises(MeasureError, match="increasing"):
        cutoff_hz(FREQ[::-1], lowpass(FREQ[::-1], 450e3))


# CLI

def test_cli(ac_file):
    result = cli(ac_file, "--high", "hh", "--low", "hl")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["f0_high_khz", "f0_low_khz", "f0_ratio", "q_high", "gain_high_db"]
    assert values["f0_high_khz"] == pytest.approx(450, rel=1e-3)
    assert values["f0_low_khz"] == pytest.approx(112.5, rel=1e-3)
    assert values["f0_ratio"] == pytest.approx(4, rel=1e-3)
    assert values["q_high"] == pytest.approx(0.7071, rel=0.01)
    assert values["gain_high_db"] == pytest.approx(0, abs=1e-3)


def test_cli_swapped_ranges(ac_file, capsys):
    assert main([str(ac_file), "--high", "hl", "--low", "hh"]) == 0
    assert figures(capsys.readouterr().out)["f0_ratio"] == pytest.approx(0.25, rel=1e-3)


def test_cli_missing_file(tmp_path):
    result = cli(tmp_path / "absent.txt", "--high", "hh", "--low", "hl")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "absent.txt" in result.stderr


@pytest.mark.parametrize("row", [
    " 1.0e+03  1.0e+00 0.0e+00  1.0e+00 x.0e+00\n",
    " 1.0e+03  1.0e+00 0.0e+00  1.0e+00\n",
])
def test_cli_garbled(ac_file, capsys, row):
    with open(ac_file, "a") as handle:
        handle.write(row)
    assert main([str(ac_file), "--high", "hh", "--low", "hl"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error" in captured.err


def test_cli_missing_column(ac_file, capsys):
    assert main([str(ac_file), "--high", "hh", "--low", "hx"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "hx" in captured.err


def test_cli_no_crossing(tmp_path, capsys):
    path = tmp_path / "ac.txt"
    freq = FREQ[FREQ < 300e3]
    write(path, [("frequency", freq), ("hh", lowpass(freq, 450e3)),
                 ("hl", lowpass(freq, 112.5e3))])
    assert main([str(path), "--high", "hh", "--low", "hl"]) != 0
    assert capsys.readouterr().out == ""
