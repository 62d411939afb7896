"""Runs of the project's own ngspice decks from a command bench of signoff.

A command bench includes $SIGNOFF_HEADER (models, corner, temperature, seed) and
$SIGNOFF_NETLIST (the cells as signoff gives them) in each deck that it writes.
"""

import math
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


class BenchError(Exception):
    pass


def write_spiceinit(directory, extra_osdi=()):
    """ngspice reads .spiceinit from its working folder: one thread, the kit's models, and the
    project's root as the place where relative .include paths are found."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {os.path.join(kit, name + '.osdi')}" for name in KIT_OSDI]
    for path in extra_osdi:
        if not os.path.isfile(path):
            raise BenchError(f"{path} is missing")
        lines.append(f"osdi {path}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def signoff_environment():
    """The header and netlist of this run, from the variables that signoff sets."""
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "directory": os.environ["SIGNOFF_DIR"]}


def include_lines(environment):
    return (f".include {environment['header']}\n"
            f".include {environment['netlist']}\n")


def run_deck(directory, name, text, tag):
    """Write NAME.sp, run it in batch mode, and return its log. Any ngspice error fails the run."""
    deck = os.path.join(directory, name + ".sp")
    log = os.path.join(directory, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    print(f"{tag}: running {name}.sp", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0:
        raise BenchError(f"{name}.sp: ngspice exited with {result.returncode} (see {log})")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered or "timestep too small" in lowered:
            raise BenchError(f"{name}.sp: {line.strip()} (see {log})")
    return output


def echoed(output, name):
    """A value that a deck echoed as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
    if not found:
        raise BenchError(f"no value of {name} in the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise BenchError(f"{name} is not a number: {found[-1]}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value
