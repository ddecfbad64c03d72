import numpy as np
import pytest

from clitools import command, figures
from benga import MeasureError
from benga.settle import main, settle_time
from benga.wrdata import write

TOL = 0.005
WINDOWS = [(10e-6, 60e-6), (60e-6, 110e-6)]

# (step in V, time constant in s) per window
STEPS_A = [(0.5, 1e-6), (-0.3, 2e-6)]
STEPS_B = [(0.4, 1.5e-6), (-0.4, 0.5e-6)]


cli = command("benga.settle")


def time_axis(end=110e-6, seed=5):
    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(5e-9, 50e-9, size=int(end / 27e-9) + 500))
    return np.concatenate(([0.0], time[time < end], [end]))


def steps(time, plan, level=0.6):
    signal = np.full_like(time, level)
    for (start, _), (step, tau) in zip(WINDOWS, plan):
        after = time >= start
        signal[after] += step * (1 - np.exp(-(time[after] - start) / tau))
    return signal


def expected(plan):
    return [tau * np.log(abs(step) / TOL) for step, tau in plan]


@pytest.fixture
def tran_file(tmp_path):
    path = tmp_path / "tran.txt"
    time = time_axis()
    write(path, [("time", time), ("v(a)", steps(time, STEPS_A)), ("v(b)", steps(time, STEPS_B))])
    return path


# FUNCTIONS

@pytest.mark.parametrize("window, plan", [(0, STEPS_A), (1, STEPS_A), (0, STEPS_B), (1, STEPS_B)])
def test_exponential(window, plan):
    time = time_axis()
    start, end = WINDOWS[window]
    measured = settle_time(time, steps(time, plan), start, end, TOL)
    assert measured == pytest.approx(expected(plan)[window], rel=2e-3)


def test_ringing():
    time = time_axis()
    ring = 0.6 + 0.2 * np.exp(-(time - 10e-6) / 3e-6) * np.cos(2 * np.pi * 1e6 * (time - 10e-6))
    ring[time < 10e-6] = 0.8

    dense = np.linspace(10e-6, 60e-6, 500001)
    error = 0.2 * np.exp(-(dense - 10e-6) / 3e-6) * np.cos(2 * np.pi * 1e6 * (dense - 10e-6))
    last = dense[np.flatnonzero(np.abs(error) > TOL)[-1]] - 10e-6
    assert settle_time(time, ring, 10e-6, 60e-6, TOL) == pytest.approx(last, abs=5e-9)


def test_always_settled():
    time = time_axis()
    assert settle_time(time, np.full_like(time, 0.6) + 1e-3 * np.sin(time * 1e6), 10e-6, 60e-6,
                       TOL) == 0.0


def test_window_outside_record():
    time = time_axis()
    with pytest.raises(MeasureError, match="not inside"):
        settle_time(time, steps(time, STEPS_A), 60e-6, 120e-6, TOL)
    with pytest.raises(MeasureError, match="empty"):
        settle_time(time, steps(time, STEPS_A), 60e-6, 50e-6, TOL)


# CLI

def window_args():
    return [item for start, end in WINDOWS for item in ("--window", start, end)]


def test_cli(tran_file):
    result = cli(tran_file, *window_args(), "--tol", TOL)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["settle_v_a_us", "settle_v_b_us", "settle_us"]
    assert values["settle_v_a_us"] == pytest.approx(1e6 * max(expected(STEPS_A)), rel=2e-3)
    assert values["settle_v_b_us"] == pytest.approx(1e6 * max(expected(STEPS_B)), rel=2e-3)
    assert values["settle_us"] == values["settle_v_a_us"]


@pytest.mark.parametrize("swap", [False, True])
def test_cli_worst_column(tmp_path, capsys, swap):
    path = tmp_path / "tran.txt"
    time = time_axis()
    plans = [STEPS_B, STEPS_A] if swap else [STEPS_A, STEPS_B]
    write(path, [("time", time), ("a", steps(time, plans[0])), ("b", steps(time, plans[1]))])
    assert main([str(path), *map(str, window_args()), "--tol", str(TOL)]) == 0
    values = figures(capsys.readouterr().out)
    worst = "settle_b_us" if swap else "settle_a_us"
    assert values["settle_us"] == values[worst]
    assert values["settle_us"] == pytest.approx(1e6 * max(expected(STEPS_A)), rel=2e-3)


def test_cli_worst_window_order(tran_file, capsys):
    reversed_windows = [str(item) for start, end in WINDOWS[::-1] for item in ("--window", start, end)]
    assert main([str(tran_file), *reversed_windows, "--tol", str(TOL)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["settle_v_a_us"] == pytest.approx(1e6 * expected(STEPS_A)[1], rel=2e-3)
    assert values["settle_v_b_us"] == pytest.approx(1e6 * expected(STEPS_B)[0], rel=2e-3)


def test_cli_columns(tran_file, capsys):
    assert main([str(tran_file), "--window", "10e-6", "60e-6", "--tol", str(TOL),
                 "--columns", "v(b)"]) == 0
    values = figures(capsys.readouterr().out)
    assert list(values) == ["settle_v_b_us", "settle_us"]
    assert values["settle_us"] == pytest.approx(1e6 * expected(STEPS_B)[0], rel=2e-3)


def test_cli_window_outside(tran_file, capsys):
    assert main([str(tran_file), "--window", "60e-6", "200e-6", "--tol", str(TOL)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not inside" in captured.err


def test_cli_missing_file(tmp_path):
    result = cli(tmp_path / "absent.txt", "--window", 10e-6, 60e-6, "--tol", TOL)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "absent.txt" in result.stderr


@pytest.mark.parametrize("row", [" 1.2e-04 0.6 O.6\n", " 1.2e-04 0.6\n", " 1.2e-04 0.6 0.6 0.6\n"])
def test_cli_garbled(tran_file, capsys, row):
    with open(tran_file, "a") as handle:
        handle.write(row)
    assert main([str(tran_file), "--window", "10e-6", "60e-6", "--tol", str(TOL)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error" in captured.err


def test_cli_missing_column(tran_file, capsys):
    assert main([str(tran_file), "--window", "10e-6", "60e-6", "--tol", str(TOL),
                 "--columns", "v(a)", "v(c)"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "'v(c)'" in captured.err
