#!/usr/bin/env python3
"""Wake-up sequencer through the stock flow"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish", "drc"]
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FINAL_COUNTS = [
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
]


def fail(message):
    print(f"error: {message}", flush=True)
    sys.exit(1)


def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}, see {log}")


def cpu_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def read_metrics(path, keys):
    if not path.is_file():
        fail(f"{path} is missing")
    metrics = json.loads(path.read_text())
    missing = [key for key in keys if key not in metrics]
    if missing:
        fail(f"{path.name} has no {', '.join(missing)}")
    return {key: metrics[key] for key in keys}


def route_violations(report, metrics):
    # Count the router's own report
    # An empty report is a clean route, and the router's metric must agree with it.
    if not report.is_file():
        fail(f"{report} is missing")
    found = len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))
    counted = read_metrics(metrics, ["detailedroute__route__drc_errors"])
    if counted["detailedroute__route__drc_errors"] != found:
        fail(f"{report.name} lists {found} violations and the router counted "
             f"{counted['detailedroute__route__drc_errors']}")
    return found


def layout_violations(report):
    # Count the KLayout deck's items by rule
    # Density and coverage rules are judged on the filled chip, not on a block of 100 um, so
    # they are printed apart and left out of the count.
    if not report.is_file():
        fail(f"{report} is missing")
    try:
        database = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        fail(f"{report.name} can't be read: {error}")
    rules = {}
    for category in database.iter("category"):
        name = category.findtext("name", "").strip("'")
        rules[name] = category.findtext("description", "")
    items = database.find("items")
    if items is None or not rules:
        fail(f"{report.name} has no rules or no item list")
    counted = 0
    density = []
    for item in items.iter("item"):
        rule = item.findtext("category", "").strip("'")
        if rule not in rules:
            fail(f"{report.name} names an unknown rule {rule}")
        if re.search(r"density|coverage", rules[rule], re.IGNORECASE):
            density.append(rule)
        else:
            print(f"drc: {rule} ({rules[rule]})", flush=True)
            counted += 1
    if density:
        print(f"drc: {len(density)} density rules left to the chip's fill ({', '.join(density)})",
              flush=True)
    return counted


def corner_slack(corner, results, library, reports):
    # Time one corner alone
    env = dict(os.environ, FLOW_RESULTS=str(results), FLOW_LIBERTY=str(library),
               SEQUENCER_SDC=str(SDC))
    log = reports / f"timing_{corner}.log"
    run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "2", str(TIMING)], log, env)
    text = log.read_text()

    # Every driven net annotated and every endpoint constrained
    unannotated = re.search(r"Found (\d+) unannotated drivers\.\n((?:\s+\S+\n)*)", text)
    if not unannotated:
        fail(f"{log.name} has no parasitic annotation report")
    stray = [pin for pin in unannotated.group(2).split() if not re.match(r"clkload\d+/", pin)]
    if stray:
        fail(f"{corner}: no parasitics on {', '.join(stray)}")
    if re.search(r"^Warning: There (is|are) \d+ unconstrained endpoint", text, re.MULTILINE):
        fail(f"{corner}: unconstrained endpoints, see {log}")

    slack = {}
    for check in ("setup", "hold"):
        match = re.search(rf"^{check}_slack = (\S+)$", text, re.MULTILINE)
        if not match:
            fail(f"{log.name} has no {check} slack")
        value = float(match.group(1))
        if abs(value) > 1e6:
            fail(f"{corner}: no {check} path was timed")
        slack[check] = value
    print(f"{corner}: setup {slack['setup']:.3f} ns, hold {slack['hold']:.3f} ns", flush=True)
    return min(slack.values())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "flow_orfs"),
                        help="work folder, emptied first")
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        fail("FLOW_HOME and PDK_ROOT must be set")

    work = Path(args.work).resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    started = time.time()

    # Stock flow from synthesis to the final report
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            "FLOW_VARIANT=base", "NUM_CORES=2"]
    for stage in STAGES:
        print(f"flow: {stage}", flush=True)
        run(make + [stage], work / f"make_{stage}.log")

    design = "ihp-sg13g2/wake_sequencer/base"
    results = work / "results" / design
    reports = work / "reports" / design
    logs = work / "logs" / design

    # Violations of the route and of the final report
    print("flow: violations", flush=True)
    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")
    antenna = read_metrics(logs / "5_2_route.json", ["detailedroute__antenna__violating__nets"])
    final = read_metrics(logs / "6_report.json", FINAL_COUNTS)
    violations += layout_violations(reports / "6_drc.lyrdb")
    for key, value in {**antenna, **final}.items():
        if value:
            print(f"{key} = {value}", flush=True)
        violations += int(value)

    # Slack at each corner with the 5% derate
    slack = {}
    library_dir = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    for corner, name in LIBERTY.items():
        print(f"flow: timing at {corner}", flush=True)
        slack[corner] = corner_slack(corner, results, library_dir / name, reports)

    print(f"flow: {time.time() - started:.0f} s wall, {cpu_seconds():.0f} s CPU", flush=True)
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")


if __name__ == "__main__":
    main()
