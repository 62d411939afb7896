#!/usr/bin/env python3
"""Lock check of the ac bench from offset starts."""

import argparse
import os
import re
import sys

TOLERANCE_PCT = 0.2
FIGURES = ("f3db_mhz", "lock_residual_pct", "lock_runs")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
FOLDER = re.compile(r"^(\w+?)_lock_offset_(-?[0-9.]+)$")


class CheckError(Exception):
    pass


def read_run(folder):
    """The figures of one run, from the log of its command (tools/tuned_bench.py)."""
    found = {}
    for name in ("command.log",):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise CheckError(f"{path}: no such file")
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE.match(line.strip())
                if match and match.group(1) in FIGURES:
                    try:
                        found[match.group(1)] = float(match.group(2))
                    except ValueError:
                        raise CheckError(f"{path}: {match.group(1)} is not a number") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise CheckError(f"{folder}: no {', '.join(missing)}")
    return found


def collect(runs):
    """Runs by corner and start offset, from folders named CORNER_lock_offset_VALUE."""
    if not os.path.isdir(runs):
        raise CheckError(f"{runs}: no such folder")
    table = {}
    for entry in sorted(os.listdir(runs)):
        match = FOLDER.match(entry)
        if match:
            corner, offset = match.group(1), float(match.group(2))
            table.setdefault(corner, {})[offset] = read_run(os.path.join(runs, entry))
    if not table:
        raise CheckError(f"{runs}: no runs with a lock_offset")
    return table


def judge(by_offset, tolerance=TOLERANCE_PCT):
    """Deviation of f3db from each offset start against the fitted start, and whether all pass."""
    if 0.0 not in by_offset:
        raise CheckError("no run from the fitted start (lock_offset 0)")
    if len(by_offset) < 2:
        raise CheckError("no run from an offset start")
    reference = by_offset[0.0]["f3db_mhz"]
    if reference <= 0:
        raise CheckError("f3db from the fitted start is not positive")
    deviations = {offset: 100 * (figures["f3db_mhz"] / reference - 1)
                  for offset, figures in by_offset.items() if offset != 0.0}
    return deviations, all(abs(value) <= tolerance for value in deviations.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the bench's folder of a signoff sim with --at lock_offset=...")
    parser.add_argument("--corners", default="tt,ss_cold")
    args = parser.parse_args(argv)

    failed = False
    try:
        table = collect(args.runs)
        for corner in args.corners.split(","):
            if corner not in table:
                raise CheckError(f"no runs at {corner}")
            deviations, passed = judge(table[corner])
            for offset, figures in sorted(table[corner].items()):
                shift = "" if offset == 0.0 else f", {deviations[offset]:+.3f} % against the fitted start"
                print(f"lock_check: {corner} offset {offset * 1e3:+.0f} mV: f3db {figures['f3db_mhz']:.5f} MHz"
                      f"{shift}, residual {figures['lock_residual_pct']:.3f} %, {figures['lock_runs']:g} steps")
            print(f"lock_check: {corner} {'passed' if passed else 'FAILED'} (within {TOLERANCE_PCT} %)")
            failed = failed or not passed
    except CheckError as error:
        print(f"lock_check: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
