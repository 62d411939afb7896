"""Tests of the filter measurements."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def first_order(freq, corner):
    return 1.0 / (1.0 + 1j * freq / corner)


def write_ac(path, freq, response):
    with open(path, "w") as handle:
        handle.write(" frequency v(outp,outn) v(outp,outn) v(inp) v(inp) v(inn) v(inn)\n")
        for f, h in zip(freq, response):
            handle.write(f" {f:.8e} {h.real:.8e} {h.imag:.8e} 5e-1 0 -5e-1 0\n")


def write_tran(path, time, outp, outn, inp, inn):
    with open(path, "w") as handle:
        handle.write(" time v(outp) v(outn) v(inp) v(inn)\n")
        for row in zip(time, outp, outn, inp, inn):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# AC figures

def test_f3db_of_a_first_order_section():
    freq = np.logspace(3, 8, 501)
    gain_db = 20 * np.log10(np.abs(first_order(freq, 1.0e6)))
    f3db, _, _ = measure.ac_figures(freq, gain_db)
    assert f3db == pytest.approx(1.0e6, rel=0.01)


def test_f3db_tracks_a_doubled_corner():
    freq = np.logspace(3, 8, 501)
    gain_db = 20 * np.log10(np.abs(first_order(freq, 2.0e6)))
    f3db, _, _ = measure.ac_figures(freq, gain_db)
    assert f3db == pytest.approx(2.0e6, rel=0.01)


def test_ripple_of_a_known_dip():
    freq = np.logspace(3, 8, 801)
    gain_db = 20 * np.log10(np.abs(first_order(freq, 1.0e6)))
    dip = -0.7 * np.exp(-((np.log10(freq) - 5.0) / 0.1) ** 2)
    _, ripple, _ = measure.ac_figures(freq, gain_db + dip)
    flat, _, _ = measure.ac_figures(freq, gain_db)
    passband = freq <= measure.PASSBAND_EDGE_RATIO * flat
    expected = (gain_db + dip)[passband].max() - (gain_db + dip)[passband].min()
    assert ripple == pytest.approx(expected, abs=0.02)
    assert 0.7 < ripple < 2.5


@pytest.mark.parametrize("order", ["high_first", "high_last"])
def test_stopband_takes_the_worst_peak_in_either_order(order):
    freq = np.logspace(3, 8, 1001)
    gain_db = np.where(freq < 1e6, 0.0, -60.0)
    gain_db[freq < 1e6] = 0.0
    gain_db[(freq > 9e5) & (freq < 1.1e6)] = -3.5
    peaks = (3e6, 2e7) if order == "high_first" else (2e7, 3e6)
    gain_db[np.argmin(np.abs(freq - peaks[0]))] = -30.0
    gain_db[np.argmin(np.abs(freq - peaks[1]))] = -45.0
    _, _, attenuation = measure.ac_figures(freq, gain_db)
    assert attenuation == pytest.approx(30.0)


def test_stopband_is_positive_attenuation():
    freq = np.logspace(3, 8, 501)
    gain_db = 20 * np.log10(np.abs(first_order(freq, 1.0e5)))
    _, _, attenuation = measure.ac_figures(freq, gain_db)
    assert attenuation == pytest.approx(-20 * math.log10(abs(first_order(2.6e6, 1e5))), abs=0.1)


def test_ac_bench_reads_its_table(tmp_path):
    freq = np.logspace(3, 8, 501)
    write_ac(tmp_path / "ac.txt", freq, first_order(freq, 1.0e6))
    figures = measure.bench_ac(str(tmp_path))
    assert figures["f3db_mhz"] == pytest.approx(1.0, rel=0.01)


def test_response_that_never_falls_fails():
    freq = np.logspace(3, 8, 101)
    with pytest.raises(measure.MeasureError):
        measure.ac_figures(freq, np.zeros_like(freq))


def test_garbled_table_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "garbled_ac.txt"))


def test_short_row_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "short_row_tran.txt"))


def test_missing_file_fails(tmp_path):
    assert measure.main(["ac", "--dir", str(tmp_path)]) == 1


# Tones

def two_tone_record(tmp_path, gain_low, gain_high, step=2e-9, length=30e-6, jitter=True):
    rng = np.random.default_rng(7)
    time = np.arange(0.0, length, step)
    if jitter:
        time = np.sort(time + rng.uniform(0, step / 2, time.size))
        time[0] = 0.0
    source = 0.05 * np.sin(2 * np.pi * 200e3 * time) + 0.05 * np.sin(2 * np.pi * 3.2e6 * time + 0.3)
    out = (gain_low * 0.05 * np.sin(2 * np.pi * 200e3 * time - 0.4)
           + gain_high * 0.05 * np.sin(2 * np.pi * 3.2e6 * time + 1.1))
    write_tran(tmp_path / "main.txt", time, 0.6 + out / 2, 0.6 - out / 2, 0.6 + source / 2, 0.6 - source / 2)
    return time[-1]


def test_main_figures_of_known_gains(tmp_path):
    stop = two_tone_record(tmp_path, 1.0, 0.02)
    figures = measure.bench_main(str(tmp_path), stop)
    assert figures["pass_db"] == pytest.approx(0.0, abs=0.05)
    assert figures["reject_db"] == pytest.approx(-20 * math.log10(0.02), abs=0.2)


def test_main_catches_half_gain_and_a_swapped_sign(tmp_path):
    stop = two_tone_record(tmp_path, 0.5, 0.5)
    figures = measure.bench_main(str(tmp_path), stop)
    assert figures["pass_db"] == pytest.approx(-6.02, abs=0.05)
    assert figures["reject_db"] == pytest.approx(0.0, abs=0.1)

    stop = two_tone_record(tmp_path, 0.02, 1.0)
    figures = measure.bench_main(str(tmp_path), stop)
    assert figures["reject_db"] == pytest.approx(20 * math.log10(0.02), abs=0.2)


def test_hd3_of_a_known_harmonic(tmp_path):
    time = np.arange(0.0, 25e-6, 5e-9)
    out = 0.2 * np.sin(2 * np.pi * 100e3 * time) + 0.002 * np.sin(2 * np.pi * 300e3 * time + 0.5) \
        + 0.02 * np.sin(2 * np.pi * 200e3 * time)
    write_tran(tmp_path / "hd3.txt", time, 0.6 + out / 2, 0.6 - out / 2, time * 0, time * 0)
    figures = measure.bench_hd3(str(tmp_path), time[-1])
    assert figures["hd3_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures["out_vpp"] == pytest.approx(0.4, rel=0.01)


@pytest.mark.parametrize("early, expected", [(0.9, 0.915), (1.1, 0.828)])
def test_wake_error_in_both_directions(tmp_path, early, expected):
    time = np.arange(0.0, 60e-6, 4e-9)
    amplitude = np.where(time < 20e-6, early, 1.0) * 0.1
    out = amplitude * np.sin(2 * np.pi * 500e3 * time)
    write_tran(tmp_path / "wake.txt", time, 0.6 + out / 2, 0.6 - out / 2, time * 0, time * 0)
    figures = measure.bench_wake(str(tmp_path), enable=0.0, settled=time[-1])
    assert figures["wake_error_db"] == pytest.approx(expected, abs=0.01)


def test_window_outside_the_record_fails(tmp_path):
    stop = two_tone_record(tmp_path, 1.0, 0.1, length=5e-6)
    with pytest.raises(measure.MeasureError):
        measure.bench_main(str(tmp_path), stop)


def test_missing_window_argument_fails(tmp_path):
    two_tone_record(tmp_path, 1.0, 0.1)
    assert measure.main(["main", "--dir", str(tmp_path)]) == 2
