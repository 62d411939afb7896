"""Tests of the lock check of the ac bench."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import lock_check  # noqa: E402


def write_run(root, corner, offset, f3db, residual=0.02, runs=2, post=True):
    folder = root / f"{corner}_lock_offset_{offset}"
    folder.mkdir()
    text = f"ac: running lock.sp\nlock_runs = {runs}\nlock_residual_pct = {residual}\n"
    if post:
        text += f"f3db_mhz = {f3db}\nripple_db = 0.5\n"
    (folder / "command.log").write_text(text)


def test_deviation_is_relative_to_the_fitted_start(tmp_path):
    write_run(tmp_path, "tt", "0.0", 1.000)
    write_run(tmp_path, "tt", "0.1", 1.001)
    write_run(tmp_path, "tt", "-0.1", 0.9985)
    table = lock_check.collect(str(tmp_path))
    deviations, passed = lock_check.judge(table["tt"])
    assert deviations[0.1] == pytest.approx(0.1)
    assert deviations[-0.1] == pytest.approx(-0.15)
    assert passed


def test_a_deviation_over_the_tolerance_fails_on_either_side(tmp_path):
    for sign, f3db in (("0.1", 1.0025), ("-0.1", 0.9975)):
        by_offset = {0.0: {"f3db_mhz": 1.0}, float(sign): {"f3db_mhz": f3db}}
        deviations, passed = lock_check.judge(by_offset)
        assert abs(deviations[float(sign)]) == pytest.approx(0.25)
        assert not passed


def test_the_worst_offset_decides(tmp_path):
    by_offset = {0.0: {"f3db_mhz": 1.0}, 0.1: {"f3db_mhz": 1.0001}, -0.1: {"f3db_mhz": 0.997}}
    assert not lock_check.judge(by_offset)[1]
    by_offset = {0.0: {"f3db_mhz": 1.0}, 0.1: {"f3db_mhz": 0.997}, -0.1: {"f3db_mhz": 1.0001}}
    assert not lock_check.judge(by_offset)[1]


def test_a_missing_reference_or_figure_fails(tmp_path):
    with pytest.raises(lock_check.CheckError):
        lock_check.judge({0.1: {"f3db_mhz": 1.0}, -0.1: {"f3db_mhz": 1.0}})
    write_run(tmp_path, "tt", "0.0", 1.0, post=False)
    with pytest.raises(lock_check.CheckError):
        lock_check.collect(str(tmp_path))


def test_a_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "tt", "0.0", "nan-ish")
    with pytest.raises(lock_check.CheckError):
        lock_check.collect(str(tmp_path))


def test_main_fails_without_runs_at_a_corner(tmp_path, capsys):
    write_run(tmp_path, "tt", "0.0", 1.0)
    write_run(tmp_path, "tt", "0.1", 1.0)
    assert lock_check.main([str(tmp_path), "--corners", "tt"]) == 0
    assert lock_check.main([str(tmp_path), "--corners", "tt,ss_cold"]) == 1
    assert "no runs at ss_cold" in capsys.readouterr().err
