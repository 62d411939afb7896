"""Tests of the model bench's measurements."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model_bench  # noqa: E402
import model_duty  # noqa: E402
import model_hd3  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")


def complex_row(values):
    row = []
    for value in values:
        row += [value.real, value.imag]
    return row


# Ladder capacitors

def write_caps(directory, matrix):
    """caps.txt as the deck writes it: branch currents of the sources with one node driven."""
    names, rows = ["frequency"], []
    for frequency in (1e6, 1.5e6):
        omega = 2 * math.pi * model_bench.CAP_FREQ
        row = [frequency]
        values = []
        for driven in range(3):
            for index in range(3):
                values.append(-1j * omega * matrix[index][driven])
        rows.append(row + complex_row(values))
    for driven in range(3):
        for other in ("n1", "nl", "out"):
            names += [f"c{driven}{other}", f"c{driven}{other}"]
    write_table(os.path.join(directory, "caps.txt"), names, rows)


def test_capacitor_matrix_of_known_values(tmp_path):
    matrix = [[3.4e-12, 0, -0.2e-12], [0, 2.1e-12, 0], [-0.2e-12, 0, 3.6e-12]]
    write_caps(tmp_path, matrix)
    caps = model_bench.cap_figures(tmp_path)
    assert caps["c2"] == pytest.approx(0.2e-12, rel=1e-6)
    assert caps["c1"] == pytest.approx(3.2e-12, rel=1e-6)
    assert caps["cl"] == pytest.approx(2.1e-12, rel=1e-6)
    assert caps["c3"] == pytest.approx(3.4e-12, rel=1e-6)


def test_capacitor_matrix_with_nodes_one_and_three_unequal_in_both_orders(tmp_path):
    for first, third in ((3.0e-12, 4.0e-12), (4.0e-12, 3.0e-12)):
        write_caps(tmp_path, [[first, 0, -0.3e-12], [0, 2e-12, 0], [-0.3e-12, 0, third]])
        caps = model_bench.cap_figures(tmp_path)
        assert caps["c1"] == pytest.approx(first - 0.3e-12, rel=1e-6)
        assert caps["c3"] == pytest.approx(third - 0.3e-12, rel=1e-6)


def test_capacitor_matrix_with_the_wrong_sign_fails(tmp_path):
    write_caps(tmp_path, [[-3.4e-12, 0, 0.2e-12], [0, -2.1e-12, 0], [0.2e-12, 0, -3.6e-12]])
    with pytest.raises(model_bench.BenchError):
        model_bench.cap_figures(tmp_path)


def test_capacitor_matrix_that_is_not_symmetric_fails(tmp_path):
    write_caps(tmp_path, [[3.4e-12, 0, -0.2e-12], [0, 2.1e-12, 0], [-0.4e-12, 0, 3.6e-12]])
    with pytest.raises(model_bench.BenchError):
        model_bench.cap_figures(tmp_path)


def test_ladder_capacitors_are_read_from_the_netlist():
    lines = model_bench.ladder_capacitors(os.path.join(ROOT, "ip", "ladder.sp"))
    assert len(lines) == 14
    assert all(line.split()[-1].startswith(("w=", "l=", "c=")) for line in lines)
    assert not any("gm_cell" in line for line in lines)


def test_ladder_with_an_unknown_device_fails(tmp_path):
    path = tmp_path / "ladder.sp"
    path.write_text(".subckt ladder a b\nxc1 a b cap_cmim w=1u l=1u\nr1 a b 1k\n.ends ladder\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.ladder_capacitors(str(path))


def test_ladder_without_capacitors_fails(tmp_path):
    path = tmp_path / "ladder.sp"
    path.write_text(".subckt ladder a b\n.ends ladder\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.ladder_capacitors(str(path))


# gm cell

def write_gm_tables(directory, slope=50e-6, k3=0.3, delay=2e-9, c_in=7e-15, c_out=100e-15, gm_rout=300):
    vc = np.arange(0.4, 1.2001, 0.002)
    gm = 12.5e-6 + slope * (vc - 0.8)
    write_table(os.path.join(directory, "gm_sweep.txt"), ["v-sweep", "gm", "gmin", "gout", "ladder_cm"],
                np.column_stack([vc, gm, 1.01 * gm, gm / gm_rout, np.full_like(vc, 2e-3)]))
    vin = np.arange(-0.1, 0.1001, 0.002)
    iout = -2 * 12.5e-6 * vin * (1 - k3 * vin ** 2)
    write_table(os.path.join(directory, "gm_input.txt"), ["v-sweep", "iout"], np.column_stack([vin, iout]))
    freq = np.array([0.2e6, 0.4e6, 0.6e6, 0.8e6, 1e6])
    omega = 2 * math.pi * freq
    iac = -12.5e-6 * np.exp(-1j * omega * delay)
    iin = 1j * omega * c_in
    iouts = -(12.5e-6 / 200 + 1j * omega * c_out)
    rows = [[f] + complex_row([a, b, c]) for f, a, b, c in zip(freq, iac, iin, iouts)]
    write_table(os.path.join(directory, "gm_ac.txt"), ["frequency", "iac", "iac", "iin", "iin", "iouts", "iouts"], rows)


def test_gm_figures_of_a_known_cell(tmp_path):
    write_gm_tables(tmp_path)
    cell = model_bench.gm_figures(tmp_path, "vc_nominal = 0.8\n")
    assert cell["gm_nominal"] == pytest.approx(12.5e-6, rel=1e-6)
    assert cell["gm_slope"] == pytest.approx(50e-6, rel=1e-4)
    assert cell["gm_input_ratio"] == pytest.approx(1.01, rel=1e-6)
    assert cell["gm_rout"] == pytest.approx(300, rel=1e-4)
    assert cell["gm_rout_ac"] == pytest.approx(200, rel=1e-4)
    assert cell["k3"] == pytest.approx(0.3, rel=1e-3)
    assert cell["gm_delay"] == pytest.approx(2e-9, rel=1e-3)
    assert cell["c_unit_in"] == pytest.approx(7e-15, rel=1e-4)
    assert cell["c_unit_out"] == pytest.approx(100e-15, rel=1e-4)


def test_gm_figures_keep_the_sign_of_k3_and_the_delay(tmp_path):
    write_gm_tables(tmp_path, k3=-0.2, delay=-1e-9)
    cell = model_bench.gm_figures(tmp_path, "vc_nominal = 0.8\n")
    assert cell["k3"] == pytest.approx(-0.2, rel=1e-3)
    assert cell["gm_delay"] == pytest.approx(-1e-9, rel=1e-3)


def test_gm_figures_off_target_fail(tmp_path):
    write_gm_tables(tmp_path)
    with pytest.raises(model_bench.BenchError):
        model_bench.gm_figures(tmp_path, "vc_nominal = 0.9\n")


def test_gm_figures_without_vc_nominal_fail(tmp_path):
    write_gm_tables(tmp_path)
    with pytest.raises(model_bench.BenchError):
        model_bench.gm_figures(tmp_path, "vc_nominal failed\n")


def test_gm_figures_with_a_missing_table_fail(tmp_path):
    write_gm_tables(tmp_path)
    os.remove(os.path.join(tmp_path, "gm_ac.txt"))
    with pytest.raises(MeasureError):
        model_bench.gm_figures(tmp_path, "vc_nominal = 0.8\n")


def test_gm_figures_with_a_garbled_table_fail(tmp_path):
    write_gm_tables(tmp_path)
    with open(os.path.join(tmp_path, "gm_input.txt"), "a") as handle:
        handle.write(" 0.2 nan\n")
    with pytest.raises(MeasureError):
        model_bench.gm_figures(tmp_path, "vc_nominal = 0.8\n")


# Logs and parameter files

def test_echoed_value_is_read_and_a_missing_one_fails():
    assert model_bench.echoed("leak_x = -7.9e-13\n", "leak_x") == pytest.approx(-7.9e-13)
    with pytest.raises(model_bench.BenchError):
        model_bench.echoed("leak_int = 1e-12\n", "leak_x")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_parameters.txt"
    path.write_text("gm_nominal 1.25e-05\n")
    with pytest.raises(MeasureError):
        model_hd3.read_parameters(str(path))


def test_parameter_file_with_its_header_is_read(tmp_path):
    path = tmp_path / "model_parameters.txt"
    path.write_text("# Written by tools/model_bench.py (model bench) at corner tt\nvc_nominal 0.19\nk3 0.23\n")
    assert model_hd3.read_parameters(str(path)) == {"vc_nominal": 0.19, "k3": 0.23}


CELL = {"vc_nominal": 0.2, "gm_nominal": 12.0e-6, "gm_slope": 50e-6, "gm_curve": 0.0, "k3": 0.2}


def test_lock_point_gives_the_lock_gm():
    lock, target = model_duty.lock_point(CELL)
    assert target == pytest.approx(12.5e-6)
    assert lock == pytest.approx(0.21, abs=1e-3)
    assert model_duty.gm_at(CELL, lock) == pytest.approx(target, rel=1e-9)


def test_lock_point_out_of_reach_fails():
    with pytest.raises(MeasureError):
        model_duty.lock_point({**CELL, "gm_slope": 1e-6})


def test_duty_deck_sources_rise_in_time():
    text = model_duty.deck(CELL, 0.21)
    sources = [line for line in text.splitlines() if "pwl(" in line]
    assert len(sources) == 2 + len(model_duty.RELEASES)
    for line in sources:
        values = [float(field) for field in line.split("pwl(")[1].rstrip(")").split()]
        times = values[0::2]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_value_between_points_is_interpolated_and_past_the_end_fails():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 10.0, 30.0])
    assert model_duty.value_at(time, value, 1.5) == pytest.approx(20.0)
    assert model_duty.value_at(time, value, 1.0) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        model_duty.value_at(time, value, 2.5)
