#!/usr/bin/env python3
"""Run benches at the crossings of the specification's ranges."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

# Conditions between the locked corners
# Each pairs a transistor corner with a supply, a temperature and passives that the locked
# corners never combine with it.
CROSSINGS = {
    "ss_cold_hv": ("ss", 1.32, -40, "wcs"),
    "ss_hot_hv": ("ss", 1.32, 105, "wcs"),
    "ff_hot_lv": ("ff", 1.08, 105, "bcs"),
    "ff_cold_lv": ("ff", 1.08, -40, "bcs"),
    "ss_bcs_cold": ("ss", 1.08, -40, "bcs"),
    "ss_bcs_hot": ("ss", 1.08, 105, "bcs"),
    "ff_wcs_cold": ("ff", 1.32, -40, "wcs"),
    "ff_wcs_hot": ("ff", 1.32, 105, "wcs"),
}

CONFIG = "signoff/zamtune.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def bench_key(bench, key):
    """Return one key of a bench in the configuration, or None."""
    text = Path(CONFIG).read_text()
    for block in text.split("[[bench]]")[1:]:
        name = re.search(r'^name\s*=\s*"([^"]+)"', block, re.M)
        if name and name.group(1) == bench:
            found = re.search(rf'^{key}\s*=\s*"([^"]+)"', block, re.M)
            return found.group(1) if found else None
    raise SystemExit(f"crossings: no bench {bench} in {CONFIG}")


def bench_post(bench):
    """Return the post command of a bench in the configuration, or None."""
    return bench_key(bench, "post")


def bench_command(bench):
    """Return the command of a command bench in the configuration, or None for a deck."""
    return bench_key(bench, "command")


def rows():
    """Return the rows of the configuration and its include, by figure."""
    config = tomllib.loads(Path(CONFIG).read_text())
    found = list(config.get("spec", []))
    if "include" in config:
        found += tomllib.loads(Path(config["include"]).read_text()).get("spec", [])
    by_figure = {}
    for row in found:
        if row.get("samples") or row.get("stretch"):
            continue
        by_figure.setdefault(row["figure"], []).append(row)
    return by_figure


def judge(row, value):
    """Return met or missed for a value against a row's limits."""
    low, high = row.get("min"), row.get("max")
    if low is not None and value < low or high is not None and value > high:
        return "missed"
    return "met"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = f" {row['unit']}" if row.get("unit") else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    return f"at most {high:g}{unit}"


def write_table(path, entries, command):
    """Write the judged figures as a reStructuredText list table."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Crossing",
             "     - Figure", "     - Value", "     - Limit", "     - Status"]
    for entry in entries:
        lines.append(f"   * - {entry[0]}")
        lines.extend(f"     - {cell}" for cell in entry[1:])
    lines += ["", f"Written by ``{command}``.", ""]
    Path(path).write_text("\n".join(lines))
    print(f"crossings: table written to {path}", flush=True)


def typical_deck(bench, command=None):
    """Have signoff write the bench's deck (or, for a command bench, its header) at tt, and
    return its folder."""
    print(f"crossings: {bench} at tt through signoff sim", flush=True)
    # A row missed at tt makes signoff sim exit 1, and its deck still serves
    status = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0"],
                            stdout=subprocess.DEVNULL).returncode
    run = Path(f"build/signoff/zamtune.sim.{bench}/spec/{bench}/tt")
    if not (run / ("header.spice" if command else "run.sp")).is_file():
        raise SystemExit(f"crossings: signoff wrote no deck in {run} (exit status {status})")
    if status:
        print(f"crossings: signoff sim {bench} exited with status {status} at tt; "
              "its deck is run at the crossings as written", flush=True)
    return run


def retarget(deck, process, vdd, temp, passives):
    """Return the deck text with its models, supply and temperature moved."""
    lines = []
    for line in deck.splitlines():
        lower = line.lower()
        if lower.startswith(".lib") and "cornermos" in lower:
            line = re.sub(r"mos_\w+", f"mos_{process}", line)
        elif lower.startswith(".lib") and "cornerdio" in lower:
            line = re.sub(r"dio_\w+", f"dio_{process}", line)
        elif lower.startswith(".lib") and re.search(r"corner(res|cap|hbt)", lower):
            line = re.sub(r"(res|cap|hbt)_\w+", rf"\1_{passives}", line)
        elif lower.startswith(".temp"):
            line = f".temp {temp}"
        elif lower.startswith(".param vdd="):
            line = f".param vdd={vdd}"
        elif line.startswith("* run at"):
            line = f"* run at {process}, {vdd} V, {temp} C, passives {passives}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def start_only(deck, stop="50n"):
    """Return the deck text with its control block cut after its set-up and a short transient.

    The set-up is every line before the first analysis or loop, so that the deck's own
    parameters, options and resets still apply to its first operating point.
    """
    lines = deck.splitlines()
    if ".control" not in [line.strip().lower() for line in lines]:
        raise SystemExit("crossings: the deck has no control block")
    out = []
    inside = False
    for line in lines:
        word = line.strip().lower()
        if word == ".control":
            inside = True
            out.append(line)
            continue
        if inside and re.match(r"^(tran|op|ac|noise|dc|repeat|while|dowhile)\b", word):
            out += [f"tran 1n {stop}", 'echo "start = 1"', ".endc", ".end"]
            return "\n".join(out) + "\n"
        out.append(line)
    raise SystemExit("crossings: the deck's control block has no analysis")


def run_command_crossing(command, source, folder, condition):
    """Run a command bench at one crossing, with signoff's header at tt moved there."""
    process, vdd, temp, passives = condition
    (folder / "header.spice").write_text(retarget((source / "header.spice").read_text(), process, vdd, temp, passives))
    env = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()), SIGNOFF_HEADER=str((folder / "header.spice").resolve()),
               SIGNOFF_NETLIST=str((folder / "cells.spice").resolve()), SIGNOFF_PROCESS=process,
               SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp), SIGNOFF_CORNER="crossing")
    with open(folder / "command.log", "w") as log:
        result = subprocess.run(command, shell=True, env=env, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "command.log").read_text(errors="replace")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if result.returncode:
        return None, f"the command failed (see {folder / 'command.log'})"
    return figures, ""


def run_crossing(bench, source, name, condition, post, start=False, command=None):
    """Run one crossing and return its figures."""
    process, vdd, temp, passives = condition
    folder = Path(f"build/crossings/{bench}{'_start' if start else ''}/{name}")
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(source, folder)
    if command:
        if start:
            return None, "--start runs decks only, and this bench is a command"
        return run_command_crossing(command, source, folder, condition)
    spiceinit = source.parents[2] / "spice" / ".spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    deck = retarget((source / "run.sp").read_text(), process, vdd, temp, passives)
    if start:
        deck = start_only(deck)
        post = None
    (folder / "run.sp").write_text(deck)
    print(f"crossings: {bench} at {name}", flush=True)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    figures = {}
    text = (folder / "run.log").read_text(errors="replace")
    if post:
        env = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()))
        extra = subprocess.run(post, shell=True, env=env, capture_output=True, text=True)
        text += extra.stdout
        if extra.returncode:
            return None, f"post failed: {extra.stderr.strip()[-200:]}"
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if result.returncode or re.search(r"^Error|timestep too small", text, re.M | re.I):
        return None, "ngspice failed (see run.log)"
    return figures, ""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--only", nargs="*", choices=sorted(CROSSINGS))
    parser.add_argument("--table", help="write the judged figures here as a list table")
    parser.add_argument("--start", action="store_true",
                        help="run only each deck's set-up and first 50 ns, to see that it starts")
    parser.add_argument("--deck", help="take the deck at tt from this run folder instead of signoff sim")
    args = parser.parse_args()
    names = args.only or list(CROSSINGS)
    by_figure = rows()

    failures = 0
    misses = 0
    entries = []
    for bench in args.benches:
        post = bench_post(bench)
        command = bench_command(bench)
        source = Path(args.deck) if args.deck else typical_deck(bench, command)
        if not (source / ("header.spice" if command else "run.sp")).is_file():
            raise SystemExit(f"crossings: no deck in {source}")
        for name in names:
            figures, error = run_crossing(bench, source, name, CROSSINGS[name], post, args.start, command)
            process, vdd, temp, passives = CROSSINGS[name]
            where = f"{bench} {name} ({process}, {vdd} V, {temp} C, {passives})"
            conditions = f"{process}, {vdd} V, {temp} C, {passives}"
            if figures is None:
                failures += 1
                print(f"crossing {where}: FAILED, {error}", flush=True)
                entries.append((bench, f"{name} ({conditions})", "all", "no result", "", error))
                continue
            shown = ", ".join(f"{key}={value:.4g}" for key, value in figures.items())
            print(f"crossing {where}: {shown}", flush=True)
            for key, value in figures.items():
                for row in by_figure.get(f"{bench}.{key}", []):
                    status = judge(row, value)
                    misses += status == "missed"
                    print(f"crossing {where}: row {row['name']} {status}, {value:.4g}", flush=True)
                    entries.append((bench, f"{name} ({conditions})", f"{row['name']} ({key})",
                                    f"{value:.4g}", limit_text(row), status))
    if args.table:
        write_table(args.table, entries, "python3 tools/crossings.py " + " ".join(sys.argv[1:]))
    print(f"crossings: {failures} runs failed, {misses} row figures missed")
    return 1 if failures or misses else 0


if __name__ == "__main__":
    sys.exit(main())
