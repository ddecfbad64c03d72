import numpy as np
import pytest

from clitools import command, figures
from benga import MeasureError
from benga.gm import flat_region, main
from benga.wrdata import write

CURRENT = 10e-6
KNEE = 0.1
SWEEP = np.linspace(-0.2, 0.2, 801)


cli = command("benga.gm")


def tanh_flat(tolerance):
    # gm / gm0 = sech^2(v / KNEE)
    return 2 * KNEE * np.arccosh(1 / np.sqrt(1 - tolerance))


def cubic_edges(linear, cubic, tolerance):
    # gm / gm0 - 1 = 2 b v + 3 c v^2, nearest roots of +-tolerance
    right = (-2 * linear + np.sqrt(4 * linear**2 + 12 * cubic * tolerance)) / (6 * cubic)
    left = (-2 * linear + np.sqrt(4 * linear**2 - 12 * cubic * tolerance)) / (6 * cubic)
    return right, -left


@pytest.fixture
def dc_file(tmp_path):
    path = tmp_path / "dc.txt"
    write(path, [("v-sweep", SWEEP), ("vid", SWEEP), ("iout", -CURRENT * np.tanh(SWEEP / KNEE))])
    return path


# FUNCTIONS

@pytest.mark.parametrize("tolerance", [0.01, 0.02])
def test_tanh(tolerance):
    flat, gm0 = flat_region(SWEEP, CURRENT * np.tanh(SWEEP / KNEE), tolerance)
    assert flat == pytest.approx(tanh_flat(tolerance), rel=2e-3)
    assert gm0 == pytest.approx(CURRENT / KNEE, rel=1e-4)


def test_sign_and_direction():
    flat, gm0 = flat_region(SWEEP[::-1], -CURRENT * np.tanh(SWEEP[::-1] / KNEE))
    assert flat == pytest.approx(tanh_flat(0.01), rel=2e-3)
    assert gm0 == pytest.approx(-CURRENT / KNEE, rel=1e-4)


@pytest.mark.parametrize("mirror", [1, -1])
def test_nearer_edge_wins(mirror):
    linear, cubic = 1.0, 5.0
    right, left = cubic_edges(linear, cubic, 0.01)
    assert right < left
    v = mirror * SWEEP
    flat, gm0 = flat_region(v, 100e-6 * (v + mirror * linear * v**2 + cubic * v**3))
    assert flat == pytest.approx(2 * right, rel=1e-3)
    assert abs(gm0) == pytest.approx(100e-6, rel=1e-5)


def test_quadratic():
    flat, _ = flat_region(SWEEP, 50e-6 * (SWEEP + 2.0 * SWEEP**2), 0.01)
    assert flat == pytest.approx(2 * 0.01 / 4.0, rel=1e-3)


def test_one_sided_curvature():
    # the left side never leaves the band, but the sweep reaches past the right edge
    current = 100e-6 * (SWEEP + np.where(SWEEP > 0, 5.0 * SWEEP**3, 0.0))
    flat, _ = flat_region(SWEEP, current, 0.01)
    assert flat == pytest.approx(2 * np.sqrt(0.01 / 15.0), rel=1e-3)


def test_sweep_too_short():
    short = np.linspace(-0.005, 0.005, 101)
    with pytest.raises(MeasureError, match="whole sweep"):
        flat_region(short, CURRENT * np.tanh(short / KNEE))

    lopsided = np.linspace(-0.2, 0.004, 400)
    with pytest.raises(MeasureError, match="right side"):
        flat_region(lopsided, CURRENT * np.tanh(lopsided / KNEE))


def test_bad_sweeps():
    with pytest.raises(MeasureError, match="span 0"):
        flat_region(SWEEP + 0.3, SWEEP)
    with pytest.raises(MeasureError, match="monotonic"):
        flat_region(np.abs(SWEEP) - 0.1, SWEEP)
    with pytest.raises(MeasureError, match="zero"):
        flat_region(SWEEP, np.where(np.abs(SWEEP) < 0.05, 0.0, SWEEP))


# CLI

def test_cli(dc_file):
    result = cli(dc_file, "--input", "vid", "--output", "iout")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["flat_mvpp", "gm_us"]
    assert values["flat_mvpp"] == pytest.approx(1e3 * tanh_flat(0.01), rel=2e-3)
    assert values["gm_us"] == pytest.approx(100, rel=1e-4)


def test_cli_scale_as_input(dc_file, capsys):
    assert main([str(dc_file), "--input", "v-sweep", "--output", "iout",
                 "--tolerance", "0.02"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["flat_mvpp"] == pytest.approx(1e3 * tanh_flat(0.02), rel=2e-3)


def test_cli_missing_file(tmp_path):
    result = cli(tmp_path / "absent.txt", "--input", "vid", "--output", "iout")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "absent.txt" in result.stderr


@pytest.mark.parametrize("row", [" 0.3 0.3 1e-5.0\n", " 0.3 0.3\n", " 0.3 0.3 1e-5 1e-5\n"])
def test_cli_garbled(dc_file, capsys, row):
    with open(dc_file, "a") as handle:
        handle.write(row)
    assert main([str(dc_file), "--input", "vid", "--output", "iout"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error" in captured.err


def test_cli_missing_column(dc_file, capsys):
    assert main([str(dc_file), "--input", "vid", "--output", "i(vout)"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "'i(vout)'" in captured.err
