import re

import pytest

from benga.sweeps import LIMIT_DB, Point, plan, sweep_table


def parameters(point):
    return {name: float(value) for name, value in
            re.findall(r"(\w+)=(\S+)", point.stimulus())}


def test_stimulus_settles_then_keeps_two_periods():
    slow = parameters(Point("tt", "low", 400, 1))
    assert slow["range_lo"] == 1
    assert slow["frequency"] == 1e3
    assert slow["stop"] == pytest.approx(20e-6 + 1e-3 + 2e-3)
    assert slow["step"] == pytest.approx(1e-6)

    fast = parameters(Point("tt", "high", 800, 200))
    assert fast["range_lo"] == 0
    assert fast["amplitude_vpp"] == 0.8
    assert fast["stop"] == pytest.approx(20e-6 + 100e-6 + 2 / 200e3)


def test_plan_shares_the_full_scale_point():
    points = plan()
    assert len(points) == len(set(points)) == 3 * 2 * (8 + 8 - 1)
    assert Point("ss_cold", "low", 400, 10) in points


def test_table_marks_misses_and_failures():
    results = [(Point(corner, range_name, 400, frequency), {"thd_db": -60.0})
               for corner in ("tt", "ss_cold", "ff_hot") for range_name in ("high", "low")
               for frequency in (1, 10)]
    results[0] = (results[0][0], {"thd_db": LIMIT_DB + 3.0})
    results[1] = (results[1][0], {"problem": "ngspice failed"})
    table = sweep_table("THD", results, "frequency_khz", (1, 10), "kHz", ("amplitude_mvpp", 400))
    assert "**-37.0**" in table
    assert "failed" in table
    assert table.count("-60.0") == 10
