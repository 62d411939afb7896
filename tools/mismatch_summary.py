#!/usr/bin/env python3
"""Mismatch statistics of the ac bench."""

import argparse
import csv
import math
import os
import re
import sys

ROWS = {
    "f3db_mismatch": ("f3db", "MHz", 0.95, 1.05),
    "stopband_mismatch": ("stopband", "dB", 26.0, None),
}
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")


class SummaryError(Exception):
    pass


def read_samples(path):
    """Values of the mismatch rows by sample, from a values.csv that signoff wrote."""
    if not os.path.isfile(path):
        raise SummaryError(f"{path}: no such file")
    found = {row: {} for row in ROWS}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") not in ROWS:
                continue
            match = SAMPLE.match(record.get("where", ""))
            if not match:
                raise SummaryError(f"{path}: {record['row']} at '{record.get('where')}' is not a sample")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise SummaryError(f"{path}: {record['row']} at {record['where']} has no value") from None
            if not math.isfinite(value):
                raise SummaryError(f"{path}: {record['row']} at {record['where']} is not finite")
            found[record["row"]][int(match.group(2))] = value
    return found


def statistics(values, low, high):
    """Mean, sample sigma, the worst value against the limits, and the count outside them."""
    if len(values) < 2:
        raise SummaryError("fewer than two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))

    def margin(value):
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    worst = min(values, key=margin)
    outside = sum(1 for value in values if margin(value) < 0)
    return {"count": len(values), "mean": mean, "sigma": sigma, "min": min(values), "max": max(values),
            "worst": worst, "outside": outside}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of a signoff sim run of the ac bench with samples")
    parser.add_argument("--samples", type=int, default=100, help="samples the run must hold")
    args = parser.parse_args(argv)

    try:
        found = read_samples(args.values)
        for row, (name, unit, low, high) in ROWS.items():
            by_sample = found[row]
            missing = sorted(set(range(1, args.samples + 1)) - set(by_sample))
            if missing:
                raise SummaryError(f"{row}: {len(missing)} of {args.samples} samples have no value "
                                   f"(first {missing[0]})")
            result = statistics([by_sample[index] for index in sorted(by_sample)], low, high)
            limits = " to ".join(f"{limit:g}" for limit in (low, high) if limit is not None)
            print(f"{name} over {result['count']} samples: mean {result['mean']:.5g} {unit}, "
                  f"sigma {result['sigma']:.4g} {unit} ({100 * result['sigma'] / result['mean']:.3g} %), "
                  f"range {result['min']:.5g} to {result['max']:.5g}, worst {result['worst']:.5g}, "
                  f"{result['outside']} outside {'at least ' if high is None else ''}{limits} {unit}")
    except SummaryError as error:
        print(f"mismatch_summary: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
