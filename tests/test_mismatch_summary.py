"""Tests of the mismatch statistics of the ac bench."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import mismatch_summary  # noqa: E402


def write_values(path, f3db, stopband):
    lines = ["row,where,value,unit,netlist", "f3db,tt,0.99,MHz,configured"]
    lines += [f"f3db_mismatch,tt sample {index + 1},{value},MHz,configured" for index, value in enumerate(f3db)]
    lines += [f"stopband_mismatch,tt sample {index + 1},{value},dB,configured" for index, value in enumerate(stopband)]
    path.write_text("\n".join(lines) + "\n")


def test_statistics_of_known_values():
    result = mismatch_summary.statistics([0.96, 1.0, 1.04, 1.06], 0.95, 1.05)
    assert result["mean"] == pytest.approx(1.015)
    assert result["sigma"] == pytest.approx(0.0443471, rel=1e-5)
    assert result["worst"] == 1.06 and result["outside"] == 1


def test_worst_is_found_on_either_side():
    assert mismatch_summary.statistics([0.94, 1.0, 1.04], 0.95, 1.05)["worst"] == 0.94
    assert mismatch_summary.statistics([1.04, 1.0, 0.951], 0.95, 1.05)["worst"] == 0.951
    assert mismatch_summary.statistics([30.0, 27.0, 40.0], 26.0, None)["worst"] == 27.0


def test_summary_reads_every_sample(tmp_path, capsys):
    values = tmp_path / "values.csv"
    write_values(values, [0.97, 1.0, 1.06], [40.0, 25.0, 41.0])
    assert mismatch_summary.main([str(values), "--samples", "3"]) == 0
    out = capsys.readouterr().out
    assert "f3db over 3 samples" in out and "1 outside 0.95 to 1.05 MHz" in out
    assert "stopband over 3 samples" in out and "1 outside at least 26 dB" in out


def test_a_missing_sample_fails(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, [0.97, 1.0], [40.0, 41.0, 39.0])
    assert mismatch_summary.main([str(values), "--samples", "3"]) == 1


def test_a_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, [0.97, "nan", 1.0], [40.0, 41.0, 39.0])
    assert mismatch_summary.main([str(values), "--samples", "3"]) == 1
    assert mismatch_summary.main([str(tmp_path / "none.csv"), "--samples", "3"]) == 1
