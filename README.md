# zamtune

zamtune is the anti-alias filter of a duty-cycled vibration-monitoring chip for industrial
motor drives. It is a fully differential third-order elliptic low-pass filter with a 1 MHz
corner, built on IHP SG13G2 from 1.2 V sg13_lv transistors, rppd resistors and cap_cmim
capacitors. A doubly terminated LC ladder is simulated by a leapfrog OTA-C ladder of eight
identical source-degenerated gm cells. A master loop balances a replica gm cell against a
switched-capacitor resistor clocked at 4 MHz, and the control voltage it finds is kept on the
integrating capacitor through power-down, so the filter is tuned again within 10 us of enable
without a fresh lock.

```
                 +-------------------------------------------+
   inp, inn ---->|  ladder: gin_a gin_b gr1 gy1 gy2 gy3 gy4   |----> outp, outn
                 |  gr3, C1 CL C3 and the C2 coupling pair    |
                 +---------------------^---------------------+
                                       | vc
   clk --[and2 en]--> phase_gen --+    |
                                  v    |
                 +-------------------------------------------+
                 |  tuning: replica gm cell, chopper,         |
                 |  SC resistor, hold switches, Miller        |
                 |  integrator (Cint 20 pF), ripple filter    |
                 +---------------------^---------------------+
                                       | hold, chop
   en, wake_count ---> wake_sequencer -+--- bias_en ---> bias_gen ---> vcm, biases
                                       +--- ready
   ibias (10 uA) --------------------------------------> bias_gen
```

## Quick start

You need the `signoff` command on the machine; it is the project's sign-off, and only a run
whose last line reads SIGNOFF PASS is signed off. The two commands below do all the set-up
on a fresh machine.

```
make main    # the whole circuit at typical, from enable with an empty hold, printing its figures
make test    # build from source, the Python tests, then signoff run on each configuration
```

## Results

Every value below is from the schematic (no layout is drawn yet), from one `signoff run
signoff/zamtune.toml` on a clean clone of this tree (the CI job, 8 cores). Corners are the
locked ones (tt; ss and ff at 1.08 and 1.32 V, -40 and 105 C). A value in parentheses comes
from a run that signoff voided or could not finish, read from that run's own output, and its
row stands in signoff/pending.

| Figure | Limit | Value | Status |
|---|---|---|---|
| main: 200 kHz gain, tt | -1 to 1 dB | -0.29 dB | met |
| main: 3.2 MHz below 200 kHz, tt | at least 26 dB | 42.5 dB | met |
| main at the other corners | as above | ss_cold has no operating point | pending |
| -3 dB frequency | 0.95 to 1.05 MHz | tt 0.979, ss_hot 1.000, ff_hot (1.050) | pending (ff_hot, ss_cold, ff_cold) |
| -3 dB frequency, 10 mismatch samples at tt | 0.95 to 1.05 MHz | (0.948 to 1.022), one sample with no operating point | pending |
| passband ripple | at most 1.0 dB | (0.49 to 0.58) dB at tt, ss_hot, ff_hot | pending (cold corners) |
| stopband above 2.6 MHz | at least 26 dB | (39.6 to 40.0) dB at tt, ss_hot, ff_hot | pending (cold corners) |
| HD3, 200 mVpp at 100 kHz | at most -40 dBc | (-70.1 at tt to -48.5 at ff_hot) | pending (ss_cold) |
| output noise, 1 kHz to 10 MHz, from .noise | at most 200 uVrms (stretch) | 286 uVrms at tt | stretch, not met |
| wake-up, 500 kHz tone 10 us after enable, 105 C | within 0.5 dB | (0.011 at tt, 0.034 at ss_hot, 0.017 at ff_hot) | pending (run voided) |
| acquisition, vc 80 us after enable | within 1% | 0.008 to 0.028% | met |
| supply current, tt, 27 C | at most 400 uA active, 0.5 uA power-down | 327 uA, 0.044 uA | met |
| CMFB phase margin | at least 55 deg | 62.6 to 75.0 deg | met |
| integrator phase margin | at least 55 deg | 64.5 to 77.6 deg | met |
| gm cell start-up | at most 2 us | 0.81 to 0.86 us | met |
| Gm times Rout (project row) | at least 150 | 185 to 364 | met |
| Gm at vc = vcm (project row) | at most 8.75 uS | 6.41 to 7.46 uS | met |
| replica current into x, input shorted (project row) | at most 12.5 nA | 0.14 to 2.33 nA | met |
| corner error 10 us after enable (project row) | at most 1.5% | (4.07 at tt, 2.55 at ss_hot, 4.83 at ff_hot) | pending |
| vc_int step at the hold release (project row) | at most 5 mV | (4.79 at tt, 10.25 at ss_hot, 1.98 at ff_hot) | pending |

The Verilog-A model, the sequencer's own benches, its flow, the drawn core and the planted
faults are not built yet. signoff/pending lists each of them, and every unmet row with its
reason.

## Run time

The CI job took 64 minutes for the sign-off run on 8 cores, against an aim of 30 minutes.
The times below are wall times of single runs in that job, with eight runs sharing the
cores. The main run simulates 45 us of the whole circuit in about 830 s at tt, which is
about 370 s for 20 us. The plan's estimates (a few CPU minutes a bench, 110 CPU minutes in
all) were low by about a factor of four.

| Bench | Simulated time | Runs | Wall time of one run |
|---|---|---|---|
| ac, noise | 25 us lock, then AC or .noise | 15, 5 | 540 to 790 s |
| acquire | 100 us | 5 | 610 to 720 s |
| main, hd3 | 45 us | 5, 5 | 815 to 1030 s |
| wake | 70 us active, 1 ms of power-down | 3 | 1630 to 1860 s |
| idd, cmfb, integrator, startup, gm, replica | short | 1 to 5 each | under 400 s |

Three settings keep the runs this short. Every transient runs with gear at reltol = 1e-4, as
lower accuracy stopped runs at clock edges. The decks with the XSPICE sequencer set xtrtol = 7,
because ngspice otherwise lowers trtol to 1 for the whole circuit. The phase generator delays
through an rppd and a MIM capacitor instead of a chain of delay cells.

## How it works

Each of the eight ladder units is a fully differential NMOS pair with split tails and an NMOS
cascode, loaded by cascoded PMOS sources and held at vcm by its own low-gain CMFB. Between
the two sources sits a 231 kOhm rppd resistor in parallel with a stack of twelve short NMOS
devices whose gates are the control voltage vc, so vc sets Gm with no DC drop across the
degeneration. Gm is 12.5 uS when tuned and the ladder's capacitors are C1 = C3 = 3.48 pF,
CL = 2.32 pF and C2 = 0.235 pF as differential equivalents, less each node's parasitics.

The replica is the same cell. Its input is dV (about 53 mV) from a string of matched rppd
units, and one output feeds the summing node x of a two-stage Miller integrator with
Cint = 20 pF. A 1.5625 pF SC resistor, clocked at 4 MHz on two non-overlapping phases,
samples 4 dV from the same string and takes its charge out of x. The loop settles where
2 Gm dV = fclk Csc 4 dV, which is Gm = 12.5 uS. The replica's input and outputs are chopped
together every eight clock cycles. The replica's second output drives a free node b with a
ladder node's capacitance, so its CMFB works as it does in the ladder. The ladder takes vc
from the integrator output through a 100 kHz rppd and MIM filter.

The sequencer moves hold and the biases only on a rising clock edge. When en falls, hold
rises on the next edge, delayed 28 ns by an rppd and MIM so that it lands where the vc_int
sawtooth crosses its mean. The replica and the SC resistor each reach x through a hold switch
of their own, which then cuts them off from x and ties them to vcm, and b is tied to vcm as
well. The biases fall only once the hold is high, and bias_gen then turns every bias off and
cuts the integrator's output stage in its supply legs. The ripple filter is cut from vc_int,
so the charge on Cint is kept whatever the ladder's gate leakage does to vc. If no clock edge
comes, en_slow (en delayed by about 0.55 us) forces the hold and turns the biases off.

At enable the integrator restores x to vcm, which brings vc_int back to its held value, and a
bypass across the ripple filter brings vc back to vc_int within a fraction of a microsecond.
After max(wake_count, 8) clock cycles the hold is released on a clock edge, the bypass opens,
and ready rises four cycles later. en must be low at power-on, and the clock must run from
enable.

## Files

| Path | Contents |
|---|---|
| ip/gm_cell.sp | degenerated gm cell with its CMFB |
| ip/ladder.sp | leapfrog ladder of eight gm cells and its MIM capacitors |
| ip/miller_ota.sp, ip/sc_resistor.sp, ip/hold_switch.sp | integrator, SC resistor and hold switch |
| ip/tuning.sp | replica, chopper, SC resistor, hold, integrator and ripple filter |
| ip/bias_gen.sp, ip/phase_gen.sp | biases, vcm, reference string and the two clock phases |
| ip/zamtune.sp | the top level |
| ip/wake_sequencer_cosim.sp | the sequencer in ngspice through d_cosim and Icarus |
| rtl/wake_sequencer.sv | the sequencer |
| benches/ | one ngspice deck for every row of signoff/zamtune.toml |
| tools/measure.py | tone, HD3 and AC figures from the benches' tables |
| layout/gm_cell.py, layout/gm_cell.png | the gm cell's layout script and a picture of it (layout/README.md) |
| tools/merge_fingers.py | merges the extracted gm cell's parallel fingers into one device each |
| tools/rules.py | the project's own measure of LU.b and the wide-metal spacing rules on a GDS |
| tools/crossings.py | runs a bench at the crossings of the supply, temperature and passive ranges |
| signoff/zamtune.toml, signoff/gm_cell.toml | the whole IP's configuration, and the drawn gm cell's (DRC, LVS, extraction) |
| signoff/zamtune.limits.toml, signoff/pending | the locked limits and the list of what is still open |
| doc/design_review.rst, doc/failures.rst | review findings and design failures |
| doc/crossings.rst, doc/hold_phases.rst | the crossings runs and the hold phase sweep |

`make` builds the sequencer for d_cosim (build/rtl/wake_sequencer.vvp), synthesises it with
Yosys onto the kit's cells as a SPICE subcircuit (build/rtl/wake_sequencer.sp), which the idd
bench uses so that the logic's current is counted, draws the gm cell (build/layout/gm_cell.gds)
and extracts it (build/layout/gm_cell_extracted.spice). Nothing under build/ is committed.

| Target | What it does |
|---|---|
| `make test` | builds everything, runs the Python tests, the rule measure on every GDS and signoff run on each configuration (the CI job) |
| `make main` | the whole circuit at tt |
| `make rules` | LU.b and wide-metal spacing on every drawn GDS |
| `make layout` | the gm cell's GDS and its picture |
| `make crossings` | the block benches at the eight crossings (doc/crossings.rst) |
| `make hold-phases` | the hold bench at eight en-fall phases, at tt, ss_hot and ff_hot (doc/hold_phases.rst) |

## Benches

Every bench is a plain ngspice deck in benches/, run by `signoff run` at the corners that its
rows name. The gm cell is simulated as its extracted layout wherever it appears (the eight
ladder units and the replica); every other block is its schematic with the kit's models and
estimated wire loads. Inputs are fed through 1 kOhm per side, the clock has 2 ns edges, and
the outputs carry 200 fF per side. The whole-circuit benches (main, hd3, wake, idd) run every
block as transistors with nothing on vc. The sequencer runs as its RTL through d_cosim, except
in idd, where it is the synthesised netlist of kit cells. The transients run with gear at
reltol 1e-3, except main, idd and the short benches, which run at 1e-4.

| Bench | What it runs | Figures |
|---|---|---|
| main | whole circuit from enable with an empty hold, tones of 80, 60 and 60 mVpp at 200 kHz, 1 MHz and 3.2 MHz (200 mVpp in sum), measured over 23 to 33 us | pass_db, reject_db, corner_db, ready_us, chop_toggles |
| hd3 | whole circuit from an empty hold, 200 mVpp at 100 kHz, one period from 23 to 33 us | hd3_dbc |
| wake | whole circuit locked for 30 us, 1 ms of power-down at 105 C with the clock stopped, then enable with 500 kHz and 1 MHz tones, at wake_count 63 and 8 | wake_error_db, corner_error_pct, vc_step_mv |
| hold | tuning loop alone with the ladder's load on vc, locked, 1 ms of power-down at 105 C, enable | held state at each event, droop_mv |
| idd | whole circuit with the synthesised sequencer, active, power-down with the clock running, then power-down with the clock stopped 50 ns after en falls | active_ua, powerdown_ua, powerdown_stopped_ua |
| ac | tuning loop locked for 10 us from a predicted charge, then AC of the ladder at the vc found | f3db_mhz, ripple_db, stopband_db |
| noise | the same lock for 6 us, then .noise of the ladder from 1 kHz to 10 MHz | noise_uvrms |
| acquire | tuning loop from an empty hold for 100 us | vc_error_pct |
| cmfb | common-mode loop gain of the units on n1, nl and n3, two AC runs | pm_deg |
| integrator | Miller integrator loop gain at both ends of the vc range | pm_deg |
| vcm_buffer | loop gain of the vcm buffer with its real load | pm_deg |
| startup | gm cell biases switched on, outputs starting at either rail | settle_us |
| bias_startup | bias_gen from vcm = 0, with one gm cell's tail and load | startup_us, tail and load currents |
| gm | one gm cell against vc, and its HD3 from a DC sweep | gm_rout, gm_vcm_us, vc_nominal |
| replica | replica with a shorted input and x held at vcm | ix_na |

ngspice has no periodic noise analysis and its devices are silent in transient, so
noise_uvrms is an estimate from .noise with the clocked tuning loop at rest.

The AC and noise analyses need an operating point, in which the SC resistor is at rest and vcm
sits a few millivolts from its value in the lock. The ladder's Gm follows vc - vcm, so these
benches move vc by the same amount before the small-signal run.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | differential signal, 200 mVpp full scale, common mode at vcm |
| outp, outn | output | differential signal, common mode at vcm, load 200 fF per side |
| vcm | output | common-mode reference for the driver, high impedance |
| ibias | input | 10 uA reference current sunk by the IP; it must stay on for 1 us after en falls, and may then be switched off |
| clk | input | 4 MHz clock; it must run from enable, and should run for one period after en falls so that the hold is taken at its fixed phase (without a clock edge the hold is forced about 0.55 us after en falls) |
| en | input | 1 active, 0 power-down; low at power-on |
| wc0 to wc5 | input | wake_count, clock cycles from enable to the hold release (8 at least) |
| ready | output | high once the hold is released and the loop runs |
