import json

import pytest

from clitools import command, failure_message, figures
import benga.flow
from benga import MeasureError
from benga.flow import STAGE, corner_timing, main, route_violations

cli = command("benga.flow")

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 4 violations.
[INFO DRT-0199]   Number of violations = 4.
Viol/Layer      Metal2
Metal Spacing        4
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with {drc} violations.
[INFO DRT-0199]   Number of violations = {drc}.
[INFO DRT-0198] Complete detail routing.
[INFO DRT-0180] Post processing.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 2 pin violations.
[INFO ANT-0002] Found {antenna} net violations.
[INFO ANT-0001] Found {antenna} pin violations.
"""

MARKER = """\
violation type: Metal Spacing
\tsrcs: net:net2
\tbbox = (69.4000, 31.9400) - (69.4900, 32.2600) on Layer Metal2
"""

CORNER_REPORT = """\
corner {corner}
liberty /kit/lib/sg13g2_stdcell_{corner}.lib

port            setup       hold
en             3.6070     0.2729

Startpoint: en (input port clocked by vclk)
Endpoint: bank (output port clocked by vclk)
Path Type: max
                                 3.1082   slack (MET)

worst slack max {setup}
worst slack min {hold}
max slew violations {slew}
max capacitance violations 0
"""

METRICS = {"finish__design__instance__count__stdcell": 11,
           "finish__design__die__area": 19600.0,
           "finish__design__instance__count__class:fill_cell": 2578}


def write_corner(folder, corner, setup, hold, slew=0):
    path = folder / "sta" / f"{corner}.rpt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(CORNER_REPORT.format(corner=corner, setup=setup, hold=hold, slew=slew))
    return path


def write_route(folder, drc=0, antenna=0):
    log = folder / "logs" / STAGE / "5_2_route.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(ROUTE_LOG.format(drc=drc, antenna=antenna))
    report = folder / "reports" / STAGE / "5_route_drc.rpt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(MARKER * drc)
    return log, report


def write_run(folder, slow=(3.1082, 0.5991), fast=(3.6070, 0.2606), drc=0, antenna=0):
    write_corner(folder, "slow", *slow)
    write_corner(folder, "fast", *fast)
    write_route(folder, drc, antenna)
    (folder / "logs" / STAGE / "6_report.json").write_text(json.dumps(METRICS))


# REPORTS

def test_corner_timing(tmp_path):
    path = write_corner(tmp_path, "slow", "3.1082", "-0.0410", slew=3)
    assert corner_timing(path, "slow") == (3.1082, -0.041, 3)


def test_wrong_corner(tmp_path):
    path = write_corner(tmp_path, "fast", "3.1", "0.2")
    with pytest.raises(MeasureError, match="expected corner slow"):
        corner_timing(path, "slow")


def test_unconstrained_slack(tmp_path):
    path = write_corner(tmp_path, "slow", "1e+30", "0.2")
    with pytest.raises(MeasureError, match="unconstrained"):
        corner_timing(path, "slow")


def test_last_routing_pass(tmp_path):
    assert route_violations(*write_route(tmp_path, drc=1, antenna=0)) == (1, 0)
    assert route_violations(*write_route(tmp_path, drc=0, antenna=3)) == (0, 3)


def test_marker_file_disagrees(tmp_path):
    log, report = write_route(tmp_path, drc=2)
    report.write_text(MARKER)
    with pytest.raises(MeasureError, match="lists 1 violations"):
        route_violations(log, report)


# CLI

def test_known_run(tmp_path):
    write_run(tmp_path)
    result = cli(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "slack_setup_slow_ns": 3.1082, "slack_hold_slow_ns": 0.5991,
        "slack_setup_fast_ns": 3.607, "slack_hold_fast_ns": 0.2606,
        "slack_ns": 0.2606, "drc_violations": 0, "antenna_violations": 0,
        "electrical_violations": 0, "violations": 0, "cells": 11, "die_area_um2": 19600}


@pytest.mark.parametrize("slow, fast, worst", [
    ((2.5, 0.7), (3.6, 0.4), 0.4),
    ((2.5, 0.4), (3.6, 0.7), 0.4),
    ((-0.3, 0.7), (3.6, 0.4), -0.3),
    ((3.6, 0.4), (-0.3, 0.7), -0.3),
])
def test_worst_slack(tmp_path, capsys, slow, fast, worst):
    write_run(tmp_path, slow=slow, fast=fast)
    assert main([str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["slack_ns"] == pytest.approx(worst)


def test_violations_add_up(tmp_path, capsys):
    write_run(tmp_path, drc=2, antenna=1)
    write_corner(tmp_path, "fast", 3.6, 0.26, slew=4)
    assert main([str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    assert (result["drc_violations"], result["antenna_violations"]) == (2, 1)
    assert result["electrical_violations"] == 4
    assert result["violations"] == 7


@pytest.mark.parametrize("missing", [
    "sta/fast.rpt",
    f"logs/{STAGE}/5_2_route.log",
    f"reports/{STAGE}/5_route_drc.rpt",
    f"logs/{STAGE}/6_report.json",
])
def test_missing_report(tmp_path, capsys, missing):
    write_run(tmp_path)
    (tmp_path / missing).unlink()
    assert "cannot read" in failure_message(capsys, main([str(tmp_path)]))


@pytest.mark.parametrize("path, old, new", [
    ("sta/slow.rpt", "worst slack min 0.5991", "worst slack min 0.5991 ns"),
    ("sta/fast.rpt", "worst slack max 3.607", "worst slack max INF"),
    ("sta/fast.rpt", "max slew violations 0", "max slew violations -"),
    (f"logs/{STAGE}/5_2_route.log", "Number of violations = 0.", "Number of violations = none."),
    (f"logs/{STAGE}/5_2_route.log", "Found 0 net violations.", "Found 0 nets."),
])
def test_garbled_line(tmp_path, capsys, path, old, new):
    write_run(tmp_path)
    report = tmp_path / path
    text = report.read_text()
    assert old in text
    report.write_text(text.replace(old, new))
    assert "cannot parse" in failure_message(capsys, main([str(tmp_path)]))


@pytest.mark.parametrize("path, line", [
    ("sta/slow.rpt", "worst slack min"),
    ("sta/fast.rpt", "max capacitance violations"),
    (f"logs/{STAGE}/5_2_route.log", "[INFO DRT-0199]"),
    (f"logs/{STAGE}/5_2_route.log", "[INFO ANT-0002]"),
])
def test_missing_section(tmp_path, capsys, path, line):
    write_run(tmp_path)
    report = tmp_path / path
    kept = [text for text in report.read_text().splitlines() if not text.startswith(line)]
    report.write_text("\n".join(kept) + "\n")
    message = failure_message(capsys, main([str(tmp_path)]))
    assert "no " in message and line in message


def test_missing_metric(tmp_path, capsys):
    write_run(tmp_path)
    metrics = dict(METRICS)
    del metrics["finish__design__die__area"]
    (tmp_path / "logs" / STAGE / "6_report.json").write_text(json.dumps(metrics))
    assert "finish__design__die__area" in failure_message(capsys, main([str(tmp_path)]))


def test_failed_flow(tmp_path, capsys, monkeypatch):
    script = tmp_path / "flow.sh"
    script.write_text("echo '[ERROR GRT-0118] Routing congestion too high.'\nexit 2\n")
    monkeypatch.setattr(benga.flow, "SCRIPT", script)
    write_run(tmp_path / "work")
    message = failure_message(capsys, main(["--run", str(tmp_path / "work")]))
    assert "exited with status 2" in message
    assert "GRT-0118" in message
