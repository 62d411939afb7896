#!/usr/bin/env python3
"""HD3 of the Verilog-A model against input amplitude."""

import argparse
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, decibel, read_table, tone  # noqa: E402

AMPLITUDES_MVPP = (50, 100, 200, 300, 400)
FREQUENCIES_HZ = (100e3, 300e3)
VCM = 0.64
SETTLE = 10e-6
PERIODS = 2


def read_parameters(path):
    parameters = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith("#"):
                continue
            name, value = line.split()
            parameters[name] = float(value)
    if "vc_nominal" not in parameters or "k3" not in parameters:
        raise MeasureError(f"{path}: not a model parameter file")
    return parameters


def deck(parameters):
    model = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    stop = SETTLE + PERIODS / min(FREQUENCIES_HZ)
    lines = ["model: HD3 against amplitude", f".param vcm={VCM}", "vcmref vcm 0 {vcm}",
             f"vctl vc 0 {VCM + parameters['vc_nominal']}", "venable en 0 1.2", "vreleased released 0 0",
             f".model zamtune_model zamtune {model}", ""]
    names = []
    for frequency in FREQUENCIES_HZ:
        for amplitude in AMPLITUDES_MVPP:
            tag = f"a{amplitude}f{int(frequency / 1e3)}"
            peak = amplitude * 1e-3 / 2
            lines += [
                f"* {amplitude} mVpp at {frequency / 1e3:.0f} kHz",
                f"vs{tag} s{tag} 0 sin(0 {peak} {frequency})",
                f"ep{tag} dp{tag} vcm s{tag} 0 0.5",
                f"en{tag} dn{tag} vcm s{tag} 0 -0.5",
                f"rp{tag} dp{tag} ip{tag} 1k",
                f"rn{tag} dn{tag} in{tag} 1k",
                f"n{tag} ip{tag} in{tag} op{tag} on{tag} vc vcm en released zamtune_model",
                f"clp{tag} op{tag} 0 200f",
                f"cln{tag} on{tag} 0 200f",
                "",
            ]
            names.append((tag, amplitude, frequency))
    lets = [f"let d{tag} = v(op{tag}) - v(on{tag})" for tag, _, _ in names]
    lines += [".options reltol=1e-5",
              ".control", f"tran 1n {stop} 0 2n", "set wr_singlescale", "set wr_vecnames"] + lets
    lines += [f"wrdata hd3.txt {' '.join('d' + tag for tag, _, _ in names)}", ".endc", ".end", ""]
    return "\n".join(lines), names, stop


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a model bench run folder, with model_parameters.txt and .spiceinit")
    arguments = parser.parse_args()

    try:
        parameters = read_parameters(os.path.join(arguments.run, "model_parameters.txt"))
        text, names, stop = deck(parameters)
        path = os.path.abspath(os.path.join(arguments.run, "hd3.sp"))
        with open(path, "w") as handle:
            handle.write(text)
        print(f"model_hd3: running {path}", flush=True)
        with open(os.path.join(arguments.run, "hd3.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", path], cwd=arguments.run, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise MeasureError(f"ngspice exited with {result.returncode}")

        table, data = read_table(os.path.join(arguments.run, "hd3.txt"))
        time = column(table, data, "time")
        rows = ["amplitude_mvpp,frequency_hz,hd3_dbc"]
        for tag, amplitude, frequency in names:
            value = column(table, data, "d" + tag)
            first = abs(tone(time, value, frequency, stop, PERIODS * int(round(frequency / min(FREQUENCIES_HZ)))))
            third = abs(tone(time, value, 3 * frequency, stop, 3 * PERIODS * int(round(frequency / min(FREQUENCIES_HZ)))))
            print(f"hd3_{amplitude}mvpp_{frequency / 1e3:.0f}khz_dbc = {decibel(third / first):.2f}")
            rows.append(f"{amplitude},{frequency:g},{decibel(third / first):.3f}")
        with open(os.path.join(arguments.run, "hd3_model.csv"), "w") as handle:
            handle.write("\n".join(rows) + "\n")
    except (MeasureError, OSError, ValueError) as error:
        print(f"model_hd3: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
