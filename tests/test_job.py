import numpy as np
import pytest

from clitools import command, figures
from benga import MeasureError
from benga.job import analysis_window, common_period, main, tag_figures
from benga.wrdata import write

BAND = 10e3
STOPS = {"hi": 1.8e6, "lo": 450e3}
START = 20e-6
END = 145e-6
AMPLITUDE = 0.1


cli = command("benga.job")


def time_axis(seed=11):
    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(3e-9, 9e-9, size=int(END / 6e-9) + 500))
    return np.concatenate(([0.0], time[time < END], [END]))


def tones(time, stop, band_gain=1.0, stop_gain=1.0):
    band_phase = 2 * np.pi * BAND * time
    stop_phase = 2 * np.pi * stop * time
    vin = AMPLITUDE * (np.sin(band_phase) + np.sin(stop_phase + 0.3))
    vout = AMPLITUDE * (band_gain * np.sin(band_phase - 0.2)
                        + stop_gain * np.sin(stop_phase - 2.5))

    # the start-up before START is junk and must stay out of the window
    vout[time < START] = 0.5
    return vin, vout


def db(gain):
    return 20 * np.log10(gain)


# FUNCTIONS

def test_common_period():
    assert common_period(10e3, 1.8e6) == pytest.approx(100e-6, rel=1e-12)
    assert common_period(10e3, 112.5e3) == pytest.approx(400e-6, rel=1e-12)
    assert common_period(450e3, 1.8e6) == pytest.approx(1 / 450e3, rel=1e-12)


def test_window():
    time = time_axis()
    assert analysis_window(time, START, BAND, 1.8e6) == pytest.approx((45e-6, END), rel=1e-9)
    with pytest.raises(MeasureError, match="no whole common period"):
        analysis_window(time, 50e-6, BAND, 1.8e6)
    with pytest.raises(MeasureError, match="no whole common period"):
        analysis_window(time, START, BAND, 112.5e3)


@pytest.mark.parametrize("stop", [1.8e6, 450e3])
def test_known_gains(stop):
    time = time_axis()
    vin, vout = tones(time, stop, band_gain=0.9, stop_gain=0.02)
    gain, stop_gain = tag_figures(time, vin, vout, START, BAND, stop)
    assert gain == pytest.approx(db(0.9), abs=0.01)
    assert stop_gain == pytest.approx(db(0.02), abs=0.05)


def test_no_drive():
    time = time_axis()
    _, vout = tones(time, 1.8e6)
    with pytest.raises(MeasureError, match="no tone"):
        tag_figures(time, np.zeros_like(time), vout, START, BAND, 1.8e6)


# CLI

def write_job(path, gains):
    time = time_axis()
    columns = [("time", time)]
    for tag, (band_gain, stop_gain) in gains.items():
        vin, vout = tones(time, STOPS[tag], band_gain, stop_gain)
        columns += [(f"in_{tag}", vin), (f"out_{tag}", vout)]
    write(path, columns)
    return path


def job_args(path):
    return [str(path), "--start", str(START), "--band", "10e3",
            "--stop", "hi=1.8e6", "--stop", "lo=450e3"]


def test_cli(tmp_path):
    path = write_job(tmp_path / "tran.txt", {"hi": (0.95, 0.001), "lo": (1.0, 0.1)})
    result = cli(*job_args(path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["gain_hi_db", "stop_hi_db", "rejection_hi_db",
                            "gain_lo_db", "stop_lo_db", "rejection_lo_db",
                            "rejection_db", "gain_db"]
    assert values["gain_hi_db"] == pytest.approx(db(0.95), abs=0.01)
    assert values["stop_hi_db"] == pytest.approx(-60, abs=0.1)
    assert values["rejection_hi_db"] == pytest.approx(db(0.95) + 60, abs=0.1)
    assert values["gain_lo_db"] == pytest.approx(0, abs=0.01)
    assert values["stop_lo_db"] == pytest.approx(-20, abs=0.05)
    assert values["rejection_db"] == values["rejection_lo_db"]
    assert values["gain_db"] == values["gain_hi_db"]


def test_cli_worst_tags_swapped(tmp_path, capsys):
    path = write_job(tmp_path / "tran.txt", {"hi": (1.0, 0.1), "lo": (0.95, 0.001)})
    assert main(job_args(path)) == 0
    values = figures(capsys.readouterr().out)
    assert values["rejection_db"] == values["rejection_hi_db"]
    assert values["rejection_db"] == pytest.approx(20, abs=0.05)
    assert values["gain_db"] == values["gain_lo_db"]
    assert values["gain_db"] == pytest.approx(db(0.95), abs=0.01)


def test_cli_start_too_late(tmp_path, capsys):
    path = write_job(tmp_path / "tran.txt", {"hi": (1.0, 0.1), "lo": (1.0, 0.1)})
    args = job_args(path)
    args[2] = "100e-6"
    assert main(args) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no whole common period" in captured.err


def test_cli_repeated_tag(tmp_path, capsys):
    path = write_job(tmp_path / "tran.txt", {"hi": (1.0, 0.1), "lo": (1.0, 0.1)})
    assert main(job_args(path) + ["--stop", "hi=900e3"]) != 0
    assert capsys.readouterr().out == ""


def test_cli_missing_file(tmp_path):
    result = cli(*job_args(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "absent.txt" in result.stderr


@pytest.mark.parametrize("row", [" 3e-4 0 0 0 -\n", " 3e-4 0 0 0\n", " 3e-4 0 0 0 0 0\n"])
def test_cli_garbled(tmp_path, capsys, row):
    path = write_job(tmp_path / "tran.txt", {"hi": (1.0, 0.1), "lo": (1.0, 0.1)})
    with open(path, "a") as handle:
        handle.write(row)
    assert main(job_args(path)) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error" in captured.err


def test_cli_missing_column(tmp_path, capsys):
    path = write_job(tmp_path / "tran.txt", {"hi": (1.0, 0.1)})
    assert main(job_args(path)) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "'in_lo'" in captured.err
