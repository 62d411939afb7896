"""Tests of the crossings script's deck rewrite and row judgement."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import pytest  # noqa: E402

import crossings  # noqa: E402

DECK = """* run at tt, 1.2 V, 27 C
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2
vsup vdd 0 {vdd}
"""


def test_retarget_moves_models_supply_and_temperature():
    text = crossings.retarget(DECK, "ss", 1.32, -40, "bcs")
    assert ".lib /kit/cornerMOSlv.lib mos_ss" in text
    assert ".lib /kit/cornerDIO.lib dio_ss" in text
    assert ".lib /kit/cornerRES.lib res_bcs" in text
    assert ".lib /kit/cornerCAP.lib cap_bcs" in text
    assert ".temp -40" in text
    assert ".param vdd=1.32" in text
    assert "vsup vdd 0 {vdd}" in text


def test_retarget_keeps_the_other_order():
    text = crossings.retarget(DECK, "ff", 1.08, 105, "wcs")
    assert "mos_ff" in text and "mos_tt" not in text
    assert "res_wcs" in text and ".temp 105" in text and ".param vdd=1.08" in text


def test_judge_minimum_and_maximum():
    low = {"name": "pm", "figure": "cmfb.pm_deg", "min": 55}
    high = {"name": "settle", "figure": "startup.settle_us", "max": 2.0}
    assert crossings.judge(low, 56.8) == "met"
    assert crossings.judge(low, 54.9) == "missed"
    assert crossings.judge(high, 1.9) == "met"
    assert crossings.judge(high, 2.1) == "missed"


def test_judge_window_both_sides():
    window = {"name": "f3db", "figure": "ac.f3db_mhz", "min": 0.95, "max": 1.05}
    assert crossings.judge(window, 1.0) == "met"
    assert crossings.judge(window, 0.94) == "missed"
    assert crossings.judge(window, 1.06) == "missed"


def test_limit_text():
    assert crossings.limit_text({"min": 55, "unit": "deg"}) == "at least 55 deg"
    assert crossings.limit_text({"max": 2.0, "unit": "us"}) == "at most 2 us"
    assert crossings.limit_text({"min": 0.95, "max": 1.05, "unit": "MHz"}) == "0.95 to 1.05 MHz"


CONTROL = """.param vdd=1.2
.control
save vc
set xtrtol=3
alterparam celsius = $temp
reset
tran 10n 26u 0 20n
meas tran vc_final avg v(vc) from=16u to=26u
.endc
.end
"""


def test_start_only_keeps_the_set_up_and_cuts_the_analyses():
    text = crossings.start_only(CONTROL)
    assert "set xtrtol=3" in text and "alterparam celsius = $temp" in text and "reset" in text
    assert "tran 1n 50n" in text
    assert "tran 10n 26u" not in text and "meas tran vc_final" not in text
    assert text.rstrip().endswith(".end")


def test_start_only_cuts_at_a_loop_before_the_first_analysis():
    deck = CONTROL.replace("tran 10n 26u 0 20n", "repeat 3\n  stop when time = 1u\nend\ntran 10n 5u")
    text = crossings.start_only(deck)
    assert "repeat" not in text and "stop when" not in text and "tran 1n 50n" in text


def test_start_only_refuses_a_deck_without_control_or_analysis():
    with pytest.raises(SystemExit):
        crossings.start_only(".param vdd=1.2\n.end\n")
    with pytest.raises(SystemExit):
        crossings.start_only(".control\nsave vc\n.endc\n.end\n")
