import numpy as np
import pytest

from clitools import command, figures
from benga import MeasureError
from benga.noise import integrated_rms, main, passband_gain
from benga.wrdata import write

FREQ = np.logspace(1, 8, 141)
DENSITY = 20e-9


cli = command("benga.noise")


@pytest.fixture
def files(tmp_path):
    noise = tmp_path / "noise.txt"
    ac = tmp_path / "ac.txt"
    write(noise, [("frequency", FREQ), ("onoise_spectrum", np.full_like(FREQ, DENSITY))])
    ac_freq = np.logspace(2, 7, 51)
    write(ac, [("frequency", ac_freq), ("hh", 2.0 / (1 + 1j * ac_freq / 450e3) ** 2)])
    return noise, ac


def args(files, low="1e3", high="1e6"):
    noise, ac = files
    return [str(noise), "--gain-file", str(ac), "--gain", "hh", "--from", low, "--to", high]


# FUNCTIONS

def test_white_noise():
    rms = integrated_rms(FREQ, np.full_like(FREQ, DENSITY), 1e3, 1e6)
    assert rms == pytest.approx(DENSITY * np.sqrt(1e6 - 1e3), rel=1e-6)


def test_band_edges_between_points():
    # a spectrum linear in frequency integrates exactly with trapezoids,
    # so clipping at band edges off the grid must also come out exact
    low, high = 1.7e3, 7.3e5
    slope, floor = 4e-22, 1e-16
    density = np.sqrt(floor + slope * FREQ)
    expected = floor * (high - low) + slope * (high**2 - low**2) / 2
    assert integrated_rms(FREQ, density, low, high) == pytest.approx(np.sqrt(expected), rel=1e-9)


def test_band_outside_data():
    with pytest.raises(MeasureError, match="not inside"):
        integrated_rms(FREQ, np.full_like(FREQ, DENSITY), 1.0, 1e6)
    with pytest.raises(MeasureError, match="not inside"):
        integrated_rms(FREQ, np.full_like(FREQ, DENSITY), 1e3, 1e9)
    with pytest.raises(MeasureError, match="positive interval"):
        integrated_rms(FREQ, np.full_like(FREQ, DENSITY), 1e6, 1e3)


def test_spectrum_must_be_real():
    with pytest.raises(MeasureError, match="real"):
        integrated_rms(FREQ, np.full(len(FREQ), DENSITY, dtype=complex), 1e3, 1e6)


def test_passband_gain():
    freq = np.logspace(2, 7, 51)
    assert passband_gain(freq, -3.0 / (1 + 1j * freq / 1e5)) == pytest.approx(3.0, rel=1e-6)


# CLI

def test_cli(files):
    result = cli(*args(files))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    onoise = 1e6 * DENSITY * np.sqrt(1e6 - 1e3)
    assert list(values) == ["onoise_uvrms", "inoise_uvrms"]
    assert values["onoise_uvrms"] == pytest.approx(onoise, rel=1e-5)
    assert values["inoise_uvrms"] == pytest.approx(onoise / 2, rel=1e-5)


def test_cli_band_not_covered(files, capsys):
    assert main(args(files, high="2e8")) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "noise band" in captured.err


def test_cli_missing_file(files, tmp_path):
    noise, ac = files
    result = cli(*args((noise, tmp_path / "absent.txt")))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "absent.txt" in result.stderr


@pytest.mark.parametrize("row", [" 1.0e+08  abc\n", " 1.0e+08\n", " 1.0e+08  1e-9  1e-9\n"])
def test_cli_garbled(files, capsys, row):
    with open(files[0], "a") as handle:
        handle.write(row)
    assert main(args(files)) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error" in captured.err


def test_cli_missing_column(files, capsys):
    noise, ac = files
    assert main([str(noise), "--gain-file", str(ac), "--gain", "hl",
                 "--from", "1e3", "--to", "1e6"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "'hl'" in captured.err

    write(noise, [("frequency", FREQ), ("inoise_spectrum", np.full_like(FREQ, DENSITY))])
    assert main(args(files)) != 0
    assert capsys.readouterr().out == ""
