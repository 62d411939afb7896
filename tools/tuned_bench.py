#!/usr/bin/env python3
"""The ac, noise and hd3 benches: the tuning loop locked until settled, then the ladder at its vc.

signoff runs this once for each corner and sample, as a command bench. It runs benches/lock.sp,
the tuning loop and its biases alone, until the lock has settled, and then the bench's own deck,
which holds the same circuit followed by the ladder, with the ladder's vc at the locked value
moved with vcm at rest (vladder_rest). The ladder is idle through the lock, and a deck that carried
it took 100 s for the first 4.5 us of the lock at tt, against 31 s without it (extracted gm cell).
"""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, bench_ac, bench_hd3  # noqa: E402
from ngspice_run import ROOT, BenchError, echoed, include_lines, run_deck, signoff_environment  # noqa: E402
from ngspice_run import write_spiceinit  # noqa: E402

DECKS = {"ac": "benches/ac.sp", "noise": "benches/noise.sp", "hd3": "benches/hd3.sp"}
LOCK_DECK = "benches/lock.sp"
LOCK_FIGURES = ("lock_runs", "lock_residual_pct", "vc_locked", "vcm_locked", "lift_start_error_mv",
                "lock_vc", "lock_lift", "lock_vcm", "lock_centre", "lock_top", "lock_bottom", "lock_vdd",
                "lock_celsius", "vcm_at_rest", "vladder_rest")
HD3_STOP = 20e-6

def header_parameters(path):
    """Names that the header gives as .param lines (the supply and any --at parameter)."""
    with open(path) as handle:
        return set(re.findall(r"^\.param\s+(\w+)\s*=", handle.read(), re.MULTILINE | re.IGNORECASE))


def deck_text(path, environment, given, extra=""):
    """The deck at PATH after the header and the cells, with its own defaults of given parameters dropped."""
    with open(os.path.join(ROOT, path)) as handle:
        title, _, body = handle.read().partition("\n")
    kept = []
    for line in body.splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=", line, re.IGNORECASE)
        if match and match.group(1).lower() in given:
            kept.append(f"* {line.strip()} (given ahead of the deck)")
        else:
            kept.append(line)
    return f"{title}\n{include_lines(environment)}{extra}" + "\n".join(kept) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(DECKS))
    arguments = parser.parse_args(argv)
    tag = arguments.bench

    try:
        environment = signoff_environment()
    except KeyError as missing:
        print(f"{tag}: {missing} is not set; run the bench through signoff", file=sys.stderr)
        return 2
    directory = environment["directory"]

    try:
        write_spiceinit(directory)
        given = {name.lower() for name in header_parameters(environment["header"])}

        # Lock until settled, without the ladder
        output = run_deck(directory, "lock", deck_text(LOCK_DECK, environment, given), tag)
        lock = {name: echoed(output, name) for name in LOCK_FIGURES}
        for name in LOCK_FIGURES:
            print(f"{name} = {lock[name]:.7g}")

        # The bench's deck at the locked vc
        extra = f".param vladder={lock['vladder_rest']:.7f}\n"
        output = run_deck(directory, tag, deck_text(DECKS[tag], environment, given | {"vladder"}, extra), tag)
        if tag == "ac":
            figures = bench_ac(directory)
        elif tag == "hd3":
            figures = bench_hd3(directory, HD3_STOP)
        else:
            figures = {"noise_uvrms": echoed(output, "noise_uvrms")}
    except (BenchError, MeasureError, OSError) as error:
        print(f"{tag}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
