"""Tests of the driver of the ac, noise and hd3 benches."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import tuned_bench  # noqa: E402


def environment(tmp_path, header_text):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gm_cell a b\n.ends gm_cell\n")
    return {"header": str(header), "netlist": str(netlist), "directory": str(tmp_path)}


def test_given_parameters_replace_the_deck_defaults(tmp_path):
    env = environment(tmp_path, "* tt\n.temp 27\n.param vdd=1.2\n.param lock_offset=0.1\n")
    given = tuned_bench.header_parameters(env["header"])
    assert given == {"vdd", "lock_offset"}
    text = tuned_bench.deck_text(tuned_bench.LOCK_DECK, env, given)
    assert text.startswith("zamtune tuning loop locked until settled\n")
    assert f".include {env['header']}" in text and f".include {env['netlist']}" in text
    assert "\n.param lock_offset=0\n" not in text
    assert "* .param lock_offset=0 (given ahead of the deck)" in text


def test_the_ladder_decks_take_vladder_ahead(tmp_path):
    env = environment(tmp_path, "* tt\n.param vdd=1.2\n")
    for bench, deck in tuned_bench.DECKS.items():
        text = tuned_bench.deck_text(deck, env, {"vdd", "vladder"}, ".param vladder=0.8123456\n")
        assert ".param vladder=0.8123456\n" in text, bench
        assert "vladder vladder 0 dc {vladder}" in text, bench
