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
make main    # the whole circuit at typical, from enable near its lock, printing its figures
make test    # build from source, the Python tests, then signoff run on each configuration
```

## Results

The table below is from one `signoff run signoff/zamtune.toml` in the CI job on a clean clone
of commit de08b28 on 8 cores (later commits change only documents and signoff/pending), and was
written by `tools/results_table.py` from that run's values.csv. The gm cell is simulated as its
extracted layout in every bench (the eight ladder units, the replica and the spare cell that
centres the reference string), and every other block as its schematic, which is why signoff
calls these values "on the schematic". Corners are the locked ones: tt (1.2 V, 27 C), and ss and
ff at 1.08 and 1.32 V, -40 and 105 C, with the passives' worst and best cases. The gm cell
alone passes `signoff run signoff/gm_cell.toml` (DRC, LVS, extraction and gm_rout on the
extracted cell).

| Row | Limit | Values by corner | Status |
|---|---|---|---|
| f3db | 0.95 to 1.05 MHz | tt 0.9931, ss_hot 1.033, ss_cold 0.9766, ff_cold 0.9733, ff_hot 0.9837 | met |
| f3db_mismatch | 0.95 to 1.05 MHz | 10 samples at tt: 0.9471 to 1.015 | pending (1 of 10 outside) |
| ripple | at most 1 dB | tt 0.5223, ss_hot 0.7076, ss_cold 0.4916, ff_cold 0.5713, ff_hot 0.5852 | met |
| stopband | at least 26 dB | tt 40.16, ss_hot 39.83, ss_cold 40.07, ff_cold 40.39, ff_hot 40.42 | met |
| stopband_mismatch | at least 26 dB | 10 samples at tt: 39.73 to 40.57 | met |
| hd3 | at most -40 dBc | tt -65.02, ss_hot -57.62, ss_cold -45.08, ff_cold -47.73, ff_hot -46.44 | met |
| hd3_stretch | at most -50 dBc | tt -65.02, ss_hot -57.62, ss_cold -45.08, ff_cold -47.73, ff_hot -46.44 | stretch, not met (3 of 5 outside) |
| noise_stretch | at most 200 uVrms | tt 285.3, ss_hot 264, ss_cold 239.9, ff_cold 311.4, ff_hot 334.8 | stretch, not met (5 of 5 outside) |
| wake | at most 0.5 dB | tt 0.002653, ss_hot 0.003446, ff_hot 0.0046 | met |
| acquire | at most 1 % | tt 0.004875, ss_hot 5.4e-05, ss_cold 0.00225, ff_cold 0.0001686, ff_hot 0.001872 | met |
| idd_active | at most 400 uA | tt 370.5 | met |
| idd_powerdown | at most 0.5 uA | tt 0.0496 | met |
| main_pass_tt | -1 to 1 dB | tt -0.2919 | met |
| main_reject_tt | at least 26 dB | tt 42.67 | met |
| main_pass | -1 to 1 dB | tt -0.2919, ss_hot -0.21, ss_cold 0.05862, ff_cold -0.5296, ff_hot -0.6937 | met |
| main_reject | at least 26 dB | tt 42.67, ss_hot 42.69, ss_cold 42.34, ff_cold 43.37, ff_hot 42.97 | met |
| cmfb_stability | at least 55 deg | tt 66.98, ss_hot 72.05, ss_cold 64.12, ff_cold 62.07, ff_hot 76.45 | met |
| integrator_stability | at least 55 deg | tt 66.63, ss_hot 71.31, ss_cold 77.98, ff_cold 63.33, ff_hot 62.37 | met |
| startup | at most 2 us | tt 1.042, ss_hot 1.037, ss_cold 0.757, ff_cold 1.052, ff_hot 1.097 | met |
| model_agreement | at most 3 % | not measured | pending |
| logic_bench | at most 0 | not measured | pending |
| logic_reset | at most 0 | not measured | pending |
| slack_slow | at least 0 ns | not measured | pending |
| slack_fast | at least 0 ns | not measured | pending |
| route_violations | at most 0 | not measured | pending |
| gm_rout | at least 150 | tt 328.8, ss_hot 203.7, ss_cold 362.2, ff_cold 421.6, ff_hot 176.6 | met |
| gm_at_vcm | at most 8.75 uS | tt 5.939, ss_hot 5.26, ss_cold 5.987, ff_cold 6.739, ff_hot 5.92 | met |
| replica_offset | at most 12.5 nA | tt 0.1419, ss_hot 1.146, ss_cold 1.129, ff_cold 0.4901, ff_hot 1.22 | met |
| main_corner | -4.25 to -1.67 dB | tt -3.166, ss_hot -1.972, ss_cold -3.359, ff_cold -3.346, ff_hot -3.411 | met |
| main_ready | 3 to 3.75 us | tt 3.263, ss_hot 3.264, ss_cold 3.264, ff_cold 3.263, ff_hot 3.263 | met |
| main_chop | at least 4 | tt 5, ss_hot 5, ss_cold 5, ff_cold 5, ff_hot 5 | met |
| hold_droop | at most 5 mV | tt 0.2625, ss_hot 0.4712, ff_hot 3.24 | met |
| wake_corner | at most 1.5 % | tt 0.09078, ss_hot 0.05407, ff_hot 0.1707 | met |
| wake_corner_count8 | at most 1.5 % | tt 1.33, ss_hot 1.115, ff_hot 1.341 | met |
| wake_step | at most 5 mV | tt 5.399, ss_hot 5.117, ff_hot 5.619 | pending (3 of 3 outside) |
| wake_step_count8 | at most 5 mV | tt 6.309, ss_hot 7.676, ff_hot 5.857 | pending (3 of 3 outside) |
| idd_powerdown_stopped | at most 0.5 uA | tt 0.05104 | met |
| bias_startup | at most 2 us | tt 2.174, ss_hot 2.14, ss_cold 2.464, ff_cold 2.073, ff_hot 1.71 | pending (4 of 5 outside) |
| vcm_buffer_stability | at least 55 deg | tt 74.83, ss_hot 78.33, ss_cold 72.65, ff_cold 71.64, ff_hot 76.74 | met |

Every row marked pending stands in signoff/pending with its reason and its best figure, and
so do the Verilog-A model, the sequencer's own benches and flow, the drawn ladder and the
planted faults that come with them. The crossings of the supply, temperature and passive
ranges are in doc/crossings.rst, and the hold phase sweep in doc/hold_phases.rst.

## Run time

The CI job took 37.9 minutes of wall time on 8 cores and 237.6 CPU minutes summed over every
process it ran, against an aim of 30 minutes and 200 CPU minutes, so a 2-core machine would not
finish it within CI's 120 minutes. The budget stands in signoff/pending. The table gives the
time from each run's deck to the end of its log in that job, which with one thread a run and
no more runs than cores is close to its CPU time. The transients run with gear at reltol 1e-3,
and the decks with the XSPICE sequencer set xtrtol = 3.

| Bench | Runs | Time of one run (s) | Sum (min) |
|---|---|---|---|
| wake (about 8 us locked, 1 ms of power-down, 30 us after enable) | 6 | 691 to 843 | 77.2 |
| main (26 us) | 5 | 392 to 504 | 36.5 |
| ac (8 us lock, then AC) | 15 | 106 to 157 | 35.7 |
| acquire (88 us of the tuning loop) | 5 | 333 to 453 | 34.9 |
| hd3 (18 us) | 5 | 306 to 375 | 28.3 |
| idd (20 us) | 1 | 638 | 10.6 |
| noise (6 us lock, then .noise) | 5 | 71 to 105 | 7.4 |
| hold (about 8 us locked of the tuning loop, 1 ms of power-down) | 3 | 121 to 131 | 6.4 |
| bias_startup, integrator, vcm_buffer, startup, cmfb, gm, replica | 5 each | 1 to 13 | 2.8 |
| total | | | 239.6 |

## How it works

Each of the eight ladder units is a fully differential NMOS pair (6 um fingers, wide enough that
the tails stay saturated at ss_cold) with split tails and an NMOS
cascode, loaded by cascoded PMOS sources and held at vcm by its own low-gain CMFB. Between
the two sources sits a 231 kOhm rppd resistor in parallel with a stack of twelve short NMOS
devices whose gates are the control voltage vc, so vc sets Gm with no DC drop across the
degeneration. Gm is 12.5 uS when tuned and the ladder's capacitors are C1 = C3 = 3.48 pF,
CL = 2.32 pF and C2 = 0.235 pF as differential equivalents, less each node's parasitics.

The replica is the same cell. Its input is dV (about 53 mV) from a string of matched rppd
units, and one output feeds the summing node x of a two-stage Miller integrator with
Cint = 20 pF. A 1.606 pF SC resistor, clocked at 4 MHz on two non-overlapping phases,
samples 4 dV from the same string and takes its charge out of x. The loop settles where
2 Gm dV = fclk Csc 4 dV. Each packet drains the 20 pF string ends, so the SC resistor samples
slightly less than 4 dV, and Csc is 2.8% above the 1.5625 pF that gives Gm = 12.5 uS, to centre
the corner. Both string ends are decoupled to vcm, so they ride on it through power-down. A cell's Gm falls about 0.5% per mV of its input common
mode, and each cell's output common mode sits a few millivolts off vcm (from +9 mV at ss_cold to
-7 mV at ff_hot), so the string is centred on a spare gm cell connected as a ladder termination,
and the replica's inputs sit at the ladder's common mode rather than at vcm. The replica's input and outputs are chopped
together every eight clock cycles. The replica's second output drives a free node b with a
ladder node's capacitance, so its CMFB works as it does in the ladder. The ladder takes vc
from the integrator output through a 100 kHz rppd and MIM filter.

The sequencer moves hold and the biases only on a rising clock edge. When en falls, hold
rises on the next edge, delayed 28 ns by an rppd and MIM so that it lands where the vc_int
sawtooth crosses its mean. The replica and the SC resistor each reach x through a hold switch
of their own (NMOS only, so that no n-well junction leaks into x), which then cuts them off from x and ties them to vcm, and b is tied to vcm as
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
| tools/lock_fit.py, tools/wake_fit.py | fit the lock start and the preset lock that the benches start from |
| tools/results_table.py | writes the results table below from a sign-off run's values.csv |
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
| `make lock-fit` | acquire runs at the five corners, and the lock start of the ac, noise, main and hd3 benches (benches/lock_start.inc) |
| `make wake-fit` | hold runs at tt, ss_hot and ff_hot, and the preset lock of the hold and wake benches (benches/wake_start.inc) |

## Benches

Every bench is a plain ngspice deck in benches/, run by `signoff run` at the corners that its
rows name. The gm cell is simulated as its extracted layout wherever it appears (the eight
ladder units and the replica); every other block is its schematic with the kit's models and
estimated wire loads. Inputs are fed through 1 kOhm per side, the clock has 2 ns edges, and
the outputs carry 200 fF per side. The whole-circuit benches (main, hd3, wake, idd) run every
block as transistors with nothing on vc. The sequencer runs as its RTL through d_cosim, except
in idd, where it is the synthesised netlist of kit cells. The transients run with gear at
reltol 1e-3, except the short benches, which run at 1e-4. The decks with the sequencer hold the
time step to 1 ns around each enable, release and bias turn-off, where a diverging Newton step
would otherwise stop the run.

| Bench | What it runs | Figures |
|---|---|---|
| main | whole circuit from enable, with Cint charged to its fitted lock, tones of 80, 60 and 60 mVpp at 200 kHz, 1 MHz and 3.2 MHz (200 mVpp in sum), measured over 16 to 26 us | pass_db, reject_db, corner_db, ready_us, chop_toggles |
| hd3 | whole circuit from enable, with Cint charged to its fitted lock, 200 mVpp at 100 kHz, one period from 8 to 18 us | hd3_dbc |
| wake | whole circuit locked for about 8 us from a preset lock, 1 ms of power-down at 105 C with the clock stopped, then enable with 500 kHz and 1 MHz tones, at wake_count 63 and 8 | wake_error_db, corner_error_pct, vc_step_mv |
| hold | tuning loop alone with the ladder's load on vc, locked for about 8 us from a preset lock, 1 ms of power-down at 105 C, enable | held state at each event, droop_mv |
| idd | whole circuit with the synthesised sequencer, active, power-down with the clock running, then power-down with the clock stopped 50 ns after en falls | active_ua, powerdown_ua, powerdown_stopped_ua |
| ac | tuning loop locked for 8 us from the fitted lock start, then AC of the ladder at the vc found | f3db_mhz, ripple_db, stopband_db |
| noise | the same lock for 6 us, then .noise of the ladder from 1 kHz to 10 MHz | noise_uvrms |
| acquire | tuning loop from an empty hold for 88 us | vc_error_pct |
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
