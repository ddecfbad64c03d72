import numpy as np
import pytest

from clitools import command, figures
from benga import MeasureError
from benga.thd import distortion, harmonics, main, mean_power
from benga.wrdata import write

FREQ = 10e3
FUNDAMENTAL = 0.3
H2 = 10 ** (-40 / 20)
H3 = 10 ** (-50 / 20)
IDLE_POWER = 5e-6
ACTIVE_POWER = 100e-6


cli = command("benga.thd")


def record(seed=3, end=3.37 / FREQ):
    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(10e-9, 50e-9, size=int(end / 30e-9) + 1000))
    time = np.concatenate(([0.0], time[time < end], [end]))

    # thin the negative half cycles, so only a time-weighted mean gets the power right
    phase = 2 * np.pi * FREQ * time
    keep = (np.sin(phase) > 0) | (rng.uniform(size=len(time)) < 0.15)
    keep[[0, -1]] = True
    time, phase = time[keep], phase[keep]

    # the first period ramps up, so it must stay out of the analysis window
    envelope = np.clip(FREQ * time, 0.2, 1.0)
    vout = envelope * FUNDAMENTAL * (np.sin(phase) + H2 * np.sin(2 * phase + 0.7)
                                     + H3 * np.cos(3 * phase - 0.4))
    power = np.where(time < 40e-6, IDLE_POWER, ACTIVE_POWER + 50e-6 * np.sin(phase))
    return time, vout, power


@pytest.fixture
def tran_file(tmp_path):
    path = tmp_path / "tran.txt"
    time, vout, power = record()
    write(path, [("time", time), ("vout", vout), ("psupply", power)])
    return path


def args(path, *extra):
    return [str(path), "--signal", "vout", "--power", "psupply",
            "--freq", "10e3", "--periods", "2", *extra]


# FUNCTIONS

def test_harmonics():
    time, vout, _ = record()
    amplitudes = harmonics(time, vout, FREQ, 2, 10)
    assert amplitudes[0] == pytest.approx(FUNDAMENTAL, rel=1e-4)
    result = distortion(amplitudes)
    assert result["h2_db"] == pytest.approx(-40, abs=0.02)
    assert result["h3_db"] == pytest.approx(-50, abs=0.05)
    assert result["thd_db"] == pytest.approx(20 * np.log10(np.hypot(H2, H3)), abs=0.02)


def test_window_too_long():
    time, vout, _ = record()
    with pytest.raises(MeasureError, match="need"):
        harmonics(time, vout, FREQ, 4, 10)


def test_no_fundamental():
    time, _, _ = record()
    with pytest.raises(MeasureError, match="fundamental"):
        harmonics(time, np.full_like(time, 0.6), FREQ, 2, 10)
    with pytest.raises(MeasureError, match="fundamental"):
        harmonics(time, np.zeros_like(time), FREQ, 2, 10)

    uniform = np.linspace(0, 3 / FREQ, 3001)
    with pytest.raises(MeasureError, match="fundamental"):
        harmonics(uniform, 0.1 * np.sin(4 * np.pi * FREQ * uniform), FREQ, 2, 10)


def test_time_weighted_power():
    time, _, power = record()
    end = time[-1]
    assert mean_power(time, power, end - 2 / FREQ, end) == pytest.approx(ACTIVE_POWER, rel=1e-4)
    assert np.mean(power[time > end - 2 / FREQ]) > 1.2 * ACTIVE_POWER
    assert mean_power(time, power, 5e-6, 35e-6) == pytest.approx(IDLE_POWER, rel=1e-9)


# CLI

def test_cli(tran_file):
    result = cli(*args(tran_file, "--idle-from", "5e-6", "--idle-to", "35e-6"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["thd_db", "h2_db", "h3_db", "fund_mv", "supply_uw", "idle_uw"]
    assert values["fund_mv"] == pytest.approx(300, rel=1e-4)
    assert values["h2_db"] == pytest.approx(-40, abs=0.02)
    assert values["h3_db"] == pytest.approx(-50, abs=0.05)
    assert values["thd_db"] == pytest.approx(-39.586, abs=0.02)
    assert values["supply_uw"] == pytest.approx(100, rel=1e-4)
    assert values["idle_uw"] == pytest.approx(5, rel=1e-6)


def test_cli_without_idle(tran_file, capsys):
    assert main(args(tran_file, "--harmonics", "3")) == 0
    assert "idle_uw" not in figures(capsys.readouterr().out)


def test_cli_negative_supply(tmp_path, capsys):
    path = tmp_path / "tran.txt"
    time, vout, power = record()
    write(path, [("time", time), ("vout", vout), ("psupply", -power)])
    assert main(args(path)) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "current sign" in captured.err


@pytest.mark.parametrize("extra", [
    ["--idle-from", "5e-6"],
    ["--idle-from=-5e-6", "--idle-to=35e-6"],
    ["--harmonics", "2"],
])
def test_cli_bad_options(tran_file, capsys, extra):
    assert main(args(tran_file, *extra)) != 0
    assert capsys.readouterr().out == ""


def test_cli_missing_file(tmp_path):
    result = cli(*args(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "absent.txt" in result.stderr


@pytest.mark.parametrize("row", [" 4.0e-04 0.1 NaN\n", " 4.0e-04 0.1\n", " 4.0e-04 0.1 1e-4 1\n"])
def test_cli_garbled(tran_file, capsys, row):
    with open(tran_file, "a") as handle:
        handle.write(row)
    assert main(args(tran_file)) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error" in captured.err


def test_cli_missing_column(tran_file, capsys):
    assert main([str(tran_file), "--signal", "vout", "--power", "pdd",
                 "--freq", "10e3", "--periods", "2"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "'pdd'" in captured.err
