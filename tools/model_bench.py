#!/usr/bin/env python3
"""Verilog-A model of zamtune against the transistor ladder."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, ac_figures, complex_column, column, read_table  # noqa: E402
from ngspice_run import BenchError, echoed, include_lines  # noqa: E402
from ngspice_run import run_deck as run_any_deck, write_spiceinit as write_any_spiceinit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(ROOT, "build", "model", "zamtune.osdi")
GM_TARGET = 12.5e-6
VCM = 0.64
FIT_SPAN = 0.04
CAP_FREQ = 1e6
LADDER_NODES = ("n1", "nl", "out")
HOLD_TIME = 1e-3
CINT = 20e-12


# ngspice runs

def write_spiceinit(directory):
    """The kit's models and the compiled model, which make model builds."""
    if not os.path.isfile(OSDI):
        raise BenchError(f"{OSDI} is missing (make model)")
    write_any_spiceinit(directory, extra_osdi=(OSDI,))


def run_deck(directory, name, text):
    return run_any_deck(directory, name, text, "model")


def header(environment):
    return include_lines(environment)


BIASES = """\
* Supply and references
vsup vdd 0 {vdd}
vcmref vcm 0 {vcm}

* Bias references as built in bias_gen
ibn vdd vbn 2.5u
xrefn vbn vbn 0 0 sg13_lv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
ibp vbp 0 2.5u
xrefp vbp vbp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
ibc vbc 0 1.25u
xrefc vbc vbc vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.425p ad=0.425p ps=3.18u pd=3.18u
"""


# gm cell

def gm_deck(environment):
    return f"""model: gm cell against vc, its input sweep and its small-signal loads
{header(environment)}
.param vcm={VCM}
{BIASES}
vctl vc 0 0.8

* Common mode of the ladder nodes, from a free cell
xfree vdd 0 vcm vcm ofp ofn vc vcm vbn vbp vbc gm_cell
cofp ofp 0 1p
cofn ofn 0 1p
bladder ladcm 0 v=(v(ofp)+v(ofn))/2

* Cells at the ladder's input common mode, +-10 mV differential, outputs held at vcm
bpp pp 0 v=v(ladcm)+0.005
bpn pn 0 v=v(ladcm)-0.005
xpos vdd 0 pp pn opos oneg vc vcm vbn vbp vbc gm_cell
vopos opos vcm 0
voneg oneg vcm 0
xneg vdd 0 pn pp onp onn vc vcm vbn vbp vbc gm_cell
vonp onp vcm 0
vonn onn vcm 0

* Input units, whose inputs sit at vcm
vip ip 0 {{vcm+0.005}}
vin in 0 {{vcm-0.005}}
xposin vdd 0 ip in iopos ioneg vc vcm vbn vbp vbc gm_cell
viopos iopos vcm 0
vioneg ioneg vcm 0
xnegin vdd 0 in ip ionp ionn vc vcm vbn vbp vbc gm_cell
vionp ionp vcm 0
vionn ionn vcm 0

* Output conductance and capacitance, outputs at vcm +-5 mV
xout vdd 0 ladcm ladcm oq oqb vc vcm vbn vbp vbc gm_cell
voq oq vcm dc 5m ac 0.5
voqb oqb vcm dc -5m ac 0.5 180

* Large-signal transfer and small-signal input
vlin lin 0 dc 0 ac 1
blinp linp 0 v=v(ladcm)+v(lin)/2
blinn linn 0 v=v(ladcm)-v(lin)/2
vsensep linp inl 0
vsensen linn inlb 0
xlin vdd 0 inl inlb ol olb vc vcm vbn vbp vbc gm_cell
vol ol vcm 0
volb olb vcm 0

.control
save vc ladcm vopos#branch voneg#branch vonp#branch vonn#branch viopos#branch vioneg#branch vionp#branch vionn#branch voq#branch voqb#branch vol#branch volb#branch vsensep#branch vsensen#branch
set wr_singlescale
set wr_vecnames

echo "model: sweeping vc"
dc vctl 0.4 {environment['vdd']} 0.002
let gm = (vonp#branch - vopos#branch + voneg#branch - vonn#branch) / 0.04
let gmin = (vionp#branch - viopos#branch + vioneg#branch - vionn#branch) / 0.04
let gout = abs(voq#branch - voqb#branch) / 0.02
let gmus = gm * 1e6
let ladder_cm = v(ladcm) - {VCM}
wrdata gm_sweep.txt gm gmin gout ladder_cm
meas dc vc_nominal find v(vc) when gmus=12.5
echo "vc_nominal = $&vc_nominal"

echo "model: sweeping the input at vc_nominal"
alter vctl dc = $&vc_nominal
dc vlin -0.1 0.1 0.002
let iout = vol#branch - volb#branch
wrdata gm_input.txt iout

echo "model: small-signal loads at vc_nominal"
ac lin 5 0.2meg 1meg
let iac = (vol#branch - volb#branch) / 2
let iin = vsensep#branch
let iouts = voq#branch
wrdata gm_ac.txt iac iin iouts
.endc
.end
"""


def gm_figures(directory, output):
    """Gm law, Gm·Rout, third-order coefficient and the unit capacitances at vc_nominal."""
    vc_nominal = echoed(output, "vc_nominal")
    names, data = read_table(os.path.join(directory, "gm_sweep.txt"))
    vc = column(names, data, "v-sweep")
    gm = column(names, data, "gm")
    gm_in = column(names, data, "gmin")
    gout = column(names, data, "gout")
    ladder_cm = column(names, data, "ladder_cm")
    if not vc[0] < vc_nominal < vc[-1]:
        raise BenchError(f"vc_nominal {vc_nominal} lies outside the sweep")

    # Fit Gm around vc_nominal
    window = np.abs(vc - vc_nominal) <= FIT_SPAN
    if np.count_nonzero(window) < 10:
        raise BenchError("fewer than ten points around vc_nominal")
    if not np.all(np.diff(gm[window]) > 0):
        raise BenchError("Gm does not rise with vc around vc_nominal")
    curve, slope, offset = np.polyfit(vc[window] - vc_nominal, gm[window], 2)
    gm_nominal = float(np.interp(vc_nominal, vc, gm))
    gm_input = float(np.interp(vc_nominal, vc, gm_in))
    gout_nominal = float(np.interp(vc_nominal, vc, gout))
    cm_offset = float(np.interp(vc_nominal, vc, ladder_cm))
    if abs(gm_nominal - GM_TARGET) > 0.01 * GM_TARGET:
        raise BenchError(f"Gm at vc_nominal is {gm_nominal * 1e6:.3f} uS")
    if gout_nominal <= 0:
        raise BenchError("the output conductance is not positive")

    # Third-order coefficient from the odd part of the input sweep
    names, data = read_table(os.path.join(directory, "gm_input.txt"))
    vin = column(names, data, "v-sweep")
    iout = column(names, data, "iout")
    odd = (iout - np.interp(-vin, vin, iout)) / 2
    first, third = np.linalg.lstsq(np.column_stack([vin, vin ** 3]), odd, rcond=None)[0]
    if first == 0:
        raise BenchError("the input sweep has no linear term")
    linear = abs(first)
    k3 = -third / first

    # Unit capacitances at 1 MHz as floating equivalents
    names, data = read_table(os.path.join(directory, "gm_ac.txt"))
    freq = column(names, data, "frequency")
    iac = complex_column(names, data, "iac")
    iin = complex_column(names, data, "iin")
    iouts = complex_column(names, data, "iouts")
    omega = 2 * math.pi * freq[-1]
    c_in = abs(iin[-1].imag) / omega
    c_out = abs(iouts[-1].imag) / omega
    gout_ac = -iouts[-1].real
    if gout_ac <= 0:
        raise BenchError("the output conductance at 1 MHz is not positive")

    # Excess phase of Gm at 1 MHz as a delay
    # The unit sinks current at its positive output, so the in-phase response is negative.
    lag = -np.angle(-iac[-1])
    if abs(lag) > math.radians(10):
        raise BenchError(f"Gm has {math.degrees(lag):.1f} degrees of excess phase at 1 MHz")
    gm_delay = lag / omega

    return {
        "vc_nominal": vc_nominal,
        "vcm": VCM,
        "gm_nominal": gm_nominal,
        "gm_slope": slope,
        "gm_curve": curve,
        "fit_offset": offset,
        "gm_input_ratio": gm_input / gm_nominal,
        "gm_rout": gm_nominal / gout_nominal,
        "gm_rout_ac": gm_nominal / gout_ac,
        "gm_sweep_linear": linear,
        "k3": k3,
        "c_unit_in": c_in,
        "c_unit_out": c_out,
        "gm_delay": gm_delay,
        "cm_offset": cm_offset,
    }


# Ladder capacitors

def ladder_capacitors(path):
    """Capacitor lines of the ladder subcircuit as it stands, and the gm cell instances left out."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    inside = False
    kept = []
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "ladder":
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if words[0].startswith("+"):
            raise BenchError(f"{path}: continuation lines are not read: {line}")
        body = line.split(";")[0].split()
        model = [word for word in body[1:] if "=" not in word][-1]
        if model in ("cap_cmim", "cparasitic"):
            kept.append(" ".join(body))
        elif model != "gm_cell":
            raise BenchError(f"{path}: unknown instance {body[0]} of {model}")
    if not kept:
        raise BenchError(f"{path}: no capacitors in the ladder")
    return kept


def cap_deck(environment, capacitors):
    ports = "n1p n1n nlp nln outp outn vss"
    lines = [f"model: ladder capacitors of {environment['ladder']}", header(environment),
             f".subckt ladder_caps {ports}"] + capacitors + [".ends ladder_caps", ""]

    # One copy of the capacitors for each driven node, the other nodes at AC ground
    sensed = []
    for driven, node in enumerate(LADDER_NODES):
        lines.append(f"* Node {node} driven")
        nets = []
        for index, other in enumerate(LADDER_NODES):
            for side in ("p", "n"):
                net = f"d{driven}{other}{side}"
                nets.append(net)
                if index == driven:
                    phase = "0" if side == "p" else "180"
                    lines.append(f"v{net} {net} 0 dc 0 ac 0.5 {phase}")
                else:
                    lines.append(f"v{net} {net} 0 dc 0")
            sensed.append((f"c{driven}{other}", f"vd{driven}{other}p#branch"))
        lines.append(f"xcaps{driven} {' '.join(nets)} 0 ladder_caps")

    lines += [".control", f"save {' '.join(branch for _, branch in sensed)}", "set wr_singlescale",
              "set wr_vecnames", f"ac lin 3 {CAP_FREQ:.0f} {2 * CAP_FREQ:.0f}"]
    lines += [f"let {name} = {branch}" for name, branch in sensed]
    lines += [f"wrdata caps.txt {' '.join(name for name, _ in sensed)}", ".endc", ".end", ""]
    return "\n".join(lines)


def cap_figures(directory):
    """Floating-equivalent capacitance matrix of the ladder's three nodes."""
    names, data = read_table(os.path.join(directory, "caps.txt"))
    omega = 2 * math.pi * CAP_FREQ
    matrix = np.zeros((3, 3))
    for driven in range(3):
        for index, other in enumerate(LADDER_NODES):
            current = complex_column(names, data, f"c{driven}{other}")[0]
            # A source's branch current flows out of the circuit into its positive node
            matrix[index, driven] = -current.imag / omega
    for index in range(3):
        if matrix[index, index] <= 0:
            raise BenchError(f"node {LADDER_NODES[index]} has no capacitance")
    if abs(matrix[0, 2] - matrix[2, 0]) > 1e-3 * matrix[0, 0]:
        raise BenchError("the capacitance matrix is not symmetric")
    if abs(matrix[0, 1]) > 1e-18 or abs(matrix[1, 2]) > 1e-18:
        raise BenchError("the inductor node is coupled to another node")
    c2 = -matrix[0, 2]
    if c2 <= 0:
        raise BenchError("no coupling between node 1 and node 3")
    return {"c1": matrix[0, 0] - c2, "cl": matrix[1, 1], "c3": matrix[2, 2] - c2, "c2": c2}


# Hold droop

def droop_deck(environment):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    cells = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    vc0 = environment["vc0"]
    return f"""model: tuning loop through {HOLD_TIME * 1e3:g} ms of power-down
{header(environment)}
.include {cells}
.include {ROOT}/ip/miller_ota.sp
.include {ROOT}/ip/sc_resistor.sp
.include {ROOT}/ip/hold_switch.sp
.include {ROOT}/ip/bias_gen.sp
.include {ROOT}/ip/tuning.sp
.include {ROOT}/benches/wake_start.inc

* Power-down with the clock stopped low and the reference current off
vsup vdd 0 {{vdd}}
ibias vdd ibias 0
vbiasen bias_en 0 0
vhold hold vdd 0
vholdb holdb 0 0
vchop chop 0 0
vchopb chopb vdd 0
vph1 ph1 0 0
vph1b ph1b vdd 0
vph2 ph2 vdd 0
vph2b ph2b 0 0
xbias vdd 0 ibias bias_en vcm vbn vbp vbc vbo vdp vdn vsp vsn act actb bias_gen
xtune vdd 0 vc vc_int vcm vbn vbp vbc vbo vdp vdn vsp vsn ph1 ph1b ph2 ph2b hold holdb chop chopb act actb tuning

* Gates of the ladder's triode stacks on vc
cladder vc 0 0.32p

* Held state at vc_nominal
.ic v(vcm)={VCM} v(xtune.x)={{{VCM}+wake_x}} v(vc_int)={vc0} v(vc)={vc0}
+ v(vsp)={{{VCM}+wake_top}} v(vsn)={{{VCM}+wake_bottom}}

.control
save vcm vc vc_int xtune.x vsp vsn act
tran 1u {HOLD_TIME} 0 10u
let held = v(vc_int) - v(xtune.x)
meas tran held_start find held at=1u
meas tran held_end find held at={HOLD_TIME}
let droop = held_start - held_end
echo "droop = $&droop"
set wr_singlescale
set wr_vecnames
wrdata droop.txt v(vcm) v(vc) v(vc_int) v(xtune.x) v(act)
.endc
.end
"""


# Ladders

def ladder_deck(environment, parameters):
    model = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    return f"""model: ladder AC, model and transistors at vc_nominal
{header(environment)}
.include {environment['ladder']}
.param vcm={VCM}
{BIASES}
vctl vc 0 {environment['vc0']}

* Input through 1 kOhm per side
vsig sig 0 dc 0 ac 1
esigp drvp vcm sig 0 0.5
esign drvn vcm sig 0 -0.5

* Transistor ladder
rinp drvp inp 1k
rinn drvn inn 1k
xladder vdd 0 inp inn outp outn vc vcm vbn vbp vbc ladder
cloadp outp 0 200f
cloadn outn 0 200f

* Model in powered hold, vc held by the bench
rminp drvp minp 1k
rminn drvn minn 1k
venable en 0 {{vdd}}
vreleased released 0 0
nmodel minp minn moutp moutn vc vcm en released zamtune_model
.model zamtune_model zamtune {model}
cmloadp moutp 0 200f
cmloadn moutn 0 200f

.control
save outp outn moutp moutn
ac dec 40 10k 100meg
set wr_singlescale
set wr_vecnames
let transistor = v(outp) - v(outn)
let model = v(moutp) - v(moutn)
wrdata ladder_ac.txt transistor model
.endc
.end
"""


def ladder_figures(directory):
    names, data = read_table(os.path.join(directory, "ladder_ac.txt"))
    freq = column(names, data, "frequency")
    figures = {}
    for name in ("transistor", "model"):
        response = complex_column(names, data, name)
        if np.any(response == 0):
            raise BenchError(f"the {name} ladder has no output")
        gain_db = 20 * np.log10(np.abs(response))
        figures[name] = ac_figures(freq, gain_db)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ladder", default=os.path.join(ROOT, "ip", "ladder.sp"))
    arguments = parser.parse_args()

    try:
        environment = {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "ladder": os.path.abspath(arguments.ladder),
        }
        directory = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"model: {missing} is not set; run the bench through signoff", file=sys.stderr)
        return 2

    try:
        write_spiceinit(directory)

        # Gm law and loads of one cell
        output = run_deck(directory, "gm", gm_deck(environment))
        cell = gm_figures(directory, output)
        environment["vc0"] = cell["vc_nominal"]
        print(f"vc_nominal = {cell['vc_nominal']:.6f}")
        print(f"gm_nominal_us = {cell['gm_nominal'] * 1e6:.5g}")
        print(f"gm_slope_us_per_v = {cell['gm_slope'] * 1e6:.5g}")
        print(f"gm_input_ratio = {cell['gm_input_ratio']:.5f}")
        print(f"gm_rout = {cell['gm_rout']:.5g}")
        print(f"gm_rout_ac = {cell['gm_rout_ac']:.5g}")
        print(f"k3_per_v2 = {cell['k3']:.5g}")
        print(f"c_unit_in_ff = {cell['c_unit_in'] * 1e15:.4g}")
        print(f"c_unit_out_ff = {cell['c_unit_out'] * 1e15:.4g}")
        print(f"gm_delay_ns = {cell['gm_delay'] * 1e9:.4g}")
        print(f"ladder_cm_offset_mv = {cell['cm_offset'] * 1e3:.4g}")

        # Ladder capacitors as drawn
        capacitors = ladder_capacitors(environment["ladder"])
        run_deck(directory, "caps", cap_deck(environment, capacitors))
        caps = cap_figures(directory)
        for name, value in caps.items():
            print(f"{name}_pf = {value * 1e12:.5g}")

        # Droop of the held charge in power-down
        output = run_deck(directory, "droop", droop_deck(environment))
        droop = echoed(output, "droop")
        leak = CINT * droop / HOLD_TIME
        print(f"droop_mv = {droop * 1e3:.5g}")
        print(f"ileak_pa = {leak * 1e12:.5g}")

        # Model parameters
        parameters = {
            "vc_nominal": cell["vc_nominal"] - cell["vcm"],
            "gm_nominal": cell["gm_nominal"],
            "gm_slope": cell["gm_slope"],
            "gm_curve": cell["gm_curve"],
            "gm_input_ratio": cell["gm_input_ratio"],
            "k3": cell["k3"],
            "gm_rout": cell["gm_rout_ac"],
            "c_unit_in": cell["c_unit_in"],
            "c_unit_out": cell["c_unit_out"],
            "gm_delay": cell["gm_delay"],
            "cint": CINT,
            "ileak": leak,
            **caps,
        }
        with open(os.path.join(directory, "model_parameters.txt"), "w") as handle:
            corner = os.environ.get("SIGNOFF_CORNER", "unknown")
            handle.write(f"# Written by tools/model_bench.py (model bench) at corner {corner}\n")
            for name, value in parameters.items():
                handle.write(f"{name} {value:.8g}\n")

        # Both ladders in one AC run
        run_deck(directory, "ladder", ladder_deck(environment, parameters))
        figures = ladder_figures(directory)
    except (BenchError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    f3db_transistor = figures["transistor"][0]
    f3db_model = figures["model"][0]
    print(f"f3db_transistor_mhz = {f3db_transistor / 1e6:.5g}")
    print(f"f3db_model_mhz = {f3db_model / 1e6:.5g}")
    print(f"ripple_transistor_db = {figures['transistor'][1]:.4g}")
    print(f"ripple_model_db = {figures['model'][1]:.4g}")
    print(f"f3db_error_pct = {abs(f3db_model / f3db_transistor - 1) * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
