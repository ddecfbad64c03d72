import math

import numpy as np
import pytest

from benga import MeasureError
from benga.model import (capacitance, compressed, echoed, excess_delay, fit_transfer,
                         model_cells, subcircuits)
from tests.clitools import command, failure_message

VD = np.round(np.arange(-0.6, 0.6001, 0.005), 6)
TT = {"gm": 7.057e-6, "cubic": 0.079, "quintic": -2.83, "knee": 0.392,
      "sharpness": 28.4, "beyond": 0.0}
FREQ = np.logspace(4, 7, 61)

model = command("benga.model")


def curve(**change):
    terms = dict(TT, **change)
    return compressed(VD, *(terms[name] for name in
                            ("gm", "cubic", "quintic", "knee", "sharpness", "beyond")))


# COMPRESSION FIT

def test_fit_recovers_known_curve():
    fit = fit_transfer(VD, curve())
    assert fit["gm"] == pytest.approx(TT["gm"], rel=2e-3)
    assert fit["knee"] == pytest.approx(TT["knee"], rel=0.02)
    assert fit["fit_error"] < 1e-3


def test_fit_scales_with_gm_and_knee():
    fit = fit_transfer(VD, curve(gm=2 * TT["gm"], knee=0.3))
    assert fit["gm"] == pytest.approx(2 * TT["gm"], rel=2e-3)
    assert fit["knee"] == pytest.approx(0.3, rel=0.02)


def test_fit_keeps_slope_beyond_knee():
    fit = fit_transfer(VD, curve(knee=0.31, sharpness=19, beyond=0.18))
    assert fit["beyond"] == pytest.approx(0.18, abs=0.02)


def test_fit_rejects_inverted_curve():
    with pytest.raises(MeasureError, match="expected positive"):
        fit_transfer(VD, -curve())


def test_fit_rejects_unsaturated_sweep():
    with pytest.raises(MeasureError, match="level off"):
        fit_transfer(VD, TT["gm"] * VD)


def test_fit_rejects_shape_it_cannot_follow():
    # a step in the current, which no smooth compression curve follows
    with pytest.raises(MeasureError, match="misses the current"):
        fit_transfer(VD, curve() + 0.2e-6 * (VD > 0.1))


def test_fit_rejects_unordered_or_short_sweep():
    with pytest.raises(MeasureError, match="increasing"):
        fit_transfer(VD[::-1], curve()[::-1])
    with pytest.raises(MeasureError, match="at least 11"):
        fit_transfer(VD[:5], curve()[:5])


def test_fit_needs_point_at_zero():
    shifted = VD + 0.0025
    with pytest.raises(MeasureError, match="zero input"):
        fit_transfer(shifted, curve())


# SMALL-SIGNAL TERMS

def test_capacitance_of_known_admittance():
    # a pin pair with 140 fF a side sources -j w C / 2 into a 1 V differential drive
    current = -1j * 2 * math.pi * FREQ * 140e-15 / 2 + 31e-9
    assert capacitance(FREQ, current, 450e3, "input") == pytest.approx(140e-15, rel=1e-3)
    assert capacitance(FREQ, 2 * current, 450e3, "input") == pytest.approx(280e-15, rel=1e-3)


def test_capacitance_rejects_wrong_sign_and_range():
    current = 1j * 2 * math.pi * FREQ * 140e-15 / 2
    with pytest.raises(MeasureError, match="expected positive"):
        capacitance(FREQ, current, 450e3, "input")
    with pytest.raises(MeasureError, match="outside"):
        capacitance(FREQ, -current, 50e6, "input")


def test_excess_delay_of_known_lag():
    tau = 4.3e-9
    gain = 7e-6 / (1 + 1j * 2 * math.pi * FREQ * tau)
    assert excess_delay(FREQ, gain, 450e3) == pytest.approx(tau, rel=5e-3)
    gain = 7e-6 / (1 + 1j * 2 * math.pi * FREQ * 2 * tau)
    assert excess_delay(FREQ, gain, 450e3) == pytest.approx(2 * tau, rel=5e-3)


def test_excess_delay_rejects_lead():
    gain = 7e-6 * (1 + 1j * 2 * math.pi * FREQ * 4e-9)
    with pytest.raises(MeasureError, match="small lag"):
        excess_delay(FREQ, gain, 450e3)


# NETLISTS

NETLIST = """* The cells of bench model
.subckt benga_ota vdd vss inp inn outp outn senp senn vcm ibias on
X0 a b c d sg13_lv_nmos w=1u l=1u
.ends
.subckt benga_bank p n bank clear vss w=38.5u l=38.5u
XC1 p t1 cap_cmim w={w} l={l}
.ends
"""

PARAMETERS = {"gm": 7e-6, "cubic": 0.1, "quintic": -3, "knee": 0.39, "sharpness": 28,
              "beyond": 0, "tau": 4e-9, "gout": 3e-8, "gcm": 4e-6, "icm": 7e-9,
              "cin": 1.4e-13, "cout": 1.2e-13}


def test_subcircuits_split_in_order():
    blocks = subcircuits(NETLIST)
    assert list(blocks) == ["benga_ota", "benga_bank"]
    assert blocks["benga_bank"].splitlines()[-1] == ".ends"


def test_subcircuits_reject_open_block():
    with pytest.raises(MeasureError, match="no .ends"):
        subcircuits(NETLIST.rsplit(".ends", 1)[0])


def test_model_cells_swap_only_the_transconductor():
    text = model_cells(NETLIST, PARAMETERS)
    assert "sg13_lv_nmos" not in text
    assert ".subckt benga_bank" in text
    assert ".param ota_gm = 7e-06" in text
    assert text.rstrip().endswith("benga_ota.spice")


def test_model_cells_need_the_transconductor():
    with pytest.raises(MeasureError, match="no subcircuit benga_ota"):
        model_cells(NETLIST.split(".ends", 1)[1], PARAMETERS)


def test_echoed_value():
    assert echoed("x\nvcm_v = 0.449479\n", "vcm_v") == pytest.approx(0.449479)
    with pytest.raises(MeasureError, match="found 0"):
        echoed("vcm_v = \n", "vcm_v")
    with pytest.raises(MeasureError, match="found 2"):
        echoed("vcm_v = 1\nvcm_v = 2\n", "vcm_v")


# COMMAND LINE

def test_missing_header_fails(tmp_path, capsys):
    status = model("--header", tmp_path / "none.spice", "--netlist", tmp_path / "none.spice",
                   "--folder", tmp_path)
    assert status.returncode != 0
    assert status.stdout == ""
    assert "cannot read" in status.stderr
