import numpy as np
import pytest
from scipy.optimize import brentq

from clitools import command, figures
from benga import MeasureError
from benga.loop import crossings, main, margin
from benga.wrdata import write

FREQ = np.logspace(0, 9, 1801)


cli = command("benga.loop")


def integrator(freq, dc_gain, poles):
    # a lossy integrator at poles[0] with extra poles above it
    loop = np.full(np.shape(freq), dc_gain, dtype=complex)
    for pole in poles:
        loop = loop / (1 + 1j * freq / pole)
    return loop


def expected_margin(dc_gain, poles):
    def level(log_f):
        return np.log10(abs(integrator(10**log_f, dc_gain, poles)))
    ugf = 10 ** brentq(level, 0, 9)
    return ugf, 180 - sum(np.degrees(np.arctan(ugf / pole)) for pole in poles)


def resonant(freq):
    # a Q = 10 pole pair at 3 MHz lifts |T| above 1 again after the first crossing
    ratio = freq / 3e6
    return integrator(freq, 1e4, [100.0]) / (1 - ratio**2 + 1j * ratio / 10)


def resonant_phase(freq):
    ratio = freq / 3e6
    return -np.degrees(np.arctan(freq / 100.0) + np.arctan2(ratio / 10, 1 - ratio**2))


# FUNCTIONS

@pytest.mark.parametrize("poles", [[100.0, 5e6], [100.0, 2e6, 8e6], [1e3, 20e6, 40e6]])
def test_integrator(poles):
    ugf, pm = margin(FREQ, integrator(FREQ, 1e4, poles))
    expected_ugf, expected_pm = expected_margin(1e4, poles)
    assert ugf == pytest.approx(expected_ugf, rel=1e-3)
    assert pm == pytest.approx(expected_pm, abs=0.1)


def test_every_crossing_judged():
    found = crossings(FREQ, resonant(FREQ))
    assert len(found) == 3

    def level(log_f):
        return np.log10(abs(resonant(10**log_f)))
    brackets = [(5.5, 6.3), (6.3, 6.477), (6.477, 7.0)]
    for (ugf, pm), (low, high) in zip(found, brackets):
        exact = 10 ** brentq(level, low, high)
        assert ugf == pytest.approx(exact, rel=2e-3)
        assert pm == pytest.approx(180 + resonant_phase(exact), abs=1.0)

    ugf, pm = margin(FREQ, resonant(FREQ))
    assert pm == min(item[1] for item in found)
    assert pm < 0
    assert ugf == found[2][0]


def test_positive_feedback():
    loop = integrator(FREQ, 1e4, [100.0, 5e6])
    ugf, pm = margin(FREQ, -loop)
    assert pm == pytest.approx(expected_margin(1e4, [100.0, 5e6])[1] - 180.0, abs=0.1)
    assert pm < 0
    ugf, pm = margin(FREQ, loop * np.exp(1j * np.radians(170)))
    assert pm == pytest.approx(expected_margin(1e4, [100.0, 5e6])[1] - 190.0, abs=0.1)


def test_sign_slip():
    loop = integrator(FREQ, 1e4, [100.0, 5e6])
    with pytest.raises(MeasureError, match="neither positive nor negative"):
        margin(FREQ, loop * np.exp(-1j * np.radians(60)))
    with pytest.raises(MeasureError, match="neither positive nor negative"):
        margin(FREQ, loop * np.exp(1j * np.radians(120)))
    margin(FREQ, loop * np.exp(-1j * np.radians(30)))


def test_no_crossing():
    assert margin(FREQ, integrator(FREQ, 0.5, [100.0, 5e6])) == (None, 0.0)
    assert margin(FREQ, -integrator(FREQ, 0.5, [100.0, 5e6])) == (None, 0.0)
    assert margin(FREQ, 1j * integrator(FREQ, 0.5, [100.0, 5e6])) == (None, 0.0)
    with pytest.raises(MeasureError, match="never crosses"):
        margin(FREQ[:400], integrator(FREQ[:400], 1e4, [100.0, 5e6]))


@pytest.mark.parametrize("weak_first", [False, True])
def test_cli_loop_below_unity(tmp_path, capsys, weak_first):
    loops = [
        ("ta", integrator(FREQ, 1e4, [100.0, 5e6])),
        ("tb", integrator(FREQ, 0.5, [100.0, 5e6])),
    ]
    path = write_loops(tmp_path / "loops.txt", loops[::-1] if weak_first else loops)
    assert main([str(path)]) == 0
    captured = capsys.readouterr()
    values = figures(captured.out)
    assert values["pm_tb"] == 0.0
    assert values["pm_deg"] == 0.0
    assert "ugf_tb_mhz" not in values
    assert "tb stays below unity gain" in captured.err


# CLI

def write_loops(path, loops):
    write(path, [("frequency", FREQ)] + [(name, loop) for name, loop in loops])
    return path


@pytest.fixture
def loop_files(tmp_path):
    first = write_loops(tmp_path / "cmfb.txt", [
        ("v(tcm)", integrator(FREQ, 1e4, [100.0, 2e6])),
        ("tdm", integrator(FREQ, 1e3, [1e3, 20e6])),
    ])
    second = write_loops(tmp_path / "bias.txt", [("tbias", integrator(FREQ, 300.0, [1e4, 5e6]))])
    return first, second


def test_cli(loop_files):
    result = cli(*loop_files)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["pm_v_tcm", "ugf_v_tcm_mhz", "pm_tdm", "ugf_tdm_mhz",
                            "pm_tbias", "ugf_tbias_mhz", "pm_deg"]

    ugf, pm = expected_margin(1e4, [100.0, 2e6])
    assert values["pm_v_tcm"] == pytest.approx(pm, abs=0.1)
    assert values["ugf_v_tcm_mhz"] == pytest.approx(ugf / 1e6, rel=1e-3)
    assert values["pm_tdm"] == pytest.approx(expected_margin(1e3, [1e3, 20e6])[1], abs=0.1)
    assert values["pm_tbias"] == pytest.approx(expected_margin(300.0, [1e4, 5e6])[1], abs=0.1)
    assert values["pm_tbias"] < min(values["pm_v_tcm"], values["pm_tdm"])
    assert values["pm_deg"] == values["pm_tbias"]


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_within_file(tmp_path, capsys, worst_first):
    loops = [("ta", integrator(FREQ, 1e4, [100.0, 1e6])),
             ("tb", integrator(FREQ, 1e4, [100.0, 20e6]))]
    path = write_loops(tmp_path / "loops.txt", loops if worst_first else loops[::-1])
    assert main([str(path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["pm_ta"] < values["pm_tb"] - 20
    assert values["pm_deg"] == values["pm_ta"]


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_across_files(loop_files, tmp_path, capsys, worst_first):
    worst = write_loops(tmp_path / "worst.txt", [("tw", integrator(FREQ, 1e4, [100.0, 8e5]))])
    files = [worst, *loop_files] if worst_first else [*loop_files, worst]
    assert main([str(path) for path in files]) == 0
    values = figures(capsys.readouterr().out)
    assert values["pm_deg"] == values["pm_tw"]
    assert values["pm_tw"] == pytest.approx(expected_margin(1e4, [100.0, 8e5])[1], abs=0.1)


@pytest.mark.parametrize("negative_first", [False, True])
def test_cli_positive_feedback(tmp_path, capsys, negative_first):
    loops = [
        ("ta", integrator(FREQ, 1e4, [100.0, 5e6])),
        ("tb", -integrator(FREQ, 1e4, [100.0, 5e6])),
    ]
    path = write_loops(tmp_path / "loops.txt", loops[::-1] if negative_first else loops)
    assert main([str(path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["pm_tb"] == pytest.approx(values["pm_ta"] - 180.0, abs=0.1)
    assert values["pm_deg"] == values["pm_tb"]


def test_cli_sign_slip(tmp_path, capsys):
    path = write_loops(tmp_path / "loops.txt", [
        ("ta", integrator(FREQ, 1e4, [100.0, 5e6])),
        ("tb", 1j * integrator(FREQ, 1e4, [100.0, 5e6])),
    ])
    assert main([str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "tb" in captured.err


def test_cli_name_clash(tmp_path, capsys):
    loop = integrator(FREQ, 1e4, [100.0, 5e6])
    first = write_loops(tmp_path / "a.txt", [("v(t)", loop)])
    second = write_loops(tmp_path / "b.txt", [("v_t", loop)])
    assert main([str(first), str(second)]) != 0
    assert capsys.readouterr().out == ""


def test_cli_real_column(tmp_path, capsys):
    path = tmp_path / "loops.txt"
    loop = integrator(FREQ, 1e4, [100.0, 5e6])
    write(path, [("frequency", FREQ), ("ta", loop), ("mag", np.abs(loop))])
    assert main([str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "real" in captured.err


def test_cli_missing_file(loop_files, tmp_path):
    result = cli(loop_files[0], tmp_path / "absent.txt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "absent.txt" in result.stderr


@pytest.mark.parametrize("row", [" 2e9 1 0 1 0x\n", " 2e9 1 0 1\n", " 2e9 1 0 1 0 1\n"])
def test_cli_garbled(loop_files, capsys, row):
    with open(loop_files[0], "a") as handle:
        handle.write(row)
    assert main([str(path) for path in loop_files]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error" in captured.err


def test_cli_missing_column(tmp_path, capsys):
    path = tmp_path / "loops.txt"
    path.write_text(" frequency\n 1e3\n 1e4\n")
    assert main([str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no loop gain" in captured.err


# IDLE AND PEAK SETS

def set_files(tmp_path, peak_worse=True):
    # the weakest DC loop gain and the least phase margin sit in different loops
    strong = [("node_a", integrator(FREQ, 1e4, [100.0, 2e6])),
              ("node_b", integrator(FREQ, 300.0, [1e3, 20e6]))]
    weak = [("node_a", integrator(FREQ, 60.0, [1e4, 20e6])),
            ("node_b", integrator(FREQ, 2e3, [100.0, 2e5]))]
    idle = write_loops(tmp_path / "idle.txt", weak if not peak_worse else strong)
    peak = write_loops(tmp_path / "peak.txt", strong if not peak_worse else weak)
    return idle, peak


@pytest.mark.parametrize("peak_worse", [True, False])
@pytest.mark.parametrize("peak_first", [False, True])
def test_sets(tmp_path, capsys, peak_worse, peak_first):
    idle, peak = set_files(tmp_path, peak_worse)
    given = [["--set", "idle", str(idle)], ["--set", "peak", str(peak)]]
    assert main([word for words in (given[::-1] if peak_first else given) for word in words]) == 0
    captured = capsys.readouterr()
    values = figures(captured.out)

    strong_pm = expected_margin(1e4, [100.0, 2e6])[1]
    weak_pm = expected_margin(2e3, [100.0, 2e5])[1]
    assert weak_pm < strong_pm - 10
    worse, better = ("peak", "idle") if peak_worse else ("idle", "peak")
    assert values[f"pm_{worse}_deg"] == pytest.approx(weak_pm, abs=0.1)
    assert values[f"pm_{better}_deg"] == pytest.approx(strong_pm, abs=0.1)
    assert values[f"loop_gain_{worse}"] == pytest.approx(60.0, rel=1e-3)
    assert values[f"loop_gain_{better}"] == pytest.approx(300.0, rel=1e-3)
    assert values["pm_deg"] == values[f"pm_{worse}_deg"]
    assert values[f"pm_{worse}_node_b"] == values[f"pm_{worse}_deg"]
    assert values[f"pm_{better}_node_a"] == values[f"pm_{better}_deg"]
    assert f"{worse}: weakest loop node_a (DC loop gain 60" in captured.err
    assert f"{better}: weakest loop node_b (DC loop gain 300" in captured.err


def test_sets_with_plain_file(tmp_path, loop_files, capsys):
    idle, peak = set_files(tmp_path)
    worst = write_loops(tmp_path / "worst.txt", [("tw", integrator(FREQ, 1e4, [100.0, 8e5]))])
    assert main([str(worst), "--set", "idle", str(idle), "--set", "peak", str(peak)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["pm_deg"] == values["pm_tw"]
    assert values["pm_tw"] < values["pm_peak_deg"]


def test_positive_feedback_in_set(tmp_path, capsys):
    idle, _ = set_files(tmp_path)
    peak = write_loops(tmp_path / "flipped.txt", [("node_a", -integrator(FREQ, 1e4, [100.0, 5e6]))])
    assert main(["--set", "idle", str(idle), "--set", "peak", str(peak)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["pm_peak_deg"] < 0
    assert values["pm_deg"] == values["pm_peak_deg"]
    assert values["loop_gain_peak"] == pytest.approx(1e4, rel=1e-3)


def test_set_twice(tmp_path, capsys):
    idle, peak = set_files(tmp_path)
    assert main(["--set", "idle", str(idle), "--set", "idle", str(peak)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "twice" in captured.err


def test_set_missing_file(tmp_path, capsys):
    idle, _ = set_files(tmp_path)
    assert main(["--set", "idle", str(idle), "--set", "peak", str(tmp_path / "absent.txt")]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "absent.txt" in captured.err


def test_set_garbled(tmp_path, capsys):
    idle, peak = set_files(tmp_path)
    with open(peak, "a") as handle:
        handle.write(" 2e9 1 0 1\n")
    assert main(["--set", "idle", str(idle), "--set", "peak", str(peak)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error" in captured.err


def test_no_input(capsys):
    assert main([]) != 0
    assert capsys.readouterr().out == ""
