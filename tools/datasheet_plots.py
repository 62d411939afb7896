#!/usr/bin/env python3
"""Plots of the datasheet."""

import argparse
import csv
import os
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, complex_column, read_table  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
HOT = ("tt", "ss_hot", "ff_hot")
SIZE = (6.0, 3.6)
DPI = 90


def figure():
    fig, axis = plt.subplots(figsize=SIZE)
    axis.grid(alpha=0.3)
    return fig, axis


def save(fig, out, name):
    path = os.path.join(out, name)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"datasheet_plots: wrote {path}", flush=True)


def ac_response(runs, out, source):
    fig, axis = figure()
    for corner in CORNERS:
        names, data = read_table(os.path.join(runs, "ac", corner, "ac.txt"))
        freq = column(names, data, "frequency")
        output = complex_column(names, data, "v(outp)") - complex_column(names, data, "v(outn)")
        stimulus = complex_column(names, data, "v(inp)") - complex_column(names, data, "v(inn)")
        axis.semilogx(freq, 20 * np.log10(np.abs(output) / np.abs(stimulus)), label=corner, lw=1)
    axis.set_xlim(1e5, 1e7)
    axis.set_ylim(-60, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title(f"AC response after tuning, five corners ({source})", fontsize=9)
    axis.legend(fontsize=8)
    save(fig, out, "ac_corners.png")


def f3db_mismatch(values, out, source):
    samples = []
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] == "f3db_mismatch":
                samples.append(float(record["value"]))
    if len(samples) < 2:
        raise MeasureError(f"{values}: fewer than two f3db_mismatch samples")
    fig, axis = figure()
    axis.hist(samples, bins=20, color="tab:blue")
    for limit in (0.95, 1.05):
        axis.axvline(limit, color="tab:red", lw=1)
    axis.set_xlabel("f3db (MHz)")
    axis.set_ylabel("samples")
    axis.set_title(f"f3db over {len(samples)} mismatch samples at tt ({source})", fontsize=9)
    save(fig, out, "f3db_mismatch.png")


def wake(runs, out, source, where):
    folder = os.path.join(runs, "wake", where)
    names, data = read_table(os.path.join(folder, "wake.txt"))
    time = column(names, data, "time")
    output = column(names, data, "v(outp)") - column(names, data, "v(outn)")
    control_names, control = read_table(os.path.join(folder, "wake_control.txt"))
    control_time = column(control_names, control, "time")
    vc = column(control_names, control, "v(xdut.vc)") - column(control_names, control, "v(vcm)")
    enable = 1031e-6
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    shown = time >= enable - 2e-6
    top.plot((time[shown] - enable) * 1e6, output[shown], lw=0.7)
    top.set_ylabel("output (V)")
    top.grid(alpha=0.3)
    shown = control_time >= enable - 2e-6
    bottom.plot((control_time[shown] - enable) * 1e6, vc[shown] * 1e3, lw=0.7)
    bottom.set_ylabel("vc - vcm (mV)")
    bottom.set_xlabel("time after enable (us)")
    bottom.grid(alpha=0.3)
    top.set_title(f"Wake-up after 1 ms of power-down at 105 C, {where.split('_temp')[0]} ({source})", fontsize=9)
    save(fig, out, "wake.png")


def acquire(runs, out, source):
    fig, axis = figure()
    for corner in CORNERS:
        names, data = read_table(os.path.join(runs, "acquire", corner, "acquire.txt"))
        axis.plot(column(names, data, "time") * 1e6, column(names, data, "v(vc)"), label=corner, lw=0.8)
    axis.set_xlabel("time after enable (us)")
    axis.set_ylabel("vc (V)")
    axis.set_title(f"Acquisition from an empty hold ({source})", fontsize=9)
    axis.legend(fontsize=8)
    save(fig, out, "acquire.png")


def model_hd3(folder, out, source):
    rows = []
    with open(os.path.join(folder, "hd3_model.csv"), newline="") as handle:
        for record in csv.DictReader(handle):
            rows.append((float(record["amplitude_mvpp"]), float(record["frequency_hz"]), float(record["hd3_dbc"])))
    if not rows:
        raise MeasureError(f"{folder}: no HD3 rows")
    fig, axis = figure()
    for frequency in sorted({row[1] for row in rows}):
        points = sorted((row[0], row[2]) for row in rows if row[1] == frequency)
        axis.plot([point[0] for point in points], [point[1] for point in points], "o-",
                  label=f"{frequency / 1e3:.0f} kHz")
    axis.set_xlabel("input (mVpp differential)")
    axis.set_ylabel("HD3 (dBc)")
    axis.set_title(f"HD3 of the Verilog-A model, tt ({source})", fontsize=9)
    axis.legend(fontsize=8)
    save(fig, out, "model_hd3.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/zamtune/spec", help="spec folder of a signoff run")
    parser.add_argument("--runs-name", default="signoff run, extracted gm cell and ladder")
    parser.add_argument("--mismatch", default="build/signoff/mismatch_100/spec/values.csv")
    parser.add_argument("--mismatch-name", default="make mismatch-100")
    parser.add_argument("--model-hd3", default="build/signoff/model_hd3/spec/model/tt")
    parser.add_argument("--model-hd3-name", default="make model-hd3")
    parser.add_argument("--wake", default="tt_temp_105", help="the wake run to plot")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)

    os.makedirs(args.out, exist_ok=True)
    try:
        ac_response(args.runs, args.out, args.runs_name)
        acquire(args.runs, args.out, args.runs_name)
        wake(args.runs, args.out, args.runs_name, args.wake)
        f3db_mismatch(args.mismatch, args.out, args.mismatch_name)
        model_hd3(args.model_hd3, args.out, args.model_hd3_name)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
