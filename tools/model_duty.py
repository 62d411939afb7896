#!/usr/bin/env python3
"""Duty-cycle sequence of the Verilog-A model."""

import argparse
import bisect
import math
import os
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, read_table  # noqa: E402
from model_hd3 import read_parameters  # noqa: E402

VCM = 0.64
VDD = 1.2
EDGE = 10e-9
SETTLED = 10e-6
POWERDOWN = 1e-3
ACTIVE = 20e-6
CYCLES = 100
SAMPLE = 10e-6
ACTIVE_STEP = 0.5e-6
MAX_STEP = 50e-6
FCLK = 4e6
CSC = 1.5625e-12
RELEASES = {8: 2.3e-6, 24: 6.3e-6, 63: 16e-6}


def gm_at(parameters, u):
    # Evaluate the model's Gm law, floor included
    delta = u - parameters["vc_nominal"]
    gm = parameters["gm_nominal"] + parameters["gm_slope"] * delta + parameters.get("gm_curve", 0) * delta * delta
    floor = parameters.get("gm_floor", 1e-6)
    return 0.5 * (gm + floor + math.sqrt((gm - floor) ** 2 + floor * floor))


def lock_point(parameters):
    target = 2 * parameters.get("fclk", FCLK) * parameters.get("csc", CSC)
    low, high = parameters["vc_nominal"] - 0.3, parameters["vc_nominal"] + 0.3
    if not gm_at(parameters, low) < target < gm_at(parameters, high):
        raise MeasureError("Gm does not cross its lock value within 0.3 V of vc_nominal")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if gm_at(parameters, middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high), target


def enables():
    return [SETTLED + cycle * (POWERDOWN + ACTIVE) + POWERDOWN for cycle in range(CYCLES)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def deck(parameters, lock):
    starts = enables()
    stop = starts[-1] + ACTIVE

    # Hold en high for the settled lock, then cycle it
    enable = [(0, VDD), (SETTLED, VDD), (SETTLED + EDGE, 0)]
    for start in starts:
        enable += [(start, 0), (start + EDGE, VDD), (start + ACTIVE, VDD), (start + ACTIVE + EDGE, 0)]

    # Raise released after its count and drop it with en
    released = {}
    for count, delay in RELEASES.items():
        points = [(0, VDD), (SETTLED, VDD), (SETTLED + EDGE, 0)]
        for start in starts:
            points += [(start + delay, 0), (start + delay + EDGE, VDD), (start + ACTIVE, VDD),
                       (start + ACTIVE + EDGE, 0)]
        released[count] = points

    # Bound the step while active
    # ngspice has one maximum step for the whole run, so a flat source with points every 0.5 us
    # holds the active step down and lands on every sample time, while power-down runs at 50 us.
    marks = [(0, 0)]
    for start in starts:
        times = [start + ACTIVE_STEP * index for index in range(int(round(ACTIVE / ACTIVE_STEP)) + 1)]
        times += [start + SAMPLE] + [start + delay for delay in RELEASES.values()]
        marks += [(time, 0) for time in sorted(set(times))]

    model = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    lines = ["model: duty-cycle sequence", f"vcmref vcm 0 {VCM}", f"venable en 0 {pwl(enable)}",
             f"vmark mark 0 {pwl(marks)}", f".model zamtune_model zamtune {model}", ""]
    for count, points in released.items():
        lines += [
            f"* wake_count {count}",
            f"vreleased{count} released{count} 0 {pwl(points)}",
            f"rp{count} vcm ip{count} 1k",
            f"rn{count} vcm in{count} 1k",
            f"n{count} ip{count} in{count} op{count} on{count} vc{count} vcm en released{count} zamtune_model",
            f"clp{count} op{count} 0 200f",
            f"cln{count} on{count} 0 200f",
            "",
        ]
    lines += [".ic " + " ".join(f"v(vc{count})={VCM + lock:.9g}" for count in RELEASES)]
    lets = [f"let u{count} = v(vc{count}) - v(vcm)" for count in RELEASES]
    lines += [".options reltol=1e-5", ".control", f"tran 1u {stop:.9g} 0 {MAX_STEP:.3g}",
              "set wr_singlescale", "set wr_vecnames"] + lets
    lines += [f"wrdata duty.txt v(en) {' '.join(f'u{count} v(released{count})' for count in RELEASES)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def value_at(time, value, instant):
    index = bisect.bisect_left(time, instant)
    if index >= len(time):
        raise MeasureError(f"the run ends before {instant * 1e3:.4f} ms")
    if index == 0 or time[index] == instant:
        return value[index]
    weight = (instant - time[index - 1]) / (time[index] - time[index - 1])
    return value[index - 1] + weight * (value[index] - value[index - 1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a model bench run folder, with model_parameters.txt and .spiceinit")
    arguments = parser.parse_args()

    try:
        parameters = read_parameters(os.path.join(arguments.run, "model_parameters.txt"))
        lock, target = lock_point(parameters)
        path = os.path.abspath(os.path.join(arguments.run, "duty.sp"))
        with open(path, "w") as handle:
            handle.write(deck(parameters, lock))

        # Run the sequence
        print(f"model_duty: running {path}, {CYCLES} cycles", flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(os.path.join(arguments.run, "duty.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", path], cwd=arguments.run, stdout=log, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        if result.returncode != 0:
            raise MeasureError(f"ngspice exited with {result.returncode}")
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

        # Read the corner error and the held vc
        table, data = read_table(os.path.join(arguments.run, "duty.txt"))
        time = column(table, data, "time")
        starts = enables()
        print(f"lock_vc_mv = {lock * 1e3:.4f}")
        for count in RELEASES:
            control = column(table, data, f"u{count}")
            errors = [(gm_at(parameters, value_at(time, control, start + SAMPLE)) / target - 1) * 100
                      for start in starts]
            held = [value_at(time, control, start) - lock for start in starts]
            worst = max(range(CYCLES), key=lambda index: abs(errors[index]))
            print(f"count{count}_corner_error_first_pct = {errors[0]:.4f}")
            print(f"count{count}_corner_error_last_pct = {errors[-1]:.4f}")
            print(f"count{count}_corner_error_worst_pct = {errors[worst]:.4f} (cycle {worst + 1})")
            print(f"count{count}_held_drift_first_mv = {held[0] * 1e3:.4f}")
            print(f"count{count}_held_drift_last_mv = {held[-1] * 1e3:.4f}")
            print(f"count{count}_held_drift_worst_mv = {max(held, key=abs) * 1e3:.4f}")
        print(f"points = {len(time)}")
        print(f"cpu_s = {cpu:.2f}")
    except (MeasureError, OSError, ValueError) as error:
        print(f"model_duty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
