import numpy as np
import pytest

from clitools import command, failure_message, figures
from benga.peak import label, main
from benga.wrdata import write

PEAK = 0.2
SWEEP = np.linspace(-PEAK, PEAK, 41)
CURRENT = np.full(SWEEP.shape, 2e-6)


cli = command("benga.peak")


def args(path, peak=PEAK):
    return [str(path), "--input", "v-sweep", "--common-mode", "cm", "--peak", str(peak)]


def common_mode(vin):
    # 3 mV at idle, -7 mV at -peak and +5 mV at +peak
    return 3e-3 + 0.03 * vin - 0.1 * vin**2


def write_file(path, margins, vin=SWEEP, common=None, currents=None):
    columns = [("v-sweep", vin), ("cm", common_mode(vin) if common is None else common)]
    for name, margin in margins.items():
        columns.append((f"margin_{name}", margin))
        columns.append((f"current_{name}", (currents or {}).get(name, np.full(vin.shape, 2e-6))))
    write(path, columns)
    return path


def tilted(idle, slope):
    # a margin linear in the input, so it is exactly idle - slope * peak at one end
    return idle + slope * SWEEP


@pytest.fixture
def peak_file(tmp_path):
    return write_file(tmp_path / "peak.txt", {
        "ms1_xota1": tilted(0.12, 0.3),
        "mk1_xota3": tilted(0.08, -0.55),
        "mf2_xota4": tilted(0.03, 0.0),
    })


# FIGURES

def test_figures(peak_file, capsys):
    assert main(args(peak_file)) == 0
    captured = capsys.readouterr()
    values = figures(captured.out)
    assert values["margin_mv"] == pytest.approx((0.08 - 0.55 * PEAK) * 1e3, abs=1e-6)
    assert values["margin_mv"] == pytest.approx(-30.0, abs=1e-6)
    assert values["margin_idle_mv"] == pytest.approx(30.0, abs=1e-6)
    assert values["cm_full_mv"] == pytest.approx(-7.0, abs=1e-6)
    assert values["cm_idle_mv"] == pytest.approx(3.0, abs=1e-6)
    assert "at the peak in MK1 in XOTA3 at +200 mV" in captured.err
    assert "at idle in MF2 in XOTA4" in captured.err


def test_cli(peak_file):
    result = cli(*args(peak_file))
    assert result.returncode == 0, result.stderr
    assert list(figures(result.stdout)) == ["margin_mv", "margin_idle_mv", "cm_full_mv", "cm_idle_mv"]


@pytest.mark.parametrize("worst_first", [True, False])
def test_least_over_devices(tmp_path, capsys, worst_first):
    margins = [("m8a_xota2", tilted(0.05, 0.2)), ("m8b_xota2", tilted(0.05, -0.1))]
    path = write_file(tmp_path / "peak.txt", dict(margins if worst_first else margins[::-1]))
    assert main(args(path)) == 0
    captured = capsys.readouterr()
    assert figures(captured.out)["margin_mv"] == pytest.approx(10.0, abs=1e-6)
    assert "M8A in XOTA2 at -200 mV" in captured.err


@pytest.mark.parametrize("sign", [1, -1])
def test_least_over_signs(tmp_path, capsys, sign):
    path = write_file(tmp_path / "peak.txt", {"m14a_xota1": tilted(0.04, sign * 0.25)})
    assert main(args(path)) == 0
    captured = capsys.readouterr()
    assert figures(captured.out)["margin_mv"] == pytest.approx(-10.0, abs=1e-6)
    assert f"at {-sign * 200:+d} mV" in captured.err


@pytest.mark.parametrize("tilt", [0.03, -0.03])
def test_common_mode_keeps_sign(tmp_path, capsys, tilt):
    common = 1e-3 + tilt * SWEEP
    path = write_file(tmp_path / "peak.txt", {"ms1_xota1": tilted(0.1, 0.0)}, common=common)
    assert main(args(path)) == 0
    values = figures(capsys.readouterr().out)
    assert values["cm_full_mv"] == pytest.approx(1.0 + abs(tilt) * PEAK * 1e3, abs=1e-6)
    assert values["cm_idle_mv"] == pytest.approx(1.0, abs=1e-6)

    path = write_file(tmp_path / "peak.txt", {"ms1_xota1": tilted(0.1, 0.0)}, common=-common)
    assert main(args(path)) == 0
    assert figures(capsys.readouterr().out)["cm_full_mv"] == pytest.approx(-(1.0 + abs(tilt) * PEAK * 1e3), abs=1e-6)


def test_falling_sweep(tmp_path, capsys):
    vin = SWEEP[::-1]
    path = write_file(tmp_path / "peak.txt", {"mk2_xota1": 0.05 + 0.2 * vin}, vin=vin,
                      common=common_mode(vin))
    assert main(args(path)) == 0
    values = figures(capsys.readouterr().out)
    assert values["margin_mv"] == pytest.approx(10.0, abs=1e-6)
    assert values["cm_full_mv"] == pytest.approx(-7.0, abs=1e-6)


def test_label():
    assert label("margin_m14b_xota2") == "M14B in XOTA2"
    assert label("margin_probe") == "PROBE"


# BAD INPUT

def test_missing_net(tmp_path, capsys):
    # a replica held at a missing net leaks only nanoamperes
    leak = np.full(SWEEP.shape, 2e-6)
    leak[-1] = 16e-9
    path = write_file(tmp_path / "peak.txt", {"ms1_xota1": tilted(0.1, 0.0), "m14a_xota1": tilted(0.1, 0.0)},
                      currents={"m14a_xota1": leak})
    message = failure_message(capsys, main(args(path)))
    assert "M14A in XOTA1" in message
    assert "+200 mV" in message


def test_unpaired_columns(tmp_path, capsys):
    path = tmp_path / "peak.txt"
    write(path, [("v-sweep", SWEEP), ("cm", common_mode(SWEEP)),
                 ("margin_ms1_xota1", tilted(0.1, 0.0)), ("current_ms2_xota1", CURRENT)])
    message = failure_message(capsys, main(args(path)))
    assert "current_ms1_xota1" in message and "current_ms2_xota1" in message


def test_no_margins(tmp_path, capsys):
    path = tmp_path / "peak.txt"
    write(path, [("v-sweep", SWEEP), ("cm", common_mode(SWEEP))])
    assert "no margin_" in failure_message(capsys, main(args(path)))


def test_unknown_column(tmp_path, capsys):
    path = tmp_path / "peak.txt"
    write(path, [("v-sweep", SWEEP), ("cm", common_mode(SWEEP)), ("margin_ms1_xota1", tilted(0.1, 0.0)),
                 ("current_ms1_xota1", CURRENT), ("vout", SWEEP)])
    assert "vout" in failure_message(capsys, main(args(path)))


def test_missing_common_mode(tmp_path, capsys):
    path = tmp_path / "peak.txt"
    write(path, [("v-sweep", SWEEP), ("margin_ms1_xota1", tilted(0.1, 0.0)), ("current_ms1_xota1", CURRENT)])
    assert "'cm'" in failure_message(capsys, main(args(path)))


def test_sweep_short_of_peak(tmp_path, capsys):
    vin = np.linspace(-0.2, 0.19, 40)
    path = write_file(tmp_path / "peak.txt", {"ms1_xota1": 0.1 + 0 * vin}, vin=vin)
    assert "does not reach" in failure_message(capsys, main(args(path)))


def test_missing_file(tmp_path):
    result = cli(*args(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "absent.txt" in result.stderr


@pytest.mark.parametrize("row", [" 0.25 1 0.1 2e-6\n", " 0.25 1 0.1x 2e-6 0.1 2e-6 0.1 2e-6\n",
                                 " 0.25 1 0.1 nan 0.1 2e-6 0.1 2e-6\n"])
def test_garbled(peak_file, capsys, row):
    with open(peak_file, "a") as handle:
        handle.write(row)
    assert "error" in failure_message(capsys, main(args(peak_file)))


# TWO SWEEPS FROM IDLE

def halves(tmp_path, swap=False):
    margins = {"ms1_xota1": tilted(0.12, 0.3), "mk1_xota3": tilted(0.08, -0.55)}
    rise = SWEEP >= 0
    fall = SWEEP <= 0
    files = []
    for name, keep in (("rise", rise), ("fall", fall)):
        order = slice(None) if name == "rise" else slice(None, None, -1)
        files.append(write_file(
            tmp_path / f"peak_{name}.txt",
            {key: value[keep][order] for key, value in margins.items()},
            vin=SWEEP[keep][order], common=common_mode(SWEEP[keep][order])))
    return files[::-1] if swap else files


@pytest.mark.parametrize("swap", [False, True])
def test_two_sweeps_from_idle(tmp_path, capsys, swap):
    files = halves(tmp_path, swap)
    assert main([*map(str, files), "--input", "v-sweep", "--common-mode", "cm", "--peak", str(PEAK)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["margin_mv"] == pytest.approx(-30.0, abs=1e-6)
    assert values["cm_full_mv"] == pytest.approx(-7.0, abs=1e-6)
    assert values["cm_idle_mv"] == pytest.approx(3.0, abs=1e-6)


def test_sweeps_with_different_columns_fail(tmp_path, capsys):
    rise, fall = halves(tmp_path)
    write_file(fall, {"ms1_xota1": tilted(0.12, 0.3)[SWEEP <= 0][::-1]},
               vin=SWEEP[SWEEP <= 0][::-1], common=common_mode(SWEEP[SWEEP <= 0][::-1]))
    status = main([str(rise), str(fall), "--input", "v-sweep", "--common-mode", "cm", "--peak", str(PEAK)])
    message = failure_message(capsys, status)
    assert "different columns" in message
