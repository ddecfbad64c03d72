import numpy as np
import pytest

from clitools import command, failure_message, figures
from benga import MeasureError
from benga.psrr import main, rejection, worst
from benga.wrdata import write

FREQ = np.logspace(3, 7, 161)
BAND = (1e3, 450e3)

cli = command("benga.psrr")


def write_file(path, output, ripple=None, freq=FREQ):
    if ripple is None:
        ripple = np.ones_like(freq, dtype=complex)
    write(path, [("frequency", freq), ("ripple", ripple), ("dout", output)])
    return path


def args(path, low="1e3", high="450e3"):
    return [str(path), "--ripple", "ripple", "--output", "dout", "--from", low, "--to", high]


def two_peaks(first, second):
    """Differential output of 1e-5 V with peaks of first at 10 kHz and second at 199.5 kHz."""
    output = np.full(FREQ.shape, 1e-5, dtype=complex)
    output[40] = first
    output[92] = -1j * second
    return output


# FUNCTIONS

def test_flat_output():
    freq, db = rejection(FREQ, np.ones_like(FREQ), np.full(FREQ.shape, 1e-4 + 0j), *BAND)
    assert freq[0] == pytest.approx(1e3) and freq[-1] == pytest.approx(450e3)
    assert db == pytest.approx(np.full_like(db, 80.0), abs=1e-9)


def test_rising_output_is_worst_at_the_upper_edge():
    # |dout| = 0.1 mV at 1 kHz, rising 20 dB a decade
    output = 1e-4 * FREQ / 1e3 * 1j
    freq, db = rejection(FREQ, np.ones_like(FREQ), output, *BAND)
    assert worst(freq, db) == pytest.approx((450e3, 80 - 20 * np.log10(450)), rel=1e-9)
    assert db[0] == pytest.approx(80.0, abs=1e-9)


def test_ripple_other_than_one_volt():
    freq, db = rejection(FREQ, np.full(FREQ.shape, 2.0 + 0j),
                         np.full(FREQ.shape, 2e-4 + 0j), *BAND)
    assert worst(freq, db)[1] == pytest.approx(80.0, abs=1e-9)


@pytest.mark.parametrize("first, second, at, expected", [
    (1e-3, 3e-3, FREQ[92], 20 * np.log10(1 / 3e-3)),
    (3e-3, 1e-3, 1e4, 20 * np.log10(1 / 3e-3)),
])
def test_worst_in_both_orders(first, second, at, expected):
    freq, db = rejection(FREQ, np.ones_like(FREQ), two_peaks(first, second), *BAND)
    worst_freq, worst_db = worst(freq, db)
    assert worst_freq == pytest.approx(at, rel=1e-9)
    assert worst_db == pytest.approx(expected, abs=1e-9)


def test_peak_outside_the_band_is_ignored():
    output = np.full(FREQ.shape, 1e-5, dtype=complex)
    output[FREQ > 600e3] = 1e-2
    freq, db = rejection(FREQ, np.ones_like(FREQ), output, *BAND)
    assert worst(freq, db)[1] == pytest.approx(100.0, abs=1e-9)


@pytest.mark.parametrize("freq", [FREQ[FREQ < 300e3], FREQ[FREQ > 2e3]])
def test_band_not_covered(freq):
    with pytest.raises(MeasureError, match="does not cover"):
        rejection(freq, np.ones_like(freq), np.full(freq.shape, 1e-4), *BAND)


def test_zero_ripple():
    ripple = np.ones_like(FREQ)
    ripple[50] = 0
    with pytest.raises(MeasureError, match="ripple is exactly zero"):
        rejection(FREQ, ripple, np.full(FREQ.shape, 1e-4), *BAND)


def test_empty_band():
    with pytest.raises(MeasureError, match="positive interval"):
        rejection(FREQ, np.ones_like(FREQ), np.full(FREQ.shape, 1e-4), 450e3, 1e3)


# CLI

def test_cli(tmp_path):
    path = write_file(tmp_path / "psrr.txt", two_peaks(1e-3, 3e-3))
    result = cli(*args(path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["rejection_db", "worst_khz", "rejection_low_edge_db",
                            "rejection_high_edge_db"]
    assert values["rejection_db"] == pytest.approx(50.46, abs=0.01)
    assert values["worst_khz"] == pytest.approx(199.5, abs=0.1)
    assert values["rejection_low_edge_db"] == pytest.approx(100.0, abs=1e-4)
    assert values["rejection_high_edge_db"] == pytest.approx(100.0, abs=1e-4)


def test_cli_missing_file(tmp_path):
    result = cli(*args(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "absent.txt" in result.stderr


@pytest.mark.parametrize("row", [
    " 1.1e+07  1.0e+00 0.0e+00  1.0e-05 x.0e+00\n",
    " 1.1e+07  1.0e+00 0.0e+00  1.0e-05\n",
])
def test_cli_garbled(tmp_path, capsys, row):
    path = write_file(tmp_path / "psrr.txt", two_peaks(1e-3, 3e-3))
    with open(path, "a") as handle:
        handle.write(row)
    assert "error" in failure_message(capsys, main(args(path)))


def test_cli_missing_column(tmp_path, capsys):
    path = tmp_path / "psrr.txt"
    write(path, [("frequency", FREQ), ("ripple", np.ones_like(FREQ, dtype=complex))])
    assert "dout" in failure_message(capsys, main(args(path)))


def test_cli_band_not_covered(tmp_path, capsys):
    freq = FREQ[FREQ < 300e3]
    path = write_file(tmp_path / "psrr.txt", np.full(freq.shape, 1e-4 + 0j),
                      np.ones_like(freq, dtype=complex), freq)
    assert "does not cover" in failure_message(capsys, main(args(path)))
