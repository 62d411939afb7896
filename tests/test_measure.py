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

def write_logic(path, time, ready, hold, chop):
    with open(path, "w") as handle:
        handle.write(" time v(ready) v(xdut.hold) v(xdut.chop)\n")
        for row in zip(time, ready, hold, chop):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def logic_record(time, enable=1e-6, release=2.25e-6, ready=3.25e-6, chop_period=4e-6, vdd=1.2):
    hold = np.where(time < release + enable, vdd, 0.0)
    ready_level = np.where(time < ready + enable, 0.0, vdd)
    phase = np.clip(time - (enable + ready + 1e-6), 0, None)
    chop = np.where((time > enable + ready + 1e-6) & (np.floor(phase / (chop_period / 2)) % 2 == 0), vdd, 0.0)
    return ready_level, hold, chop


def three_tone_record(tmp_path, gain_low, gain_corner, gain_high, step=2e-9, length=30e-6, jitter=True):
    rng = np.random.default_rng(7)
    time = np.arange(0.0, length, step)
    if jitter:
        time = np.sort(time + rng.uniform(0, step / 2, time.size))
        time[0] = 0.0
    source = (0.08 * np.sin(2 * np.pi * 200e3 * time) + 0.06 * np.sin(2 * np.pi * 1e6 * time + 0.2)
              + 0.06 * np.sin(2 * np.pi * 3.2e6 * time + 0.3))
    out = (gain_low * 0.08 * np.sin(2 * np.pi * 200e3 * time - 0.4)
           + gain_corner * 0.06 * np.sin(2 * np.pi * 1e6 * time - 1.6)
           + gain_high * 0.06 * np.sin(2 * np.pi * 3.2e6 * time + 1.1))
    write_tran(tmp_path / "main.txt", time, 0.6 + out / 2, 0.6 - out / 2, 0.6 + source / 2, 0.6 - source / 2)
    write_logic(tmp_path / "main_logic.txt", time, *logic_record(time))
    return time[-1]


def test_main_figures_of_known_gains(tmp_path):
    print("main: three tones of known gain")
    stop = three_tone_record(tmp_path, 1.0, 0.708, 0.02)
    figures = measure.bench_main(str(tmp_path), stop, 1e-6)
    assert figures["pass_db"] == pytest.approx(0.0, abs=0.05)
    assert figures["reject_db"] == pytest.approx(-20 * math.log10(0.02), abs=0.2)
    assert figures["corner_db"] == pytest.approx(-3.0, abs=0.05)


def test_main_catches_half_gain_and_a_swapped_sign(tmp_path):
    print("main: half gain, then the tones swapped")
    stop = three_tone_record(tmp_path, 0.5, 0.5, 0.5)
    figures = measure.bench_main(str(tmp_path), stop, 1e-6)
    assert figures["pass_db"] == pytest.approx(-6.02, abs=0.05)
    assert figures["reject_db"] == pytest.approx(0.0, abs=0.1)
    assert figures["corner_db"] == pytest.approx(0.0, abs=0.05)

    stop = three_tone_record(tmp_path, 0.02, 1.0, 1.0)
    figures = measure.bench_main(str(tmp_path), stop, 1e-6)
    assert figures["reject_db"] == pytest.approx(20 * math.log10(0.02), abs=0.2)
    assert figures["corner_db"] == pytest.approx(-20 * math.log10(0.02), abs=0.2)


def test_main_corner_tone_of_a_shifted_ladder(tmp_path):
    print("main: corner tone of the designed ladder at 0.95 and 1.05 of corner")
    for corner, expected in ((0.95, -4.25), (1.05, -1.67)):
        gains = measure.ladder_gain([200e3, 1e6, 3.2e6], corner)
        stop = three_tone_record(tmp_path, *gains)
        figures = measure.bench_main(str(tmp_path), stop, 1e-6)
        assert figures["corner_db"] == pytest.approx(expected, abs=0.03)


def test_logic_figures_of_a_known_sequence():
    print("main: release, ready and chop of a known sequence")
    time = np.linspace(0, 45e-6, 45001)
    figures = measure.logic_figures(time, *logic_record(time), enable=1e-6, stop=45e-6)
    assert figures["hold_us"] == pytest.approx(2.25, abs=0.002)
    assert figures["ready_us"] == pytest.approx(3.25, abs=0.002)
    assert figures["chop_toggles"] == 5


def test_logic_takes_the_first_release_in_either_order():
    print("main: the first of two releases counts")
    time = np.linspace(0, 45e-6, 45001)
    ready, hold, chop = logic_record(time)
    twice = hold.copy()
    twice[(time > 5e-6) & (time < 6e-6)] = 1.2
    figures = measure.logic_figures(time, ready, twice, chop, enable=1e-6, stop=45e-6)
    assert figures["hold_us"] == pytest.approx(2.25, abs=0.002)
    late = np.where(time < 7e-6, 1.2, 0.0)
    late[(time > 2e-6) & (time < 3e-6)] = 0.0
    figures = measure.logic_figures(time, ready, late, chop, enable=1e-6, stop=45e-6)
    assert figures["hold_us"] == pytest.approx(1.0, abs=0.002)


def test_ready_that_never_rises_fails():
    print("main: ready stuck low")
    time = np.linspace(0, 45e-6, 4501)
    ready, hold, chop = logic_record(time)
    with pytest.raises(measure.MeasureError):
        measure.logic_figures(time, ready * 0, hold, chop, enable=1e-6, stop=45e-6)


def test_main_without_its_logic_table_fails(tmp_path):
    print("main: missing logic table")
    stop = three_tone_record(tmp_path, 1.0, 0.7, 0.02)
    os.remove(tmp_path / "main_logic.txt")
    assert measure.main(["main", "--dir", str(tmp_path), "--enable", "1e-6", "--stop", str(stop)]) == 1


def test_main_with_a_garbled_logic_table_fails(tmp_path):
    print("main: garbled logic table")
    stop = three_tone_record(tmp_path, 1.0, 0.7, 0.02)
    with open(tmp_path / "main_logic.txt", "a") as handle:
        handle.write(" 4.6e-05 1.2 zero 0\n")
    assert measure.main(["main", "--dir", str(tmp_path), "--enable", "1e-6", "--stop", str(stop)]) == 1


def test_hd3_of_a_known_harmonic(tmp_path):
    time = np.arange(0.0, 25e-6, 5e-9)
    out = 0.2 * np.sin(2 * np.pi * 100e3 * time) + 0.002 * np.sin(2 * np.pi * 300e3 * time + 0.5) \
        + 0.02 * np.sin(2 * np.pi * 200e3 * time)
    write_tran(tmp_path / "hd3.txt", time, 0.6 + out / 2, 0.6 - out / 2, time * 0, time * 0)
    figures = measure.bench_hd3(str(tmp_path), time[-1])
    assert figures["hd3_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures["out_vpp"] == pytest.approx(0.4, rel=0.01)


def wake_record(tmp_path, early_scale, early_corner, settled_corner=1.0, length=40e-6):
    time = np.arange(0.0, length, 4e-9)
    early = time < 20e-6
    corner = np.where(early, early_corner, settled_corner)
    gain_low = measure.ladder_gain(500e3, corner) * np.where(early, early_scale, 1.0)
    gain_high = measure.ladder_gain(1e6, corner) * np.where(early, early_scale, 1.0)
    out = 0.05 * gain_low * np.sin(2 * np.pi * 500e3 * time) + 0.05 * gain_high * np.sin(2 * np.pi * 1e6 * time + 0.7)
    write_tran(tmp_path / "wake.txt", time, 0.6 + out / 2, 0.6 - out / 2, time * 0, time * 0)
    return time[-1]


@pytest.mark.parametrize("early, expected", [(0.9, 0.915), (1.1, 0.828)])
def test_wake_error_in_both_directions(tmp_path, early, expected):
    print(f"wake: amplitude {early} of settled")
    stop = wake_record(tmp_path, early, 1.0)
    figures = measure.bench_wake(str(tmp_path), enable=0.0, settled=stop)
    assert figures["wake_error_db"] == pytest.approx(expected, abs=0.01)
    assert figures["corner_error_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("early_corner, settled_corner", [(0.97, 1.0), (1.03, 1.0), (1.0, 0.97), (1.0, 1.03)])
def test_wake_corner_error_in_both_orders(tmp_path, early_corner, settled_corner):
    print(f"wake: corner {early_corner} early against {settled_corner} settled")
    stop = wake_record(tmp_path, 1.0, early_corner, settled_corner)
    figures = measure.bench_wake(str(tmp_path), enable=0.0, settled=stop)
    expected = abs(early_corner / settled_corner - 1) * 100
    assert figures["corner_error_pct"] == pytest.approx(expected, abs=0.02)
    assert figures["corner_settled"] == pytest.approx(settled_corner, abs=1e-3)


def test_wake_corner_ignores_a_flat_gain_error(tmp_path):
    print("wake: a flat 10% gain error early moves no corner")
    stop = wake_record(tmp_path, 0.9, 1.02, 1.0)
    figures = measure.bench_wake(str(tmp_path), enable=0.0, settled=stop)
    assert figures["corner_error_pct"] == pytest.approx(2.0, abs=0.02)


def test_wake_with_no_corner_tone_fails(tmp_path):
    print("wake: the 1 MHz tone missing")
    time = np.arange(0.0, 40e-6, 4e-9)
    out = 0.05 * np.sin(2 * np.pi * 500e3 * time)
    write_tran(tmp_path / "wake.txt", time, 0.6 + out / 2, 0.6 - out / 2, time * 0, time * 0)
    assert measure.main(["wake", "--dir", str(tmp_path), "--enable", "0", "--stop", str(time[-1])]) == 1


def test_window_outside_the_record_fails(tmp_path):
    stop = three_tone_record(tmp_path, 1.0, 0.7, 0.1, length=5e-6)
    with pytest.raises(measure.MeasureError):
        measure.bench_main(str(tmp_path), stop, 1e-6)


def test_missing_window_argument_fails(tmp_path):
    three_tone_record(tmp_path, 1.0, 0.7, 0.1)
    assert measure.main(["main", "--dir", str(tmp_path), "--stop", "30e-6"]) == 2
