import numpy as np
import pytest

from clitools import command, failure_message, figures
from benga import MeasureError
from benga.transfer import compression_pct, main, ordered, worst_end
from benga.wrdata import write

PEAK = 0.2
SWEEP = np.linspace(-PEAK, PEAK, 401)
SWING = 0.9
KNEE = 0.5


cli = command("benga.transfer")


def tanh_curve(vin, swing=SWING, knee=KNEE):
    return swing * np.tanh(vin / knee)


def tanh_compression(peak=PEAK, knee=KNEE):
    ratio = peak / knee
    return 100 * (1 - np.tanh(ratio) / ratio)


def common_mode(vin, idle=2e-3, tilt=0.05):
    return idle + tilt * vin + 0.1 * vin**2


@pytest.fixture
def dc_file(tmp_path):
    path = tmp_path / "dc.txt"
    write(path, [("v-sweep", SWEEP), ("vout", tanh_curve(SWEEP)),
                 ("cm_error", common_mode(SWEEP))])
    return path


def args(path, peak=PEAK):
    return [str(path), "--input", "v-sweep", "--output", "vout",
            "--common-mode", "cm_error", "--peak", str(peak)]


# COMPRESSION

def test_tanh():
    compression, slope = compression_pct(SWEEP, tanh_curve(SWEEP), PEAK)
    assert tanh_compression() == pytest.approx(5.01, abs=0.01)
    assert compression == pytest.approx(tanh_compression(), abs=1e-4)
    assert slope == pytest.approx(SWING / KNEE, rel=1e-6)


def test_chord_between_points():
    # a sweep wider than the peak, whose points miss +-peak
    vin = np.linspace(-0.2537, 0.2611, 503)
    compression, slope = compression_pct(vin, tanh_curve(vin, knee=0.3), PEAK)
    assert compression == pytest.approx(tanh_compression(knee=0.3), rel=1e-4)
    assert slope == pytest.approx(SWING / 0.3, rel=1e-6)


def test_linear_has_no_compression():
    compression, slope = compression_pct(SWEEP, 0.01 - 1.3 * SWEEP, PEAK)
    assert compression == pytest.approx(0.0, abs=1e-9)
    assert slope == pytest.approx(-1.3, rel=1e-9)


def test_inverted_and_falling_sweep():
    vin = SWEEP[::-1]
    rising, (vout,) = ordered(vin, -tanh_curve(vin))
    compression, slope = compression_pct(rising, vout, PEAK)
    assert compression == pytest.approx(tanh_compression(), abs=1e-4)
    assert slope == pytest.approx(-SWING / KNEE, rel=1e-6)


@pytest.mark.parametrize("vin", [np.linspace(-0.2, 0.19, 391), np.linspace(-0.19, 0.2, 391),
                                 np.linspace(0.0, 0.2, 201)])
def test_sweep_short_of_peak(vin):
    with pytest.raises(MeasureError, match="does not reach"):
        compression_pct(vin, tanh_curve(vin), PEAK)
    with pytest.raises(MeasureError, match="does not reach"):
        worst_end(vin, common_mode(vin), PEAK)


def test_too_few_points_near_zero():
    vin = np.linspace(-PEAK, PEAK, 5)
    with pytest.raises(MeasureError, match="too few points"):
        compression_pct(vin, tanh_curve(vin), PEAK)


def test_flat_output():
    with pytest.raises(MeasureError, match="zero"):
        compression_pct(SWEEP, np.zeros_like(SWEEP), PEAK)


# COMMON MODE

@pytest.mark.parametrize("idle, tilt, expected", [
    (2e-3, 0.05, 16e-3),    # worse at +peak, positive
    (2e-3, -0.05, 16e-3),   # worse at -peak, positive
    (-30e-3, 0.05, -36e-3),  # worse at -peak, negative
    (-30e-3, -0.05, -36e-3),  # worse at +peak, negative
])
def test_worst_end(idle, tilt, expected):
    values = common_mode(SWEEP, idle, tilt)
    assert worst_end(SWEEP, values, PEAK) == pytest.approx(expected, abs=1e-12)


# CLI

def test_cli(dc_file):
    result = cli(*args(dc_file))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["gain_compression_pct", "dc_gain_db", "cm_shift_mv", "cm_idle_mv"]
    assert values["gain_compression_pct"] == pytest.approx(tanh_compression(), abs=1e-4)
    assert values["dc_gain_db"] == pytest.approx(20 * np.log10(SWING / KNEE), abs=1e-5)
    assert values["cm_shift_mv"] == pytest.approx(16.0, abs=1e-5)
    assert values["cm_idle_mv"] == pytest.approx(2.0, abs=1e-5)


def test_cli_short_sweep(tmp_path, capsys):
    path = tmp_path / "dc.txt"
    vin = np.linspace(-0.15, 0.15, 301)
    write(path, [("v-sweep", vin), ("vout", tanh_curve(vin)), ("cm_error", common_mode(vin))])
    assert "does not reach" in failure_message(capsys, main(args(path)))


def test_cli_not_monotonic(tmp_path, capsys):
    path = tmp_path / "dc.txt"
    vin = np.concatenate((SWEEP, SWEEP[::-1]))
    write(path, [("v-sweep", vin), ("vout", tanh_curve(vin)), ("cm_error", common_mode(vin))])
    assert "monotonic" in failure_message(capsys, main(args(path)))


@pytest.mark.parametrize("row", [" 2.1e-01  abc  1e-3\n", " 2.1e-01\n", " 2.1e-01  1e-3  1e-3  1e-3\n"])
def test_cli_garbled(dc_file, capsys, row):
    with open(dc_file, "a") as handle:
        handle.write(row)
    assert "error" in failure_message(capsys, main(args(dc_file)))


def test_cli_missing_file_and_column(dc_file, tmp_path, capsys):
    result = cli(*args(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "absent.txt" in result.stderr

    status = main([str(dc_file), "--input", "v-sweep", "--output", "vout",
                   "--common-mode", "cm_out", "--peak", "0.2"])
    assert "'cm_out'" in failure_message(capsys, status)
