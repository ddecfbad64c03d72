import sys

import pytest

from benga import crossings
from benga.crossings import (BENCHES, Outcome, Run, Verdict, conditions, differences, document, parse, plan,
                             rounded)

BENCH = {bench.name: bench for bench in BENCHES}
POINT = {run.point.name: run.point for run in plan()}

GM_MET = """\
gm ff_wcs_cold_low: follower_margin_mv=71.4, flat_mvpp=333.66, gm_us=5.2697
row gm_linear, met on the schematic: 333.657 mVpp (at least 300) at ff_wcs_cold_low
Not a sign-off. Schematic of sg13g2_buf_1, sg13g2_inv_1, benga_bias, benga_vcm, benga_ota; runs in build/crossings/gm_ff_wcs_cold_low/spec
"""

GM_MISSED = """\
gm ss_cold vcm_shift=-0.025: follower_margin_mv=540.2, flat_mvpp=291.2, gm_us=5.1
row gm_linear, missed on the schematic: 291.2 mVpp (at least 300) at ss_cold vcm_shift=-0.025
Not a sign-off. Schematic of sg13g2_buf_1, benga_ota; runs in build/crossings/gm_x/spec
"""

OFFSET_FAILED = """\
offset tt temp=-20.0 vdd=1.26: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/offset_tt_typ_cold_high/spec/offset/tt_temp_-20.0_vdd_1.26/run.log
Not a sign-off. Schematic of sg13g2_buf_1, benga_bias; runs in build/crossings/offset_tt_typ_cold_high/spec
"""

SS_HIGH_DECK = """\
* run at ss, 1.26 V, -20 C, res wcs, cap wcs, hbt wcs
.temp -20.0
.param vdd=1.26
.param vcm_shift=0
VSHIFT vcms vcm {vcm_shift}
"""


# PARSING
def test_figures_and_verdict_read():
    outcome = parse(BENCH["gm"], GM_MET, 0)
    assert outcome.problems == []
    assert outcome.figures == {"follower_margin_mv": 71.4, "flat_mvpp": 333.66, "gm_us": 5.2697}
    assert outcome.verdicts == [Verdict("gm_linear", "met on the schematic",
                                        "333.657 mVpp (at least 300) at ff_wcs_cold_low")]
    assert outcome.netlists == "schematic"
    assert outcome.missed == []


def test_missed_row_is_a_miss_not_a_failure():
    outcome = parse(BENCH["gm"], GM_MISSED, 1)
    assert not outcome.failed
    assert [verdict.row for verdict in outcome.missed] == ["gm_linear"]


def test_ngspice_failure_keeps_reason_and_log():
    outcome = parse(BENCH["offset"], OFFSET_FAILED, 1)
    assert outcome.failed
    assert outcome.figures == {}
    assert "Transient op failed, timestep too small" in outcome.problems[0]
    assert "; see" not in outcome.problems[0]
    assert outcome.log.endswith("tt_temp_-20.0_vdd_1.26/run.log")


@pytest.mark.parametrize("text, words", [
    ("gm ss_cold: flat_mvpp=333.66, gm_us\n", "unreadable figures"),
    ("gm ss_cold: flat_mvpp=none, gm_us=5.2\n", "not a number"),
    ("gm ss_cold: flat_mvpp=1, flat_mvpp=2, gm_us=5.2\n", "printed twice"),
    ("gm ss_cold: gm_us=5.2\n", "flat_mvpp was not printed"),
    ("row gm_linear met 333 mVpp\ngm ss_cold: flat_mvpp=333.66, gm_us=5.2\n", "unreadable verdict"),
    ("Not a sign-off. Schematic of benga_ota; runs in build/x/spec\n", "no figures"),
    ("", "no figures"),
    ("gm ss_cold: flat_mvpp=1, gm_us=2\ngm ss_cold temp=85: flat_mvpp=1, gm_us=2\n", "2 lines of figures"),
])
def test_garbled_or_missing_output_fails(text, words):
    outcome = parse(BENCH["gm"], text, 0)
    assert outcome.failed
    assert words in " ".join(outcome.problems)


def test_nonzero_exit_without_a_miss_fails():
    outcome = parse(BENCH["gm"], GM_MET, 1)
    assert outcome.failed
    assert "exited with 1" in outcome.problems[0]


def test_refused_configuration_fails_with_its_message():
    outcome = parse(BENCH["gm"], "SIGNOFF ERROR: -D vcm_shift: [vars] has no such entry\n", 2)
    assert outcome.failed
    assert "SIGNOFF ERROR: -D vcm_shift" in outcome.problems[0]


# CONDITIONS
def test_conditions_of_a_moved_corner():
    found = conditions(SS_HIGH_DECK)
    assert found == ("ss", "wcs", 1.26, -20.0, 0.0)
    assert differences(POINT["ss_wcs_cold_high"], found) == []


def test_wrong_temperature_and_passives_are_caught():
    found = conditions(SS_HIGH_DECK.replace("-20 C", "27 C"))
    assert [line.split()[0] for line in differences(POINT["ss_wcs_cold_high"], found)] == ["temp"]
    assert [line.split()[0] for line in differences(POINT["ss_bcs_cold_high"], conditions(SS_HIGH_DECK))] == ["passives"]


def test_signoff_shift_overrides_the_deck_default():
    deck = SS_HIGH_DECK.replace("1.26 V", "1.14 V") + ".param vcm_shift=-0.025\n"
    assert differences(POINT["ss_wcs_cold_low_vcm_down"], conditions(deck)) == []
    assert differences(POINT["ss_wcs_cold_low_vcm_up"], conditions(deck)) != []


def test_typical_header_and_unknown_header():
    assert conditions("* run at tt, 1.26 V, -20 C\n")[:2] == ("tt", "typ")
    assert conditions("Benga output offset\n") is None


# PLAN AND DOCUMENT
def test_commands():
    runs = {run.label: run for run in plan()}
    assert runs["offset_tt_typ_cold_high"].command() == [
        "signoff", "sim", "crossings/benga.toml", "offset", "--corner", "tt", "--samples", "0",
        "--at", "vdd=1.26", "--at", "temp=-20", "--out", "build/crossings/offset_tt_typ_cold_high"]
    assert runs["thd_ff_bcs_hot_high_vcm_down"].command()[-4:] == [
        "--at", "vcm_shift=-0.025", "--out", "build/crossings/thd_ff_bcs_hot_high_vcm_down"]
    assert "ac_ss_wcs_cold_low_vcm_up" not in runs
    assert len(runs) == len(plan())


@pytest.mark.parametrize("value, text", [
    (512.96, "513.0"), (-55.127, "-55.1"), (5.2697, "5.27"), (-0.061465, "-0.0615"),
    (0.73444, "0.734"), (5.4653e-07, "5.47e-07"), (1234.6, "1235"), (0.0, "0"),
])
def test_rounding(value, text):
    assert rounded(value) == text


def test_document_lists_failures_and_misses():
    runs = {run.label: run for run in plan()}
    failed = parse(BENCH["offset"], OFFSET_FAILED, 1)
    missed = parse(BENCH["gm"], GM_MISSED, 1)
    met = parse(BENCH["gm"], GM_MET, 0)
    results = [(runs["gm_ff_wcs_cold_low"], met), (runs["gm_ss_wcs_cold_low_vcm_down"], missed),
               (runs["offset_tt_typ_cold_high"], failed)]
    text = document(results, "2026-12-23", 42.0, 3)

    assert text.splitlines()[0].startswith(".. Generated by make crossings")
    assert "Of 3 runs, 1 failed and 1 missed a row." in text
    assert "- ``offset`` at tt_typ_cold_high: ngspice: Error: Transient op failed" in text
    assert "- ``gm_linear`` in ``gm`` at ss_wcs_cold_low_vcm_down: 291.2 mVpp" in text
    assert "(log ``build/crossings/offset_tt_typ_cold_high/spec/offset/tt_temp_-20.0_vdd_1.26/run.log``)" in text
    assert "``signoff sim crossings/benga.toml gm --corner ff_wcs_cold_low --samples 0 --out build/crossings/gm_ff_wcs_cold_low``" in text
    assert "     - 334" not in text and "     - 333.7" in text
    assert "2026-12-23" in text and "schematic netlists" in text


def test_document_says_when_nothing_failed():
    runs = plan()
    text = document([(runs[0], parse(BENCH["gm"], GM_MET, 0))], "2026-12-23", 1.0, 3)
    assert "Every run gave its figures." in text
    assert "No row was missed." in text


def test_outcome_defaults_are_not_shared():
    first, second = Outcome(), Outcome()
    first.problems.append("x")
    assert second.problems == []


# WHOLE RUN WITH A STAND-IN FOR SIGNOFF
FAKE = """\
import sys
from pathlib import Path
out = Path(sys.argv[sys.argv.index("--out") + 1])
deck = out / "spec" / "gm" / "ff_wcs_cold_low"
deck.mkdir(parents=True)
(deck / "run.sp").write_text("* run at ff, 1.14 V, {temp} C, res wcs, cap wcs, hbt wcs\\n")
print(open(sys.argv[1]).read(), end="")
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / crossings.RUNS).mkdir(parents=True)
    (tmp_path / "output.txt").write_text(GM_MET)

    def use(temp):
        (tmp_path / "fake.py").write_text(FAKE.format(temp=temp))
        original = Run.command
        monkeypatch.setattr(Run, "command", lambda self: [sys.executable, str(tmp_path / "fake.py"),
                                                         str(tmp_path / "output.txt"), *original(self)[2:]])
        return next(run for run in plan() if run.label == "gm_ff_wcs_cold_low")
    return use


def test_simulate_reads_a_good_run(stand_in):
    outcome = crossings.simulate(stand_in(-20))
    assert outcome.problems == []
    assert outcome.figures["flat_mvpp"] == 333.66


def test_simulate_catches_a_run_at_the_wrong_temperature(stand_in):
    outcome = crossings.simulate(stand_in(85))
    assert outcome.failed
    assert outcome.problems[0].startswith("temp 85.0 where -20 was asked")


def test_simulate_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(Run, "command", lambda self: [str(tmp_path / "missing" / "signoff")])
    outcome = crossings.simulate(plan()[0])
    assert outcome.failed
    assert "could not be started" in outcome.problems[0]
