#!/usr/bin/env python3
"""Filter measurements on ngspice wrdata tables."""

import argparse
import math
import os
import sys

import numpy as np

PASSBAND_EDGE_RATIO = 0.868
STOPBAND_START_HZ = 2.6e6


class MeasureError(Exception):
    pass


def read_table(path):
    """Read a wrdata table written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return names, data


def column(names, data, name):
    if name not in names:
        raise MeasureError(f"no column {name} in {' '.join(names)}")
    return data[:, names.index(name)]


def complex_column(names, data, name):
    """An AC vector is written as two columns of one name, real then imaginary."""
    places = [index for index, item in enumerate(names) if item == name]
    if len(places) != 2:
        raise MeasureError(f"no complex column {name} in {' '.join(names)}")
    return data[:, places[0]] + 1j * data[:, places[1]]


# AC response

def crossing(freq, gain_db, level):
    """First frequency where gain_db falls below level, interpolated on a log axis."""
    below = np.nonzero(gain_db < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError(f"the response never falls through {level:.2f} dB")
    index = below[0]
    f0, f1 = math.log10(freq[index - 1]), math.log10(freq[index])
    g0, g1 = gain_db[index - 1], gain_db[index]
    return 10 ** (f0 + (level - g0) * (f1 - f0) / (g1 - g0))


def ac_figures(freq, gain_db):
    """Return f3db (Hz), passband ripple (dB) and stopband attenuation (dB)."""
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies do not rise")
    reference = gain_db[0]
    f3db = crossing(freq, gain_db, reference - 3.0)

    passband = freq <= PASSBAND_EDGE_RATIO * f3db
    if np.count_nonzero(passband) < 5:
        raise MeasureError("fewer than five points in the passband")
    ripple = gain_db[passband].max() - gain_db[passband].min()

    stopband = freq >= STOPBAND_START_HZ
    if np.count_nonzero(stopband) < 5:
        raise MeasureError("fewer than five points above 2.6 MHz")
    attenuation = reference - gain_db[stopband].max()
    return f3db, ripple, attenuation


# Tones in a transient

def tone(time, value, freq, stop, periods):
    """Complex amplitude of one tone over whole periods ending at stop."""
    start = stop - periods / freq
    if start < time[0] or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s lies outside the record")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not rise")

    # Resample evenly, because ngspice steps are not uniform
    count = max(64 * periods, 4096)
    grid = np.linspace(start, stop, count, endpoint=False)
    samples = np.interp(grid, time, value)
    phasor = np.exp(-2j * math.pi * freq * grid)
    return 2.0 * np.mean(samples * phasor)


def decibel(ratio):
    if ratio <= 0:
        raise MeasureError("a tone amplitude is zero")
    return 20.0 * math.log10(ratio)


def load_transient(path, positive, negative):
    names, data = read_table(path)
    time = column(names, data, "time")
    return time, column(names, data, positive) - column(names, data, negative)


# Bench entry points

def bench_ac(directory):
    names, data = read_table(os.path.join(directory, "ac.txt"))
    freq = column(names, data, "frequency")
    out = complex_column(names, data, "v(outp,outn)") if "v(outp,outn)" in names else (
        complex_column(names, data, "v(outp)") - complex_column(names, data, "v(outn)"))
    stimulus = complex_column(names, data, "v(inp)") - complex_column(names, data, "v(inn)")
    gain_db = 20.0 * np.log10(np.abs(out) / np.abs(stimulus))
    f3db, ripple, attenuation = ac_figures(freq, gain_db)
    return {"f3db_mhz": f3db / 1e6, "ripple_db": ripple, "stopband_db": attenuation}


def edges(time, value, threshold, start=None, stop=None):
    """Times at which value crosses threshold, rising (+1) or falling (-1), interpolated."""
    high = value > threshold
    places = np.nonzero(high[1:] != high[:-1])[0]
    found = []
    for index in places:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        moment = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
        if (start is None or moment >= start) and (stop is None or moment <= stop):
            found.append((moment, 1 if v1 > v0 else -1))
    return found


def first_edge(found, direction, what):
    for moment, sense in found:
        if sense == direction:
            return moment
    raise MeasureError(f"{what} never {'rises' if direction > 0 else 'falls'}")


def logic_figures(time, ready, hold, chop, enable, stop):
    """Release and ready times after enable, and chop toggles over the last 10 us."""
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not rise")
    threshold = 0.5 * hold.max()
    if threshold <= 0:
        raise MeasureError("hold is never high")
    release = first_edge(edges(time, hold, threshold, start=enable), -1, "hold")
    ready_rise = first_edge(edges(time, ready, threshold, start=enable), 1, "ready")
    toggles = len(edges(time, chop, threshold, start=stop - 10e-6, stop=stop))
    return {"hold_us": (release - enable) * 1e6, "ready_us": (ready_rise - enable) * 1e6,
            "chop_toggles": toggles}


def bench_main(directory, stop, enable):
    path = os.path.join(directory, "main.txt")
    time, inp = load_transient(path, "v(inp)", "v(inn)")
    _, out = load_transient(path, "v(outp)", "v(outn)")
    gains = {}
    for freq in (200e3, 1e6, 3.2e6):
        periods = round(10e-6 * freq)
        gains[freq] = abs(tone(time, out, freq, stop, periods)) / abs(tone(time, inp, freq, stop, periods))
    figures = {"pass_db": decibel(gains[200e3]), "reject_db": decibel(gains[200e3] / gains[3.2e6]),
               "corner_db": decibel(gains[1e6] / gains[200e3])}

    names, data = read_table(os.path.join(directory, "main_logic.txt"))
    time = column(names, data, "time")
    figures.update(logic_figures(time, column(names, data, "v(ready)"),
                                 column(names, data, "v(xdut.hold)"),
                                 column(names, data, "v(xdut.chop)"), enable, stop))
    return figures


def bench_hd3(directory, stop, freq=100e3):
    time, out = load_transient(os.path.join(directory, "hd3.txt"), "v(outp)", "v(outn)")
    first = abs(tone(time, out, freq, stop, 1))
    third = abs(tone(time, out, 3 * freq, stop, 3))
    return {"hd3_dbc": decibel(third / first), "out_vpp": 2 * first}


# Designed ladder
# Doubly terminated third-order elliptic prototype from the ladder's Gm and capacitors, with its
# -3 dB frequency at 1.000 MHz. corner scales every pole and zero together.

LADDER_GM = 12.5e-6
LADDER_C1 = LADDER_C3 = 3.48e-12
LADDER_CL = 2.32e-12
LADDER_C2 = 0.235e-12


def ladder_gain(freq, corner=1.0):
    s = 2j * math.pi * np.asarray(freq, dtype=float) / corner
    resistance = 1 / LADDER_GM
    inductance = LADDER_CL / LADDER_GM ** 2
    z3 = 1 / (s * LADDER_C3 + 1 / resistance)
    zseries = 1 / (1 / (s * inductance) + s * LADDER_C2) + z3
    v1 = (2 / resistance) / (s * LADDER_C1 + 1 / resistance + 1 / zseries)
    return np.abs(v1 * z3 / zseries)


def corner_from_ratio(ratio, high, low):
    """Corner scale at which the designed ladder passes high against low by ratio."""
    def excess(corner):
        return ladder_gain(high, corner) / ladder_gain(low, corner) - ratio

    lower, upper = 0.7, 1.4
    if excess(lower) * excess(upper) > 0:
        raise MeasureError(f"a tone ratio of {ratio:.4g} lies outside corners {lower} to {upper}")
    for _ in range(60):
        middle = 0.5 * (lower + upper)
        if excess(lower) * excess(middle) <= 0:
            upper = middle
        else:
            lower = middle
    return 0.5 * (lower + upper)


def bench_wake(directory, enable, settled, low=500e3, high=1e6):
    """The 500 kHz amplitude 10 us after enable, and the corner then, against their settled values."""
    time, out = load_transient(os.path.join(directory, "wake.txt"), "v(outp)", "v(outn)")
    early_low = abs(tone(time, out, low, enable + 10e-6 + 1 / low, 1))
    final_low = abs(tone(time, out, low, settled, 2))

    # Corner from 1 MHz against 500 kHz, two periods centred 10 us after enable
    early_stop = enable + 11e-6
    early = corner_from_ratio(abs(tone(time, out, high, early_stop, 2)) / abs(tone(time, out, low, early_stop, 1)),
                              high, low)
    final = corner_from_ratio(abs(tone(time, out, high, settled, 4)) / abs(tone(time, out, low, settled, 2)),
                              high, low)
    return {"wake_error_db": abs(decibel(early_low / final_low)),
            "corner_error_pct": abs(early / final - 1) * 100, "corner_settled": final}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["ac", "main", "hd3", "wake"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--stop", type=float, help="end of the measuring window (s)")
    parser.add_argument("--enable", type=float, help="time of the enable edge (s)")
    args = parser.parse_args(argv)

    print(f"measure {args.bench} in {args.dir}", file=sys.stderr)
    if args.bench != "ac" and args.stop is None or args.bench in ("main", "wake") and args.enable is None:
        print(f"measure {args.bench}: --stop (and for main and wake --enable) is needed", file=sys.stderr)
        return 2
    try:
        if args.bench == "ac":
            figures = bench_ac(args.dir)
        elif args.bench == "main":
            figures = bench_main(args.dir, args.stop, args.enable)
        elif args.bench == "hd3":
            figures = bench_hd3(args.dir, args.stop)
        else:
            figures = bench_wake(args.dir, args.enable, args.stop)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
