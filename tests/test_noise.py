import numpy as np
import pytest
from scipy.integrate import quad

from clitools import command, figures
from benga import MeasureError
from benga.noise import input_referred_rms, integrated_rms, main
from benga.wrdata import write

FREQ = np.logspace(1, 8, 141)
DENSITY = 20e-9
F0 = 450e3
BAND = (1e3, 1e6)

# Gain points sit between the noise points, so |H| is interpolated everywhere.
GAIN_FREQ = np.logspace(2.0125, 7.0125, 201)


cli = command("benga.noise")


def butterworth(freq, gain=1.0):
    s = 1j * freq / F0
    return gain / (s**2 + np.sqrt(2) * s + 1)


def white_input_rms():
    return DENSITY * np.sqrt(BAND[1] - BAND[0])


def white_output_rms(gain=1.0):
    power, _ = quad(lambda f: abs(butterworth(f, gain)) ** 2, *BAND, limit=200)
    return DENSITY * np.sqrt(power)


def write_files(tmp_path, gain=1.0, gain_freq=GAIN_FREQ):
    noise = tmp_path / "noise.txt"
    ac = tmp_path / "ac.txt"
    write(noise, [("frequency", FREQ),
                  ("onoise_spectrum", DENSITY * np.abs(butterworth(FREQ, gain)))])
    write(ac, [("frequency", gain_freq), ("hh", butterworth(gain_freq, gain))])
    return noise, ac


@pytest.fixture
def files(tmp_path):
    return write_files(tmp_path)


def args(files, low="1e3", high="1e6"):
    noise, ac = files
    return [str(noise), "--gain-file", str(ac), "--gain", "hh", "--from", low, "--to", high]


# OUTPUT INTEGRAL

def test_white_noise():
    rms = integrated_rms(FREQ, np.full_like(FREQ, DENSITY), *BAND)
    assert rms == pytest.approx(white_input_rms(), rel=1e-6)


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
        integrated_rms(FREQ, np.full(len(FREQ), DENSITY, dtype=complex), *BAND)


# INPUT-REFERRED

def test_white_input_through_butterworth():
    output = DENSITY * np.abs(butterworth(FREQ))
    rms = input_referred_rms(FREQ, output, GAIN_FREQ, butterworth(GAIN_FREQ), *BAND)
    assert rms == pytest.approx(white_input_rms(), rel=1e-3)

    # output noise over the passband gain falls short by about 1.43
    old = integrated_rms(FREQ, output, *BAND) / abs(butterworth(GAIN_FREQ[0]))
    assert rms / old > 1.3


def test_passband_gain_cancels():
    output = 2 * DENSITY * np.abs(butterworth(FREQ))
    rms = input_referred_rms(FREQ, output, GAIN_FREQ, butterworth(GAIN_FREQ, -2.0), *BAND)
    assert rms == pytest.approx(white_input_rms(), rel=1e-3)


def test_same_grid_is_exact():
    freq = np.logspace(3, 6, 61)
    output = DENSITY * np.abs(butterworth(freq))
    rms = input_referred_rms(freq, output, freq, butterworth(freq), *BAND)
    assert rms == pytest.approx(white_input_rms(), rel=1e-9)


@pytest.mark.parametrize("gain_freq", [np.logspace(3.1, 7, 80), np.logspace(2, 5.9, 80)])
def test_gain_short_of_band(gain_freq):
    output = DENSITY * np.abs(butterworth(FREQ))
    with pytest.raises(MeasureError, match="does not cover"):
        input_referred_rms(FREQ, output, gain_freq, butterworth(gain_freq), *BAND)


def test_gain_zero_in_band():
    h = butterworth(GAIN_FREQ)
    h[np.searchsorted(GAIN_FREQ, 3e5)] = 0
    with pytest.raises(MeasureError, match="zero"):
        input_referred_rms(FREQ, DENSITY * np.abs(butterworth(FREQ)), GAIN_FREQ, h, *BAND)

    # a zero outside the band is never used
    h = butterworth(GAIN_FREQ)
    h[-1] = 0
    rms = input_referred_rms(FREQ, DENSITY * np.abs(butterworth(FREQ)), GAIN_FREQ, h, *BAND)
    assert rms == pytest.approx(white_input_rms(), rel=1e-3)


# CLI

def test_cli(files):
    result = cli(*args(files))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["onoise_uvrms", "inoise_uvrms"]
    assert values["onoise_uvrms"] == pytest.approx(1e6 * white_output_rms(), rel=2e-3)
    assert values["inoise_uvrms"] == pytest.approx(1e6 * white_input_rms(), rel=1e-3)


def test_cli_gain_of_two(tmp_path):
    result = cli(*args(write_files(tmp_path, gain=2.0)))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["onoise_uvrms"] == pytest.approx(1e6 * white_output_rms(2.0), rel=2e-3)
    assert values["inoise_uvrms"] == pytest.approx(1e6 * white_input_rms(), rel=1e-3)


def test_cli_band_not_covered(files, capsys):
    assert main(args(files, high="2e8")) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "noise band" in captured.err


def test_cli_gain_short_of_band(tmp_path, capsys):
    files = write_files(tmp_path, gain_freq=np.logspace(2, 5.5, 71))
    assert main(args(files)) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "does not cover" in captured.err


def test_cli_missing_file(files, tmp_path):
    noise, ac = files
    result = cli(*args((noise, tmp_path / "absent.txt")))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "absent.txt" in result.stderr


@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("row", [" 1.0e+08  abc\n", " 1.0e+08\n", " 1.0e+08  1e-9  1e-9  1e-9\n"])
def test_cli_garbled(files, capsys, which, row):
    with open(files[which], "a") as handle:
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
