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
of commit 92590fa on 8 cores, which ended SIGNOFF OPEN, and was written by
`tools/results_table.py` from that run's values.csv. The ladder core is simulated as its drawn
and extracted layout (its eight gm cells with it), the replica and the spare cell that centres
the reference string as the gm cell's extracted layout, and every other block as its schematic,
which is why signoff calls these values "on the schematic". Corners are the locked ones: tt
(1.2 V, 27 C), and ss and ff at 1.08 and 1.32 V, -40 and 105 C, with the passives' worst and
best cases. model_agreement and model_corner come from the Verilog-A model, the first against
the transistor ladder at the same corner, logic_bench and logic_reset from Icarus, and
slack_slow, slack_fast and route_violations from the sequencer's run through the stock flow, all
in the same job. Every tuned figure is read from a lock whose residual a row judges
(ac_lock_residual, noise_lock_residual, main_lock_residual, hd3_lock_residual). The gm cell alone
passes `signoff run signoff/gm_cell.toml` (DRC, LVS, extraction and gm_rout on the extracted
cell) and the ladder core `signoff run signoff/ladder.toml` (DRC, LVS, extraction, DC gain and
f3db on the extracted ladder), each SIGNOFF PASS in the same job. Rows that miss stand in
signoff/pending with their cause.

| Row | Limit | Values by corner | Status |
|---|---|---|---|
| f3db | 0.95 to 1.05 MHz | tt 0.9801, ss_hot 1.031, ss_cold 0.976, ff_cold 0.9663, ff_hot 0.9746 | met |
| f3db_mismatch | 0.95 to 1.05 MHz | 10 samples at tt: 0.9291 to 1.026 | pending (1 of 10 outside) |
| ripple | at most 1 dB | tt 0.4718, ss_hot 0.662, ss_cold 0.5048, ff_cold 0.4973, ff_hot 0.532 | met |
| stopband | at least 26 dB | tt 39.96, ss_hot 39.62, ss_cold 39.86, ff_cold 40.21, ff_hot 40.23 | met |
| stopband_mismatch | at least 26 dB | 10 samples at tt: 39.79 to 40.28 | met |
| hd3 | at most -40 dBc | tt -66.06, ss_hot -57.5, ss_cold -44.72, ff_cold -47.77, ff_hot -46.72 | met |
| hd3_stretch | at most -50 dBc | tt -66.06, ss_hot -57.5, ss_cold -44.72, ff_cold -47.77, ff_hot -46.72 | stretch, not met (3 of 5 outside) |
| noise_stretch | at most 200 uVrms | tt 286.4, ss_hot 263.5, ss_cold 238.7, ff_cold 309.4, ff_hot 332.9 | stretch, not met (5 of 5 outside) |
| wake | at most 0.5 dB | tt 0.005318, ss_hot 0.004706, ff_hot 0.005847 | met |
| acquire | at most 1 % | tt 0.001984, ss_hot 0.003516, ss_cold 0.004383, ff_cold 0.0003139, ff_hot 0.008029 | met |
| idd_active | at most 400 uA | tt 383.5 | met |
| idd_powerdown | at most 0.5 uA | tt 0.05022 | met |
| main_pass_tt | -1 to 1 dB | tt -0.2902 | met |
| main_reject_tt | at least 26 dB | tt 42.13 | met |
| main_pass | -1 to 1 dB | tt -0.2902, ss_hot -0.2057, ss_cold 0.073, ff_cold -0.5348, ff_hot -0.7 | met |
| main_reject | at least 26 dB | tt 42.13, ss_hot 42.13, ss_cold 41.89, ff_cold 42.93, ff_hot 42.44 | met |
| cmfb_stability | at least 55 deg | tt 66.64, ss_hot 71.76, ss_cold 63.78, ff_cold 61.62, ff_hot 76.1 | met |
| integrator_stability | at least 55 deg | tt 67.29, ss_hot 71.68, ss_cold 78.38, ff_cold 64.22, ff_hot 62.6 | met |
| startup | at most 2 us | tt 1.042, ss_hot 1.037, ss_cold 0.762, ff_cold 1.052, ff_hot 1.097 | met |
| model_agreement | at most 3 % | tt 0.01258, ss_hot 0.05177, ss_cold 0.2695, ff_cold 0.1116, ff_hot 1.196 | met |
| logic_bench | at most 0 | tt 0 | met |
| logic_reset | at most 0 | tt 0 | met |
| slack_slow | at least 0 ns | tt 0.3887 | met |
| slack_fast | at least 0 ns | tt 0.1356 | met |
| route_violations | at most 0 | tt 0 | met |
| wake_corner_count8 | at most 1.5 % | tt 1.491 | met |
| wake_step_count8 | at most 5 mV | tt 4.63 | met |
| gm_rout | at least 150 | tt 328.8, ss_hot 203.7, ss_cold 362.2, ff_cold 421.6, ff_hot 176.6 | met |
| gm_at_vcm | at most 8.75 uS | tt 6.002, ss_hot 5.346, ss_cold 6.048, ff_cold 6.772, ff_hot 5.959 | met |
| replica_offset | at most 12.5 nA | tt 0.1319, ss_hot 1.162, ss_cold 1.171, ff_cold 0.5173, ff_hot 1.294 | met |
| main_corner | -4.25 to -1.67 dB | tt -3.504, ss_hot -2.194, ss_cold -3.592, ff_cold -3.633, ff_hot -3.834 | met |
| main_ready | 3 to 3.75 us | tt 3.263, ss_hot 3.264, ss_cold 3.264, ff_cold 3.263, ff_hot 3.263 | met |
| main_chop | at least 4 | tt 5, ss_hot 5, ss_cold 5, ff_cold 5, ff_hot 5 | met |
| hold_droop | at most 5 mV | tt 0.2834, ss_hot 0.5339, ff_hot 3.146 | met |
| wake_corner | at most 1.5 % | tt 0.4043, ss_hot 0.5329, ff_hot 0.1855 | met |
| wake_step | at most 5 mV | tt 1.835, ss_hot 1.729, ff_hot 3.099 | met |
| idd_powerdown_stopped | at most 0.5 uA | tt 0.05075 | met |
| bias_startup | at most 2 us | tt 1.862, ss_hot 1.904, ss_cold 2.203, ff_cold 1.735, ff_hot 1.354 | pending (1 of 5 outside) |
| vcm_buffer_stability | at least 55 deg | tt 70.59, ss_hot 74.54, ss_cold 68.15, ff_cold 66.97, ff_hot 72.76 | met |
| ac_lock_residual | at most 0.1 % | tt 0.02454, ss_hot 0.03441, ss_cold 0.01997, ff_cold 0.001541, ff_hot 0.0396 | met |
| ac_lock_residual_mismatch | at most 0.1 % | 10 samples at tt: 0.01931 to 0.06673 | met |
| noise_lock_residual | at most 0.1 % | tt 0.02454, ss_hot 0.03441, ss_cold 0.01997, ff_cold 0.001541, ff_hot 0.0396 | met |
| main_lock_residual | at most 0.1 % | tt 0.005291, ss_hot 0.3203, ss_cold 0.008974, ff_cold 0.02679, ff_hot 0.03904 | pending (1 of 5 outside) |
| hd3_lock_residual | at most 0.1 % | tt 0.02454, ss_hot 0.03441, ss_cold 0.01997, ff_cold 0.001541, ff_hot 0.0396 | met |
| idd_ready_low | at most 1000 ns | tt 0.54 | met |
| model_corner | 0.95 to 1.05 MHz | tt 1.001 | met |

Every row marked pending stands in signoff/pending with its reason and its best figure. The
crossings of the supply, temperature and passive ranges are in doc/crossings.rst, the lock and
its residual in doc/lock.rst, the hold phase sweep in doc/hold_phases.rst, the 100-sample
mismatch run in doc/mismatch.rst, wake_count 8 at the three hot corners in doc/wake_count8.rst,
and the datasheet in doc/datasheet.rst.

## Run time

The CI job of 92590fa took 33.1 minutes of wall time on 8 cores and 185.0 CPU minutes summed
over every process it ran, against an aim of 30 minutes and 200 CPU minutes, so a 2-core
machine would need about 95 minutes by that CPU time, within CI's 120. The wall time stands in
signoff/pending. The table gives the time from each run's deck to the end of its log in that
job, which with one thread a run and no more runs than cores is close to its CPU time. The
transients run with gear at reltol 1e-3, and the decks with the XSPICE sequencer set xtrtol = 3
(idd runs at trtol 1).

| Bench | Runs | Time of one run (s) | Sum (min) |
|---|---|---|---|
| wake (about 10 us locked, 1 ms of power-down, 30 us after enable) | 4 | 807 to 981 | 57.6 |
| main (26 us) | 5 | 380 to 480 | 35.1 |
| acquire (88 us of the tuning loop) | 5 | 307 to 389 | 30.3 |
| ac (locked in chop-period steps until settled, then AC) | 15 | 60 to 103 | 21.7 |
| idd (20 us) | 1 | 797 | 13.3 |
| hd3 (locked as ac, then 20 us of the ladder) | 5 | 95 to 113 | 8.7 |
| noise (locked as ac, then .noise) | 5 | 72 to 81 | 6.4 |
| hold (about 10 us locked, 1 ms of power-down, 4 us after enable) | 3 | 103 to 109 | 5.3 |
| bias_startup, integrator, vcm_buffer, startup, cmfb, gm, replica, model | 5 each | 1 to 16 | 3.4 |
| total | | | 181.8 |

The wake run at wake_count 8 is queued after every run of the locked rows, starts 18.5 minutes
into the sign-off and ends the job, 13.5 minutes later. The planted faults of signoff/zamtune.toml
took 20 s of the job.

## How it works

Each of the eight ladder units is a fully differential NMOS pair (6 um fingers, wide enough that
the tails stay saturated at ss_cold) with split tails and an NMOS
cascode, loaded by cascoded PMOS sources and held at vcm by its own low-gain CMFB. Between
the two sources sits a 231 kOhm rppd resistor in parallel with a stack of twenty-four short NMOS
devices whose gates are the control voltage vc, so vc sets Gm with no DC drop across the
degeneration. The stack's gate area sets most of a cell's Gm mismatch, and it is four times
that of the earlier twelve-device stack, which matters most for the replica, since it stands
alone against the eight ladder units. Gm is 12.5 uS when tuned and the ladder's capacitors are C1 = C3 = 3.48 pF,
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
of their own (NMOS only, so that no n-well junction leaks into x), which then cuts them off from x and ties them to vcm. The biases fall only once the hold is high, and bias_gen then turns every bias off and
cuts the integrator's output stage in its supply legs. The ripple filter is cut from vc_int,
so the charge on Cint is kept whatever the ladder's gate leakage does to vc. If no clock edge
comes, en_slow (en delayed by about 0.55 us) forces the hold and turns the biases off, and
en_fast (en or en_slow) clears every register of the sequencer, so that chop falls and the
outputs reach their power-down state as well. en_fast falls at least 0.35 us after en at every
corner, later than the next clock edge, so with the clock running the hold is always taken on
that edge. ready is gated by en and falls at once.

At enable the integrator restores x to vcm, which brings vc_int back to its held value, and a
bypass across the ripple filter brings vc back to vc_int within a fraction of a microsecond.
b, which sinks in power-down, is tied to vcm for about 4 us after the biases start, and then
settles at its operating point, about 40 mV under vcm, before a long hold is released. The
delay is an RC into a kit buffer, which an NMOS empties at once in power-down, so that the
buffer's input never lingers at its threshold there. The vcm
buffer's input stage runs at 4 uA, twice what its outputs need at rest, so that vcm slews
quickly from zero at enable.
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
| flow/ | the sequencer's configuration, constraints, timing script and run script for the stock OpenROAD flow |
| tests/rtl/ | the sequencer's reset test and self-checking bench in Icarus |
| benches/ | one ngspice deck for every row of signoff/zamtune.toml, and benches/lock.sp with benches/tuning_loop.inc, the lock that the ac, noise and hd3 benches share |
| tools/tuned_bench.py, tools/ngspice_run.py | the ac, noise and hd3 benches: the tuning loop locked until settled, then the ladder at the locked vc; and the ngspice runs that it shares with the model bench |
| tools/measure.py | tone, HD3 and AC figures from the benches' tables |
| layout/gm_cell.py, layout/gm_cell.png | the gm cell's layout script and a picture of it (layout/README.md) |
| layout/ladder.py, layout/ladder.png | the ladder core's layout script and a picture of it (layout/README.md) |
| tools/merge_fingers.py | merges the extracted gm cell's parallel fingers into one device each |
| tools/rules.py | the project's own measure of LU.b and the wide-metal spacing rules on a GDS |
| tools/crossings.py | runs a bench at the crossings of the supply, temperature and passive ranges |
| tools/lock_fit.py, tools/wake_fit.py | fit the lock start and the preset lock that the benches start from |
| tools/lock_check.py | judges the ac bench's f3db from starts 100 mV off the fitted one (doc/lock.rst) |
| tools/results_table.py | writes the results table below from a sign-off run's values.csv |
| model/zamtune.va | the Verilog-A model of the ladder, the tuning loop and the hold |
| tools/model_bench.py | the model bench: the gm cell, the ladder's capacitors and the hold in power-down, then the model against the transistor ladder |
| tools/model_hd3.py | HD3 of the model against amplitude, from a model bench run's parameters |
| tools/model_duty.py | the model through 100 duty cycles, from a model bench run's parameters |
| signoff/zamtune.toml, signoff/gm_cell.toml, signoff/ladder.toml | the whole IP's configuration, and those of the drawn gm cell and ladder core (DRC, LVS, extraction) |
| signoff/zamtune.limits.toml, signoff/pending | the locked limits and the list of what is still open |
| doc/design_review.rst, doc/failures.rst | review findings and design failures |
| doc/crossings.rst, doc/hold_phases.rst | the crossings runs and the hold phase sweep |
| doc/model.rst | the Verilog-A model, its agreement with the transistors, its hold, its HD3 runs and its duty-cycle sequence |
| doc/lock.rst | how the tuned benches lock, their lock residual and the lock check |

`make` builds the sequencer for d_cosim (build/rtl/wake_sequencer.vvp), synthesises it with
Yosys onto the kit's cells as a SPICE subcircuit (build/rtl/wake_sequencer.sp), which the idd
bench uses so that the logic's current is counted, draws the gm cell (build/layout/gm_cell.gds)
and extracts it (build/layout/gm_cell_extracted.spice), and draws the ladder core from it
(build/layout/ladder.gds) and extracts that too (build/layout/ladder_extracted.spice). Nothing
under build/ is committed.

| Target | What it does |
|---|---|
| `make test` | builds everything, runs the Python tests, the rule measure on every GDS and signoff run on each configuration (the CI job) |
| `make main` | the whole circuit at tt |
| `make rules` | LU.b and wide-metal spacing on every drawn GDS |
| `make layout` | the GDS and the picture of the gm cell and of the ladder core |
| `make crossings` | the block benches and the ac bench at the eight crossings (doc/crossings.rst) |
| `make logic` | the sequencer's reset test and self-checking bench in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow, printing its violations and slack |
| `make flow-netlist` | the sequencer's reset test and self-checking bench on the netlist that `make flow` routed |
| `make hold-phases` | the hold bench at eight en-fall phases, at tt, ss_hot and ff_hot (doc/hold_phases.rst) |
| `make lock-fit` | acquire runs at the five corners, and the lock start of the main bench (benches/lock_start.inc) |
| `make tuned-fit` | ac runs at the five corners, and the lock start of the ac, noise and hd3 benches' lock (benches/tuned_start.inc) |
| `make lock-check` | the ac bench from starts 100 mV above and below the fitted one, at tt and ss_cold (doc/lock.rst) |
| `make wake-count8` | the wake bench at wake_count 8 at tt, ss_hot and ff_hot and 105 C, which CI runs at tt alone (doc/wake_count8.rst) |
| `make wake-fit` | hold runs at tt, ss_hot and ff_hot, and the preset lock of the hold and wake benches (benches/wake_start.inc) |
| `make model` | compiles the Verilog-A model with OpenVAF (build/model/zamtune.osdi) |
| `make model-hd3` | the model bench at the five corners, then HD3 of the model at 50 to 400 mVpp, 100 and 300 kHz (doc/model.rst) |
| `make model-duty` | the model bench at 105 C at tt, ss_hot and ff_hot, then 100 cycles of 1 ms power-down and 20 us enable of the model at wake_count 8 and 63 (doc/model.rst) |
| `make mismatch-100` | the ac bench over 100 mismatch samples at tt, and the statistics of f3db and stopband (doc/mismatch.rst) |
| `make input-cm` | the main bench at tt with the input common mode moved from vcm by -100 to +100 mV (doc/datasheet.rst) |
| `make datasheet-plots` | the datasheet's plots in doc/plots, from a sign-off run, make mismatch-100 and make model-hd3 |

## Benches

Every bench is a plain ngspice deck in benches/, run by `signoff run` at the corners that its
rows name. ac, noise and hd3 are command benches of tools/tuned_bench.py, which runs the lock
deck benches/lock.sp and then the bench's own deck at the same corner and sample (doc/lock.rst);
signoff gives them the cells that they list. The ladder core is simulated as its extracted layout
in every bench but hold, with its eight gm cells, and the replica and the spare cell as the gm
cell's extracted layout. The hold bench loads vc with the ladder's 0.64 pF in its place, since vc
is cut from the held charge in power-down (its droop was 0.283 mV at tt either way); every other block is its schematic with the kit's models and estimated wire
loads. Inputs are fed through 1 kOhm per side, the clock has 2 ns edges, and
the outputs carry 200 fF per side. The whole-circuit benches (main, wake, idd) run every
block as transistors with nothing on vc. The sequencer runs as its RTL through d_cosim, except
in idd, where it is the synthesised netlist of kit cells. The transients run with gear at
reltol 1e-3, except the short benches, which run at 1e-4. The decks with the sequencer hold the
time step to 1 ns around each enable, release and bias turn-off, where a diverging Newton step
would otherwise stop the run.

| Bench | What it runs | Figures |
|---|---|---|
| main | whole circuit from enable, with Cint charged to its fitted lock, tones of 80, 60 and 60 mVpp at 200 kHz, 1 MHz and 3.2 MHz (200 mVpp in sum), measured over 16 to 26 us | pass_db, reject_db, corner_db, ready_us, chop_toggles |
| hd3 | the ac bench's lock (below), then the ladder at the locked vc with the clock stopped, 200 mVpp at 100 kHz, one period from 10 to 20 us | hd3_dbc, lock_residual_pct |
| wake | whole circuit locked for about 8 us from a preset lock, 1 ms of power-down at 105 C with the clock stopped, then enable with 500 kHz and 1 MHz tones, at wake_count 63 (and 8 at tt; `make wake-count8` for the other hot corners) | wake_error_db, corner_error_pct, vc_step_mv |
| hold | tuning loop alone with the ladder's load on vc, locked for about 8 us from a preset lock, 1 ms of power-down at 105 C, enable | held state at each event, droop_mv |
| idd | whole circuit with the synthesised sequencer, active, power-down with the clock running, then power-down with the clock stopped 50 ns after en falls | active_ua, powerdown_ua, powerdown_stopped_ua, ready_low_ns |
| ac | tuning loop alone locked until settled (benches/lock.sp, in steps of one chop period), then AC of the ladder at the vc found | f3db_mhz, ripple_db, stopband_db, lock_residual_pct |
| noise | the same lock, then .noise of the ladder from 1 kHz to 10 MHz | noise_uvrms, lock_residual_pct |
| acquire | tuning loop from an empty hold for 88 us | vc_error_pct |
| cmfb | common-mode loop gain of the units on n1, nl and n3, two AC runs | pm_deg |
| integrator | Miller integrator loop gain at both ends of the vc range | pm_deg |
| vcm_buffer | loop gain of the vcm buffer with its real load | pm_deg |
| startup | gm cell biases switched on, outputs starting at either rail | settle_us |
| bias_startup | bias_gen from vcm = 0, with one gm cell's tail and load | startup_us, tail and load currents |
| gm | one gm cell against vc, and its HD3 from a DC sweep | gm_rout, gm_vcm_us, vc_nominal |
| replica | replica with a shorted input and x held at vcm | ix_na |
| ladder | the drawn ladder core alone (signoff/ladder.toml), vc held at 0.82 V, DC transfer and AC | dc_gain_db, f3db_mhz, ripple_db, stopband_db |
| logic | the sequencer's RTL in Icarus: a reset test from unknown registers, and a self-checking bench over five wake counts and both kinds of power-down | x_outputs, failures |
| flow | the sequencer placed and routed by the stock OpenROAD flow, then timed in OpenSTA at the slow and fast Liberty corners | violations, slack_slow_ns, slack_fast_ns |
| model | one gm cell against vc and its input, the ladder's capacitors, the tuning loop in power-down for 1 ms, then AC of the Verilog-A model and the transistor ladder side by side at vc_nominal | the model's parameters, droop_mv, f3db and ripple of both ladders, f3db_error_pct |

ngspice has no periodic noise analysis and its devices are silent in transient, so
noise_uvrms is an estimate from .noise with the clocked tuning loop at rest.

The AC and noise analyses need an operating point, in which the SC resistor is at rest and vcm
sits a few millivolts from its value in the lock. The ladder's Gm follows vc - vcm, so these
benches move vc by the same amount before the small-signal run.

## The Verilog-A model

model/zamtune.va writes the ladder as its three node equations, with every gm cell a
transconductance with a third-order term, an excess phase and an output conductance, and the
tuning loop as an integrator on vc that runs while en and released are high. In power-down a
current on vc stands for the hold's droop. The model uses no event, timer or delay functions,
since OpenVAF models must be continuous in time, so the 4 MHz sampling and the chopper are not
in it.

The model bench takes every parameter at run time, from the same corner's models and the
extracted gm cell, so the model follows the gm cell and the ladder netlist as they change. It
fits Gm against vc around the vc that gives 12.5 uS (vc_nominal), reads Gm·Rout, the cell's
capacitances and its phase at 1 MHz, and simulates every capacitor of the ladder subcircuit as
it stands. It then runs the model and the transistor ladder in one AC analysis at vc_nominal, so
no lock is needed, and prints f3db_error_pct for the model_agreement row. One corner takes under
10 s. Its hold figure comes from 1 ms of the tuning loop and bias_gen in power-down, which
takes about a second.

The planted fault ladder_cl_oversized draws one half of CL at the size of a node 1 half. The
model reads the larger capacitor too, so model_agreement still holds, while the model's corner at
the Gm target falls from 1.0007 to 0.894 MHz at tt (signoff sim ... model --corner tt on a
patched copy), and the model_corner row, 0.95 to 1.05 MHz at tt, fails. The fault is aimed at
this row, one model run of about 10 s, rather than at f3db, which would lock and run the ac bench
at five corners; on the transistors the ac bench gave 0.890, 0.925 and 0.873 MHz at tt, ss_hot
and ff_cold on a patched copy with the extracted gm cell. doc/model.rst has the parameters at every
corner, the hold against the hold bench and the model's HD3 against amplitude, whose figures
hold at tt only.

## The sequencer in the stock flow

`make flow` runs flow/run_flow.py, which takes rtl/wake_sequencer.sv through
OpenROAD-flow-scripts on the ihp-sg13g2 platform, from synthesis to detailed routing, the final
report and the platform's KLayout deck. The flow bench runs the same script. Its work folder is
build/flow_orfs, emptied at every run, and flow/config.mk gives the flow the project's RTL,
constraints and Liberty files, so nothing is written under $FLOW_HOME. OpenROAD runs on two
threads.

The flow repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners
of sg13g2_stdcell from the PDK, with a hold margin of 0.1 ns. The port delays are counted from
the mean clock arrival at the registers, which is known only once the clock tree is built, so
the repair after clock tree synthesis is done by flow/post_cts.tcl, which reads the
constraints again first. The routing tracks are laid on the cells' grid (0.48 um across,
0.42 um up), the clock tree's clusters hold at most eight registers to respect the fanout limit
of 8, and the filler has no decap cells.

flow/constraint.sdc clocks clk at 250 ns. en, en_fast and wake_count are asynchronous to clk.
Each may arrive up to half a period after the clock edge, and setup and recovery are timed
against that bound. Their hold and removal checks are cut, because no arrival time can hold
them and none is needed. en reaches only the two-flop synchroniser, the gates of bias_en and
ready, and the counter's clocked clear, which repeats on every edge while en is low. en_fast
rises when every register but the synchroniser's first stage already has its clear value on D.
wake_count changes only in power-down. The outputs drive the hold switches and bias_gen
through RC delays of their own, and get a fifth of the period.

| Figure | How it is found |
|---|---|
| violations | the detailed router's report, the antenna check after routing, the slew, capacitance, fanout, setup and hold counts of the final report, and the platform's KLayout deck |
| slack_slow_ns, slack_fast_ns | worst setup, recovery or hold slack in OpenSTA on the routed design with its extracted parasitics, one Liberty corner loaded at a time, with derates of 0.95 (early) and 1.05 (late) on cells and nets |

On a bare block the KLayout deck flags only its density rules (Activ, GatPoly, Metal1 to
Metal5, TopMetal1 and TopMetal2), which are judged on the chip after its fill. The script prints
them and leaves them out of the count. The platform's extraction rules have a single corner, so
both corners read the same parasitics. A missing or unreadable report, a driven net without
parasitics or an unconstrained endpoint stops the script with an error.

`signoff sim signoff/zamtune.toml flow` gives the figures below, from the routed layout of
kit cells at their Liberty corners (neither a SPICE corner nor the gm cell takes part).

| Figure | Value | Worst path |
|---|---|---|
| violations | 0 | |
| slack_slow_ns | 0.389 | hold of ready_state (setup 74.2 ns, en to ready) |
| slack_fast_ns | 0.136 | hold of ready_state (setup 74.6 ns, en to ready) |

After `make flow`, `make flow-netlist` runs the reset test and the self-checking bench on the
routed netlist, with each cell taken from its Liberty function, and gives x_outputs 0 and
failures 0. The routed sequencer has 11 flip-flops and 99 other cells, among them three
clock buffers and the clock tree's dummy load. The signoff run above took 56 s of wall time
and 65 s of CPU time.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | differential signal, 200 mVpp full scale, common mode at vcm |
| outp, outn | output | differential signal, common mode at vcm, load 200 fF per side |
| vcm | output | common-mode reference for the driver, high impedance |
| ibias | input | 10 uA reference current sunk by the IP; it must stay on for 1 us after en falls, and may then be switched off |
| clk | input | 4 MHz clock; it must run from enable until the first rising edge after en falls, so that the hold is taken at its fixed phase (without that edge the hold is forced about 0.55 us after en falls, with the held charge off its lock) |
| en | input | 1 active, 0 power-down; low at power-on |
| wc0 to wc5 | input | wake_count, clock cycles from enable to the hold release (8 at least) |
| ready | output | high once the hold is released and the loop runs, low at once when en falls |
