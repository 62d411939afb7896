Design failures
===============

Each entry is a failure met while the circuits were designed, with its cause and the fix
that went in. Figures are from schematic simulations at the corner named.

gm cell
-------

Gm times Rout far below 150
   Without a cascode on the input devices, Gm·Rout came out near gm·ro/2, about 10 to 16,
   and cascoded PMOS loads alone could not lift it. An NMOS cascode with its gate on vcm
   was added above each input device. The gm bench now gives 185 to 364 over the five
   corners.

Split tails shunting the degeneration
   The output resistance of the two tails (200 to 400 kOhm) sat across the degeneration and
   lowered it by about 20%. The rppd value was raised to allow for it.

Triode device conducting at vc = vcm
   A single triode device had the same Vgs as the input pair when vc equalled vcm, so Gm at
   vcm was above 0.7 of nominal. It was replaced by a series stack of thirty short devices,
   which keeps the higher short-channel threshold, and Gm at vcm is now 6.4 to 7.5 uS.

PMOS loads in triode from the model bin
   sg13_lv_pmos fingers wider than 10 um fall into a model bin with a threshold of 0.45 to
   0.52 V instead of 0.35 V, which pushed the loads into triode. Every PMOS finger is now
   10 um wide or less.

Common-mode loop oscillating
   Long (L = 4 um) CMFB injectors put a pole near 2.4 MHz, and the ladder's common mode swung
   from 0.42 to 0.99 V, seen first as -39 dBc of HD3. The CMFB diode and injectors were made
   short (L = 1 um), the PMOS cascode short, and grounded common-mode capacitors were added
   on node 1 and the inductor node.

Excess phase raising the ripple
   The delay of the cascodes and the triode stack gave about 0.9 degrees of lag at 1 MHz and
   0.7 dB of ripple. A 50 fF capacitor across the degeneration restores the phase, and the
   ripple of the ladder alone is 0.49 dB at tt.

Sense-pair offset as distortion
   A DIBL offset of about 17 mV in the CMFB sense pair, whose drains sat at different
   voltages, combined with the dependence of Gm on the input common mode, put a ripple at
   twice the signal frequency on the ladder nodes and gave -42 dBc of HD3. A dummy diode
   now sets the sense drains equal, and HD3 of the ladder alone is -71 dBc at tt.

Tails in triode at ss_cold
   The hd3 deck gave -37.2 dBc at ss_cold. A copy of the deck that saved the ladder's nodes
   gave -36.7 dBc on node 1 and -36.6 dBc on the inductor node, with vcm at 0.610 V and the
   nodes 12 to 13 mV above it. In every unit sp and sn swung between 0.09 and 0.18 V, while
   the tails need 0.12 V of Vds at ss and -40 C. One extracted cell in a DC sweep under the
   same conditions (vcm 0.61 V, input common mode 9.5 mV above it) gave -36.2 dBc. With the
   tails replaced by ideal 11.1 uA sources it gave -68.4 dBc, and with the cascode gates
   50 mV above vcm it still gave -36.6 dBc, so the tails' knee is the cause. The gm bench
   missed it because it holds vcm at 0.64 V, where the same cell gives -45.9 dBc.

   The input pair was widened from 3 to 6 um, which lowers its Vgs by about 40 mV and lifts
   sp to 0.163 V at rest. That took the same margin from the input devices' Vds, so the
   cascodes were doubled to 160 um, which lifts dp by about 20 mV. In the same DC sweep the
   tails keep 7 mV above their Vdsat at the peaks and the input devices come within 3 mV
   of theirs. The cell then gives -52.1 dBc or better at every corner for vcm from 0.61 to
   0.67 V with and without the 9.5 mV offset. The tails' current no longer sags through
   channel-length modulation, so the injectors were widened from 2 to 2.1 um to keep the
   output common mode where it was (the gm bench's cm_offset_mv moves by less than 2 mV
   at every corner).

   The gm bench at the five corners (extracted cell) gives the figures below.

   .. list-table::
      :header-rows: 1

      * - Figure
        - 3 um pair
        - 6 um pair
      * - Gm at vc = vcm
        - 6.50 to 7.46 uS
        - 5.26 to 6.74 uS
      * - Gm at vc = vdd - 0.1 V
        - 18.5 to 38.9 uS
        - 16.8 to 41.1 uS
      * - tuned vc (Gm = 12.5 uS)
        - 0.749 to 0.823 V
        - 0.785 to 0.882 V
      * - Gm times Rout
        - 190 to 406
        - 177 to 422
      * - HD3 of one cell, 100 mV peak
        - -45.9 to -66.7 dBc
        - -55.2 to -73.2 dBc

   In the whole circuit the hd3 deck gives -57.4 dBc at ss_hot as signoff runs it, and copies
   of the deck changed as in the next entry give -66.3 (tt), -44.5 (ss_cold), -48.2 (ff_cold)
   and -46.6 dBc (ff_hot), against -66.9, -55.1, -37.2, -49.0 and -50.9 dBc before. Under the
   ladder's conditions at ss_cold (vc 0.80 V, nodes 9.5 mV above vcm, 106 mV of swing) one
   cell in the DC sweep gives -57 dBc, so most of what is left comes from elsewhere. The
   ladder's nodes carry 5 mV peak to peak of common mode at ss_cold and 2.5 mV at ff_hot, and
   Gm moves 0.4 to 0.5% per millivolt of input common mode, which is the likely path. The
   -50 dBc stretch row is still open at ss_cold, ff_cold and ff_hot.

Whole-circuit decks stopping with the wider input pair
   With the widened cell, the hd3 deck as run by signoff stopped at four corners. At ss_cold
   the power-down operating point failed after gmin and source stepping, and at tt, ff_cold
   and ff_hot the transient stopped ("timestep too small", node ibias or none named) at
   1.022 us, when the bias_en buffer switches and every bias turns on. The old cell gets
   through the same operating point only by source stepping. Screening runs that stop at
   1.3 us showed that the wider input devices alone bring the failures on. With rshunt =
   1e11 instead of 1e12 the cold operating points were found and tt and ff_hot still stopped
   at the enable edge, and with 1 pF on en and clk as well those two got through while
   ss_cold stopped. The cause is not isolated, and the hd3 figures of the widened cell come
   from copies of the deck with those two changes (rshunt alone at ss_cold).

   With the deck change of the enable-edge entry below (1 ns breakpoints for 100 ns after
   enable, trtol 3, reltol 1e-3, lock start from benches/lock_start.inc), the hd3 deck ran at
   all five corners with the wide cell and rshunt at 1e12, and the main deck ran at tt and
   ss_cold.

Bias, clock phases and sequencer
--------------------------------

Phase gap too short
   One dlygate4sd1 cell in each leg of the phase generator gave a gap of only 0.39 ns. Four
   dlygate4sd3 cells in each leg gave 1.70 ns at tt, 1.16 ns at ff_cold and 2.65 ns at
   ss_hot.

Phase generator dominating the run time
   The sixteen stages of the delay-cell chains switch one after another at every clock edge,
   and a 3 us run of the ac deck took 6061 time points. Each leg now delays through a 40 kOhm
   rppd and a 74 fF MIM capacitor into a buffer. The same run takes 3881 points and 61 s
   instead of 98 s, and the gap is 2.9 ns at tt.

vcm moving with its load
   The first vcm buffer drove its output from one side of its pair only, with 8.9 kOhm of
   output resistance and a -12 mV offset, so the SC resistor's 2.5 uA moved vcm by 22 mV.
   Driving the output from both halves of the pair, through a PMOS and an NMOS mirror, gives
   2.7 kOhm and -5 mV.

Sampling error at the string ends
   With 12 kOhm units, 6 uA and 8 pF across vsp and vsn, the 4 dV that the SC resistor
   sampled was 13.7% below four times the mean dV, because the ph1 charge from vsp into vcm
   was not held by a capacitor across the string. vsp is now decoupled to vcm and vsn to vss
   with 10 pF each, with 40 kOhm units at 4 uA, and the error is -0.97% at tt.

vcm window off centre
   vcm ran from 0.628 to 0.671 V over the corners. The reference divider was cut by 3%, and
   vcm now runs from 0.618 to 0.663 V.

Time step too small at the enable edge
   The idd bench stopped at the falling edge of en. With 1 pF of pin capacitance on en and
   clk in the bench it runs through. The cause was not isolated.

Time step too small when the biases start already on
   The ac bench stopped at a clock edge near 1.25 us ("timestep too small", node ibias) when
   ibias and bias_en were on from the operating point. Starting from power-down, with ibias
   and bias_en ramped on at 0.1 us, as the chip starts, it runs through.

ready left high with the clock stopped
   A copy of the idd run at tt with ready written showed ready still high from 16.8 to 20 us, after
   en fell with the clock stopped 50 ns later and en_slow forced the hold and the biases off. The
   sequencer cleared its registers only on a clock edge with en low. Every register now clears
   while en_fast is low, and ready is gated by en, so it falls with en whether the clock runs or
   not (idd bench, figure ready_low_ns).

Sequencer registers unknown in the co-simulation at power-on
   With the clear taken from en_fast, a short co-simulation from power-on with en low and no
   clock, with a copy of the RTL that printed its registers, kept every register unknown until
   en_fast fell. ivlng puts 0 on every Icarus input before the Icarus processes start, so a clear
   input that starts low brings no falling edge. The co-simulation wrapper now holds the clear
   input high for the first 1 ns, and the registers clear 1 ns after power-on. A kit-cell flip-flop
   is held by the level and needs no such pulse.

Density rules on the routed sequencer
   The platform's KLayout deck (make drc in the stock flow) gave 15 items on the routed
   sequencer, all of them density and coverage rules (AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to
   M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d) on a block about 100 um across. With
   the flow's own metal fill (USE_FILL = 1) the two TopMetal rules passed and 13 items remained.
   These rules are judged on the chip after its fill, so flow/run_flow.py prints them apart and
   counts every other item of the deck as a violation.

Gate-level bench with the kit's Verilog models
   The routed netlist (6_final.v) with the kit's cell models in Icarus left every output unknown.
   Icarus does not accept the models' ifnone edge paths, and with those lines left out it does
   not connect the delayed clear of the $recrem checks, so every flip-flop stays unknown.
   `make flow-netlist` reads the netlist in Yosys with the cells' Liberty functions instead, and
   after `make flow` it passes the reset test (x_outputs = 0) and the self-checking bench
   (91 checks, failures = 0) in Icarus.

en reaching the sequencer's counter without synchronisation
   The counter's enable takes en directly beside the two-flop synchroniser, so that the hold is
   taken on the first rising clock edge after en falls. An en fall within a flip-flop's setup and
   hold window of that edge can leave released metastable for part of a cycle and glitch the hold
   once (design review W6). A trial on a branch (sequencer-metastable, b1bee8a) samples en in a
   register on the falling clock edge, cleared by en_fast like the others, and takes the
   counter's enable from it. The register has half a period to resolve, and the hold is taken 0.5
   to 1.5 periods after en falls, 375 ns at most. en_slow's capacitor went from 2 to 2.4 pF, which
   gave 0.66 us at tt and 0.52 us at the ff_cold_lv crossing in a deck of the RC and its buffer
   alone (0.55 and 0.44 us before), and an NMOS driven once en and en_slow are both low empties
   the RC node as soon as en_slow falls. The logic bench and the reset test pass, with the hold
   expected on the second rising edge when en falls in the clock's low half. At tt the idd deck
   gave 383.7 uA active, 0.0512 uA in power-down and 0.0515 uA with the clock stopped (0.0502
   and 0.0508 uA in this tree), and the main deck the same figures as this tree. It is not in
   this tree, because the flow's constraints time en into the new register at zero budget and
   need an exception before the flow can be run on it, and the hold-phase sweep and the wake
   and hold benches' breakpoints then need checking.

Tuning loop and hold
--------------------

Integrator too slow for the packets
   At 10 uA the Miller OTA left x 4 to 9 mV above vcm at the end of ph2, a Gm error of 1 to
   2.7%. The dip of about -100 mV after each packet rang out slowly, and x ramps at
   125 mV/us rather than 62.5 mV/us, because it receives twice one output's current. The OTA
   now runs at 24 uA with a zero resistor, for a crossover near 9 MHz, and the residual error
   in an exploration run with ideal sources was about 0.3% at tt.

SC top plate taking charge from x
   With the top plate switched between vsn and x, its parasitic capacitance took charge from
   x and gave +1 to 2% of error. The top plate now moves only between vcm and x, which sit at
   the same voltage, and the error is -0.1 to +0.15% at every corner.

Mid-rail switches too resistive at ss_cold
   At 1.08 V and ss_cold an L = 0.13 um transmission gate is about 100 kOhm at 0.64 V, and
   each transfer fell 10 to 15% short. The switches use L = 0.5 um with 4 um NMOS and 8 um
   PMOS.

PMOS leakage into x
   A 12 um PMOS on x leaked 250 pA at ff_hot, against the 100 pA that the hold allows. The
   kit's junction leakage is about 20 pA per um of width, linear in reverse bias. The inner
   PMOS was cut to 2 um and the NMOS widened to 12 um, and the leakage into x in power-down is
   41 pA at ff, 1.32 V and 105 C (a plain ngspice deck with x forced to 0.64 V).

Wide single fingers
   A single-finger 32 um PMOS gave a different Vsg from 8 fingers of 4 um at the same
   current density. Wide devices are split into fingers of 4 um or less.

Integrator bench thrown off by leakage
   A 10 GOhm resistor with a current source, used to set the DC point of the open loop, was
   thrown off by picoampere leakage. A bench transconductor behind a 0.16 uHz low-pass sets it
   instead.

Time step too small after clock edges
   With reltol = 1e-3, and in places with 3e-4, gear and trapezoidal runs of the acquisition,
   ac, main and hd3 decks stopped with "timestep too small" about 1 ns after a clock edge,
   while the first kit cell on the clock pin switched. The node that ngspice named changed
   from run to run (ibias, vcm, drivep). The cause was not isolated, and the transients then
   ran at reltol = 1e-4. Later, with the phase generator's RC delays and the operating points
   of every corner mended, ac, noise, acquire, hd3, wake and hold ran at 1e-3 at every corner
   they are run at, and main and idd stayed at 1e-4 (see the enable-edge entry below).

Whole-circuit runs too slow for CI
   A first main run with the XSPICE sequencer took over an hour for 100 us, because ngspice
   lowers trtol to 1 whenever an XSPICE device is present. The whole-circuit benches set
   xtrtol = 7, which restores the default time-step control. Four microseconds of the main
   deck then took 109 s instead of 202 s at reltol = 1e-4.

Predicted lock start biased by the operating point
   A DC sweep of a spare replica was planned to predict the locked vc, so that locks start
   close to it. At the DC operating point the SC resistor is at rest, the reference string
   carries no switched load, and vcm sits near 0.55 V instead of 0.64 V, so the sweep
   predicted 0.90 V against a locked 0.78 V. The locks start from an empty hold instead,
   which takes about 15 us at tt.

Hold at a chop phase raising the power-down current
   A sequencer that takes the hold where the chop triangle crosses its mean (it toggles chop on
   the first clock edge with en low if the triangle is moving away from its mean, and takes the
   hold 0 to 4 cycles later) held the charge within 1.7 mV of the locked mean at six en-fall
   points over one chop period and three mismatch samples, against 11.7 mV with the hold taken
   on the next clock edge (hold bench at tt and 105 C, schematic blocks, extracted gm cell). It
   needs en_slow to wait longer, and with en_slow at 800 kOhm and 3.5 pF a copy of the idd run
   gave 0.283 uA in power-down with the clock running, against 0.048 uA, because the slow RC
   leaves the en_slow buffer's input near 0.3 V for microseconds and its first stage conducts.
   That sequencer is not in the tree. A pull-down on the RC node once en_slow has fallen would
   remove the current, and has not been simulated.

vcm start-up slowed by the wider gm cell
   With the gm cell's input pair and cascodes widened (m = 8 cascodes), the bias_startup bench
   took 1.71 to 2.46 us from vcm = 0 (CI job of de08b28), against at most 1.97 us before, and
   missed its 2 us at four corners. The nine cells' cascode gates load vcm twice as much, and the
   vcm buffer charges them more slowly. A copy of the bench at ss_cold with vsn decoupled to vss
   again gave 2.53 us, so the string change made at the same time is not the cause.

   Three changes of the vcm buffer were run with `signoff sim signoff/zamtune.toml bias_startup`
   (extracted gm cell):

   - The buffer's tail doubled to 4 uA, with 1.75 uA sources beside the load diodes so that the
     output devices keep their 8 uA at rest. At start-up the output device can then carry nine
     times its rest current. This gave 1.86, 1.90, 2.20, 1.73 and 1.35 us at tt, ss_hot, ss_cold,
     ff_cold and ff_hot, with the buffer's phase margin at 67.5 to 74.9 degrees. It is in the tree.
   - The output device and the sink at 12 uA each as well gave 2.08 us at ss_cold, for 8 uA more
     supply current. It is not in the tree.
   - The vcm decoupling raised from 5 to 10 pF on top of that gave 2.11 us at ss_cold.

   At ss_cold vcm reaches 0.60 V 1.2 us after enable, and is then pushed 30 mV above its final
   value over the next 0.8 us while the gm cells' PMOS load reference vbp falls (about 17 pF of
   load gates from a 5 uA sink) and the cells' cascode gates, which sit on vcm, take its charge.
   A faster vbp, or a cascode gate bias apart from vcm, is what is left to try.

gm_rout of the widened cell under its row at one crossing
   After the input pair and cascodes were widened, the gm bench gave Gm·Rout = 146.3 at the
   ff_hot_lv crossing (fast transistors, 1.08 V, 105 C, best-case passives), against 150 and
   against 156 there before (make crossings, extracted gm cell). The five locked corners give
   176.6 at least. A copy of the deck with a 0 V source in series with each cascode at outp
   split the conductance into one output at the tuned vc, with the outputs 10 mV apart.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Through the PMOS cascode
        - Through the NMOS cascode
        - Gm·Rout
      * - tt
        - 21.4 nS
        - 54.7 nS
        - 328.8
      * - ff_hot (1.32 V)
        - 16.1 nS
        - 125.5 nS
        - 176.6
      * - ff_hot_lv (1.08 V)
        - 45.4 nS
        - 125.5 nS
        - 146.3

   ff_hot and ff_hot_lv differ only in vdd. vbc is a diode on vdd, so the PMOS loads keep their
   0.23 V and the PMOS cascode takes the whole 0.24 V that the supply loses. At 1.08 V it is left
   with 0.203 V against 0.152 V of Vdsat, and its gds rises from 1.03 to 3.19 uS. The NMOS side
   sits under vcm and does not move with vdd, but it is the larger part at 105 C. The NMOS
   cascode's Vds equals its Vgs, since its gate and the output are both at vcm, and it has
   0.158 V against 0.144 V of Vdsat. The input devices get only the difference between their
   Vgs and the cascode's, 0.146 V against 0.169 V of Vdsat, so they sit in triode.

   A sweep of the vbc reference current from 0.4 to 3 uA per unit in a copy of the bench gave
   at most 148.1 at ff_hot_lv (at 1.4 uA, against 1.25 uA now). Any shift of vbc moves Vsd
   between the PMOS cascode and the loads and injectors under it, and the split in the tree is
   within 2 of the best, so the cascode bias alone cannot meet the row.

   Ten fingers instead of six in each PMOS cascode (10u/1u) lower its Vsg by 25 mV and its
   Vdsat by 8 mV. In the extracted cell with m = 10 on those two devices, the loads and
   injectors at ff_hot_lv get the 25 mV, their gds falls from 1.49 and 2.15 uS to 0.96 and
   1.54 uS, the PMOS side falls to 33.4 nS, and the gm bench gives 157.3. The table gives the gm
   bench on a schematic copy of the cell with the drawn finger split (2 x 3 um input devices,
   16 x 10 um cascodes). Gm at vcm, the tuned vc, Gm at vdd - 0.1 V and HD3 of one cell do not
   move, and the output common mode rises by 0.5 to 1.4 mV.

   .. list-table::
      :header-rows: 1

      * - PMOS cascode fingers
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
        - ff_hot
        - ff_hot_lv
      * - 6 (drawn)
        - 328.7
        - 203.7
        - 362.2
        - 421.4
        - 176.6
        - 146.2
      * - 8
        - 353.0
        - 215.7
        - 407.2
        - 458.3
        - 180.9
        - 153.7
      * - 10
        - 368.0
        - 220.9
        - 438.7
        - 482.1
        - 182.9
        - 157.2

   The cmfb bench with the same extracted cell gave 60.2 to 74.2 degrees at the five corners,
   against 61.6 to 76.1, with no wiring added for the new fingers. The change
   needs the gm cell and the ladder drawn again, so it is not in the tree. A narrower input pair
   (2 x 2.5 um) gave 156.1 at ff_hot_lv, but -49.6 dBc of HD3 at ss_cold with vcm at 0.61 V and
   the inputs 9.5 mV above it, against -54.0 dBc, so it was not kept.

   Note that the schematic's single 6 um input fingers and 20 um cascode fingers give 128.0 at
   ff_hot_lv in the same copy, so a schematic run of this row must use the drawn fingers.

Step at the hold release
   The wake deck gave a step of vc_int at the release of 5.1 to 5.6 mV at wake_count 63 (CI job of
   de08b28). Copies of the wake and hold decks with the summing-node currents and the hold
   switches' nodes written (tt, 105 C) split it into a rise of vcm's cycle mean of 2.7 mV and a
   rise of the charge on Cint of 2.6 mV in the first clock cycle. b, tied to vcm through the whole
   powered hold, moved about 40 mV to its operating point after the release, and the replica's
   common-mode current that moved it reached x too. Three lengths of b's tie after enable were
   run in the wake deck at tt and 105 C:

   - 0.55 us: b was let go while vcm and the gm cell biases still rose, fell to 0.33 V and was
     0.18 V from its operating point at a release 2.3 us after enable. wake_count 8 gave a step
     of 20.6 mV and 7.8 % of corner error.
   - 1.1 us: 6.5 mV and 3.2 % at wake_count 8. wake_count 63 gave 1.71 mV.
   - About 4 us, longer than the shortest hold at every corner: 4.57 mV and 1.31 % at
     wake_count 8, 1.87 mV and 0.41 % at wake_count 63. This is in the tree.

Figures read from an unsettled lock
   The ac, noise, hd3 and main benches read their figures after fixed locks from a start fitted
   to acquire runs. The loop settles with a time constant of about 4 us and overshoots once, and
   the plane of the fit left tt 5.6 mV of charge off. After an 8 us lock f3db came out 0.9766 MHz
   at ss_cold and 0.9837 MHz at ff_hot (CI job of de08b28), against 0.9858 and 0.9905 MHz once
   the ac bench locks until its drift has settled (extracted gm cell). At tt the 8 us lock read
   0.99307 MHz, close to the 0.99295 MHz of a 40 us lock only because it ended near the trough of
   the overshoot, where vc passes its final value. The ac and noise benches now lock until the
   drift over a chop period is below 0.07 % of corner, and every tuned bench prints that drift
   as a row.

Restarted lock searches settling off the lock
   A search of the start charge that restarted the ac bench's transient from each new start, with
   the string, vcm and the filter carried over, ended with a drift of 0.009 % at tt but vc 0.95 mV
   under the 40 us lock (f3db 0.98798 against 0.99295 MHz). Each restart gives only the nodes
   in its initial condition, and whatever else holds state settles again in the first chop
   period and is taken for the loop's drift. Charge moved into x and the filter within one
   transient did no better, because 4.5 us steps mixed the phases of the chop triangle and the
   drift after a correction kept the momentum of vc. The lock is now one transient that runs
   until it has settled.

Lock without the ladder moving the charge
   With the ladder left out of the ac bench's lock, whose vc comes from a source anyway, a step
   took a third of the time, but the loop settled with vc 1.66 mV lower at tt (0.826592 against
   0.828253 V, about 0.85 % of corner). The ladder's cells load vcm and the bias lines, and the
   SC resistor's packets return through vcm. The ladder stays in the lock.

Operating point lost at a crossing
   At ss, 1.08 V, -40 C with best-case passives the ac bench, main and hd3 stopped in their first
   operating point ("Transient op failed, timestep too small", trouble at ibias), while bias_gen
   alone starts there. In the ac bench the failure came whenever vc and vc_int were both given at
   one voltage, and went away with either left out or with them 1 mV apart, so the ac and noise
   benches now leave vc to follow vc_int through the filter. In main, which starts in
   power-down, the outcome follows the start values rather than any one node: with vc given
   through the middle of the ripple filter main started at all eight crossings but lost its
   operating point at ss_cold once the start charge moved by 2.3 mV, and with the start charge
   set by gated sources after the operating point it failed as well. main and hd3 keep their
   initial condition, which starts at the five corners, and the crossing stands in signoff/pending.

Whole circuit
-------------

No operating point at ss_cold
   The whole-circuit decks (main, hd3), the acquire deck and the noise deck stopped at ss_cold
   with "Transient op failed, timestep too small" before the first time point, and every node
   of the failed iteration read nan. Three causes were found by removing one part at a time
   from copies of the decks at ss_cold. bias_gen is self-biased through vcm, and with vcm left
   free the acquire deck failed even with no other initial condition; with vcm given it ran.
   In the ac deck, which starts powered, the charge on Cint given by .ic failed the same way
   until vcm was given as well. In the whole-circuit decks the ladder in power-down has nodes
   held only by junction leakage; the deck ran with the ladder replaced by resistors, and with
   rshunt = 1 TOhm. The ac, noise and acquire decks now give vcm, and main and hd3 run with
   rshunt. A supply ramp from 0 V failed at the enable edge instead, and raising itl1,
   gminsteps and srcsteps did not help.

main at ss_cold stopped again after the lock start was fitted again
   Once the acquire runs were fitted again after b's tie and the vcm buffer's tail changed, main
   at ss_cold stopped in its first operating point ("Transient op failed, timestep too small",
   every node nan) with rshunt = 1 TOhm. Start-only copies of the deck (set-up and 50 ns) with
   the charge on Cint moved by up to 5 mV from two fits stopped from 7 of 14 starts, and with
   rshunt = 100 GOhm all 12 that were tried started. The full run at ss_cold with 100 GOhm then
   stopped at 3.298 us, "timestep too small" at node ibias, at the release. Breakpoints every
   1 ns from 3.2 to 3.4 us, round the clock edge at 3.26 us that releases the hold, carried a
   copy through (vc_final 0.8033 V, lock_residual_pct 0.009). main and hd3 carry both, and
   start at all eight crossings (python3 tools/crossings.py main hd3 --start) and run at the
   five corners. 100 GOhm draws at most 9 pA from a node at 0.9 V; the hold and wake decks keep
   no shunt.

idd with no operating point at two cold crossings
   Start-only runs of the idd deck (python3 tools/crossings.py idd --start, with the deck that
   signoff sim writes at tt) stopped in their first operating point at ss_cold_hv and ss_bcs_cold
   ("Transient op failed, timestep too small", every node nan after gmin and source stepping
   failed) and started at the other six crossings. In power-down at slow and -40 C the tuning
   loop's nodes are held only by femtoamperes of leakage, far from the 0 V that Newton starts
   from. vcm sits at 0.29 V at ss_cold_hv against 0.03 V at tt, b and xs at 0.35 V, the SC top
   plate at 0.65 V and the Miller OTA's second stage within 60 mV of the supply. A nodeset of
   every node at its power-down value at tt started both crossings with no shunt, and
   nodesets of different groups found the same operating point within 0.3 mV. At ss_cold_hv a
   nodeset of the OTA's ps and n1 alone was enough. At ss_bcs_cold the OTA, the top plate, vcm,
   b, xs and the replica's main nodes together were not, and the whole tuning loop was needed.
   The 100 GOhm shunt that starts main and hd3 also starts ss_cold_hv, but it pulls vcm down to
   0.16 V and would add to the power-down current, so it is not used.

   The deck now includes benches/idd_start.inc, a nodeset of the tuning loop and vcm at their
   power-down values at ss_bcs_cold, and starts at all eight crossings. At the two cold
   crossings its operating point lies within 0.21 mV of the one found from the nodeset of every
   node, and at tt within 0.1 uV of the one before. The full run at tt gave 383.54 uA active
   (383.52 before), 0.05022 uA in power-down and 0.05075 uA with the clock stopped (both
   unchanged) and 0.54 ns for ready to fall (0.55 before), with every logic edge in place.

Ladder corner pulled by the common-mode offset
   The first ac run at tt gave 0.91 MHz. The ladder's nodes sat 21 mV above vcm, because the
   NMOS sinks and PMOS sources in bias_gen that feed the gm cells' references ran at drain
   voltages far from those of their own references, and single wide devices mirrored units of
   another width. With the cell's Gm moving 0.35 to 0.52% per millivolt of input common mode,
   the ladder's Gm fell about 9% below the replica's. The references are now fed by whole
   units of the input mirror through cascodes with their gates on vcm, the vbp, vbc and vbn
   references match the gm cell's diodes within 2 to 4 mV at tt, and the ac bench at tt gives
   0.98 MHz.

Wake runs voided after the deck's reset
   The wake deck reset the circuit after the transient to take two operating points of a
   spare gm cell pair. After that reset the d_cosim sequencer reported mismatched port counts
   (8/0 and 4/0), and signoff voided the whole run. The corner is now measured in the same
   transient from a 1 MHz tone against a 500 kHz tone, with no reset.

Small-signal analyses with the references off
   The ac and noise benches start ibias and bias_en from zero so that the lock begins in
   power-down. The operating point of the following AC analysis took those sources at their
   zero starting values, so every bias was off and the run gave 0.015 MHz. A parameter now
   switches both sources fully on before the operating point.

ready not seen in the co-simulated run
   In the first main run at tt, ready never crossed 0.6 V in 60 us. The sequencer was never
   reset at power-on, because en started low with no falling edge, and Icarus held every
   register unknown. Every register now clears on a clock edge with en low or the
   synchroniser not full, and the outputs decode an unknown state to the power-down state.
   main at tt now sees hold fall 2.29 us and ready rise 3.26 us after enable, and chop toggle
   every 2 us.
   That decode hid unknown registers from every test, and the sequencer now clears its
   registers from en_fast instead (see "Sequencer registers unknown in the co-simulation at
   power-on" above).

Wake-up kicked by the replica's free node
   At wake_count 8 the wake deck gave a corner error of 3.5% and a 8.8 mV step of vc_int at
   the release (tt, 105 C). A deck with 20 us of power-down and the replica's nodes saved
   showed the cause. In power-down the free node b sank to 275 mV below vcm, and the replica's
   low-gain CMFB brought it back only slowly; at the release it was still 190 mV from its
   operating point, and the charge that restored it went into x as well, so vc_int - x dipped
   by 38 mV. b is now tied to vcm in powered hold.

Corner spread from the replica's secant Gm
   The replica measured its Gm with dV = 106 mV at its input, its secant Gm, while the ladder
   works at its small-signal Gm. The two part by an amount that follows the cell's third-order
   term, which changes sign and size over the corners, and f3db spread from 0.966 (ss_hot) to
   1.047 MHz (ff_hot). With the string current halved (dV = 53 mV) two ac runs gave 0.990 and
   1.031 MHz.

Lock start fit out of date
   The fit that predicts the locked charge for the ac and noise decks was made for the
   thirty-device triode stack. With the twelve-device stack it was 27 mV high at ss_hot, and
   the ac deck's vc still drifted 9.6 mV over the last 4 us of its 10 us lock. It was fitted
   again to 24 us locks at the five corners, within 0.2 mV of each.

Noise read from the wrong plot
   The noise deck took its integrated noise from the plot noise2, and after the lock, the
   operating points and the reset that plot held the spectrum instead, so the run gave no
   value. The deck now reads the current plot after the analysis.

Supply current deck with no operating point
   Once the ripple filter was cut from vc_int in power-down, vc had no DC path in the idd
   deck's operating point at tt, and the deck stopped. vc is now given with the empty hold.

Phase sweep refused by signoff
   The hold and wake decks took the phase at which en falls as a parameter used only inside
   another .param, which signoff refuses for a swept parameter. The make target now sweeps
   the time tfall directly.

Hold moved by the reference current
   The first hold phase sweep switched the reference current off together with en. With the
   hold taken on the next clock edge, the biases ran with no reference for up to one period,
   and the held charge moved by up to 37 mV at tt and 105 C. The reference current must now
   stay on for 1 us after en falls, and the benches keep it so. The held charge then lies
   within 0.3 mV of its mean at all eight phases (doc/hold_phases.rst).

Supply current deck stopped at the forced power-down
   With the reference current switched off with en and the clock stopped, the idd deck at
   reltol 1e-3 stopped with "timestep too small" at node ibias when en_slow turned the biases
   off. The deck runs at reltol 1e-4 and keeps the reference current for 1 us after en falls.

Corner 12% low at ss_cold
   Once the ac deck had an operating point at ss_cold, it gave f3db = 0.877 MHz after a
   settled lock. Halving dV left the lock unchanged there (vc 0.749 V, vcm 0.610 V before and
   after). Doubling the SC resistor's hold switch moved f3db by +0.2% and shorting it by
   +0.6%, so the path through it is not the cause. Two terms were then measured. The ladder's
   nodes sit 9.5 mV above vcm at ss_cold, and with vc raised by 9.5 mV the ladder alone gave
   0.920 MHz (+4.9%); a gm cell beside the ladder in the same operating point lost 5.9% of Gm
   for a 9.5 mV higher input common mode. The replica's Gm at the locked vc, read in the
   operating point, sits about 6% under the target that the wcs Csc (+10%) sets. A 5 us lock
   with the SC resistor's plates saved showed most of it: each packet drains the 10 pF string
   end capacitors, and the bottom plate swings 181.8 mV between the ends of ph1 and ph2
   against a mean vsp - vsn of 190.1 mV at ss_cold (-4.4%), and 197.3 against 203.7 mV at tt
   (-3.1%). The loop tunes the replica to the sampled charge, so Gm ends low by that much.
   Both terms were then mended, see the next entry.

Corner spread from the cells' common-mode offset
   One gm cell connected as a ladder termination, with bias_gen in an operating point, sits
   +1.2 mV off vcm at tt, +9.1 mV at ss_cold, +6.5 mV at ss_hot, -4.6 mV at ff_cold and -6.8 mV at
   ff_hot. The tails' drains sit at 0.13 V at ss_cold and 0.29 V at ff_hot while their reference
   diode sits at its Vgs, so the tail current parts from the load current by a few percent, which
   the 50 uS CMFB turns into those offsets. The replica's inputs sat on the string centred on
   vcm, so the ladder's Gm parted from the replica's by 0.5% per mV. The string is now centred on
   a spare gm cell connected as a termination, at the ladder's common mode. In copies of the ac
   deck with a 30 us lock (extracted gm cell), ss_cold went from 0.877 to 0.930 MHz. With the
   string ends doubled to 20 pF it gave 0.955 MHz, and tt 0.983 and ff_hot 0.995 MHz. Two smaller
   terms remain. The string's top source and bottom sink differ by up to 7% at ss_cold, and the
   difference flows into the centre, so the replica's inputs sit 2.4 mV (tt) to 4.3 mV (ss_cold)
   below it. Doubling the SC resistor's switches gave only +0.6% at ss_cold. With Csc raised by
   2.5% the same copies gave 0.980 (ss_cold), 1.043 (ss_hot), 0.997 (ff_cold) and 1.020 MHz
   (ff_hot), so Csc is now raised by 1.5% instead, which leaves about 3% of room at both ends.

Corner low with the wide input pair
   With the wide input pair and cascodes, the acquire runs locked vc 39 to 55 mV higher than
   before, and the ac deck (extracted gm cell, lock start fitted again) gave 0.985 (tt), 1.011
   (ss_hot), 0.964 (ss_cold), 0.970 (ff_cold) and 0.980 MHz (ff_hot), against 1.008, 1.027,
   0.969, 0.999 and 1.019 MHz with the narrow cell. The corners now lie 4.7% apart, centred near
   0.987 MHz. Csc was raised from 1.586 to 1.606 pF (w = l = 32.67 um), and the lock start was
   fitted again. The ac deck then gave 0.9997 (tt), 1.024 (ss_hot), 0.977 (ss_cold), 0.984
   (ff_cold) and 0.994 MHz (ff_hot), with 0.49 to 0.70 dB of ripple and 39.8 to 40.4 dB of
   stopband. The two slow corners lie 2.3 to 2.4% from 1 MHz, so the corners' own spread, and
   not the centring, now limits the margin. The fit of the lock start is linear in supply and
   temperature with their product, and it leaves up to 4.7 mV of lift at five corners. At tt
   the ac deck starts 4.0 mV above the lock, and vc still falls 0.7 mV per 2 us at the end of
   its 8 us lock, which reads f3db a few tenths of a percent high.

Corner spread under mismatch
   The ac deck with ten mismatch samples at tt gave 0.940 to 1.023 MHz (mean 0.985 MHz, 2.4%
   sigma, one sample under 0.95 MHz) with the wide cell and the 1.586 pF Csc, against 0.979 to
   1.055 MHz with the narrow cell. Over the samples f3db follows the locked vc - vcm with a
   correlation of 0.92, at 0.31% per mV, so the spread is set on the replica's side of the loop,
   where one cell and one string centre stand against the mean of eight ladder units.

   A DC deck of 24 extracted cells per run, four seeds, at tt with vc at 0.826 V and each cell
   connected as a termination (inputs and outputs at a common voltage swept from 0.62 to 0.66 V)
   and ideal references, split the terms up by giving mismatch to one group of devices at a time.

   .. list-table::
      :header-rows: 1

      * - Devices with mismatch
        - Gm, sigma
        - Output common mode, sigma
      * - every device
        - 1.63%
        - 2.40 mV
      * - triode stack
        - 1.34%
        - 0
      * - input pair and cascodes
        - 0.70%
        - 0.11 mV
      * - tails
        - 0.16%
        - 0.77 mV
      * - CMFB sense pairs, diode and dummy
        - 0
        - 2.21 mV
      * - CMFB injectors
        - 0
        - 0.61 mV
      * - PMOS loads and cascodes
        - 0
        - 0.19 mV
      * - degeneration and phase lead
        - 0.03%
        - 0

   Gm falls 0.47% per mV of input common mode, so the spare cell's common-mode offset moves the
   replica by 1.1% (one sigma), and the replica's own Gm by 1.6%. The ladder averages its units'
   terms, and the sum, about 2.2%, is close to the 2.4% of the ten samples. The string and the
   SC resistor were not split out. Sense pairs of 8/2 um instead of 4/1 um
   in every cell were tried in the same DC deck. They cut the common-mode offset from 3.1 to 2.5 mV
   (with the references' mismatch included), which would take the f3db sigma from about 2.2 to
   2.0%, and they moved the mean offset by 1 mV, so the change was not made. A replica of several
   cells in parallel, or a stack of larger area, would address the larger term, and both cost
   supply current or run time.

Corner spread under mismatch with the larger triode stack
   To cut the replica's own Gm spread, every gm cell now has a triode stack of twenty-four
   1.6/0.18 um devices instead of twelve 0.8/0.18 um devices, four times the gate area at the
   same w/l and channel length. The options were weighed in a DC deck of schematic gm cells at
   tt (72 cells of each kind over three mismatch samples, vcm at 0.634 V, vc swept, ideal
   references, Gm read where the cells' mean is 12.5 uS, output common mode read on cells
   connected as terminations).

   .. list-table::
      :header-rows: 1

      * - Triode stack
        - Gm, sigma
        - vc at 12.5 uS
        - Output common mode, sigma
      * - twelve 0.8/0.18 um
        - 1.64%
        - 0.834 V
        - 2.84 mV
      * - twenty-four 1.6/0.18 um
        - 0.89%
        - 0.823 V
        - 2.54 mV
      * - twelve 1.6/0.36 um
        - 1.02%
        - under 0.74 V
        - not run

   The longer devices have a lower threshold, so they would raise Gm at vc = vcm and were not
   used. With mismatch on one group of devices at a time, the output common mode of the
   twelve-device cell splits into the CMFB sense pairs (1.77 mV), the CMFB diode and dummy
   (1.27 mV), the tails with the CMFB tails (1.25 mV) and the injectors (0.61 mV). At 0.47% of Gm
   per mV of input common mode, the replica's side was expected to go from about 2.1% to 1.5%
   (one sigma), with the spare cell's common-mode offset as the larger term left.

   The other options were not built. A second replica cell draws another 30 uA, and idd_active
   was 370.5 uA of 400 uA at tt. It would also double the current into x, so Csc and the packets
   drawn from the string ends would double. Resistive taps on the ladder's nodes cannot carry the
   0.14 to 0.2 uA that the string's source and sink leave in its centre, so a centre taken from
   the ladder needs a buffer of its own with an offset well under 1 mV. Larger sense pairs load
   every ladder node with their gates.

   The gm bench at the five corners (extracted cell) gives the figures below, and cmfb_stability
   (61.6 to 76.1 deg), startup (0.76 to 1.10 us) and replica_offset (0.15 to 1.28 nA) stay met.

   .. list-table::
      :header-rows: 1

      * - Figure
        - twelve devices
        - twenty-four devices
      * - Gm at vc = vcm
        - 5.26 to 6.74 uS
        - 5.35 to 6.77 uS
      * - Gm at vc = vdd - 0.1 V
        - 16.8 to 41.1 uS
        - 17.7 to 42.3 uS
      * - tuned vc (Gm = 12.5 uS)
        - 0.785 to 0.882 V
        - 0.778 to 0.866 V
      * - Gm times Rout
        - 176.6 to 421.6
        - 176.6 to 421.6
      * - HD3 of one cell, 100 mV peak
        - -55.2 to -73.2 dBc
        - -55.7 to -85.0 dBc

   In a single-cell AC run at tt (schematic) the phase of Gm at 1 MHz lags 180 degrees by 0.44
   degrees against 0.58 with the twelve-device stack, so the phase lead was kept. The ladder's
   stacks load vc with 79.5 fF per unit at the tuned vc (extracted cell), which the acquire and
   hold benches now carry.

   A copy of the ac deck that locks for 40 us and reads the lock over its last 6 us then gave
   0.990 MHz at tt without mismatch, and ten mismatch samples at tt gave 0.965 to 1.050 MHz (mean
   1.002 MHz, 2.4% sigma), with sample 9 at 1.0504 MHz, outside the row. Every lock had settled
   by 20 us, apart from a chop ripple of up to 3 mV peak to peak on vc. The samples are not the
   earlier ones, because the draws follow the devices in netlist order, and ten samples do not
   resolve a change of sigma from 2.2 to 1.6%. Sample 9 locked vc 199 mV above vcm against 177 to
   184 mV for the others.

   The runs show one more term on the replica's side. Each packet takes Csc (x - vcm) from x on
   top of Csc 4 dV, so the integrator's input offset shifts Gm by 0.47% per mV, and the chopper
   does not remove it. Over the ten samples the mean of x - vcm over the last 8 us ran from -2.3
   to +3.4 mV, f3db followed it at 0.53% per mV (correlation 0.49), and sample 9 had the highest.
   An integrator with its offset chopped or sampled out would remove it. The spare cell's common-mode
   offset and this offset now set the spread, and the row is still open.

   Csc was left at 1.606 pF. The samples' mean of 1.002 MHz lies within the 0.8% standard error of
   a ten-sample mean from 1 MHz, and the same copy of the deck without mismatch gave 0.990 (tt),
   1.038 (ss_hot), 0.982 (ss_cold), 0.974 (ff_cold) and 0.988 MHz (ff_hot), with 0.50 to 0.69 dB
   of ripple and 39.9 to 40.4 dB of stopband, so a lower Csc would take margin from ff_cold.

Acquire deck with no operating point at ss_cold
   With the twenty-four-device stacks the acquire deck stopped at ss_cold with "Transient op
   failed, timestep too small", with the ladder's load on vc at 0.32 pF as well as at 0.64 pF. The
   deck starts in power-down, where the inner nodes of the replica's and the spare cell's stacks
   are held only by junction leakage, twice as many as before. With rshunt = 1 TOhm, as main and
   hd3 run, the operating point was found and the lock ran through. The lock start in
   benches/lock_start.inc was then fitted again from acquire runs of the larger stack, at ss_cold
   with rshunt and at the other four corners from the deck before that change, and it lies within
   5.4 mV of every run's locked vc. The hold presets were fitted again in three passes of the hold
   deck, the last two within 0.34 mV of each other's held charge, and the second gave 0.28 (tt),
   0.54 (ss_hot) and 3.17 mV (ff_hot) of droop at 105 C (extracted gm cell).

No operating point with the string centre floating
   With the string centred on the spare cell, the acquire deck at ss_cold stopped again with
   "Transient op failed, timestep too small". It starts in power-down, where the spare cell is off
   and vladder and the string had only junction leakage to hold them. vladder is now tied to vcm
   by a transmission gate in power-down, as the string centre was before, and the deck starts.

Reference string off centre at an early release
   After 1 ms of power-down the wake deck at wake_count 8 gave 1.8 to 3.5% of corner error at
   105 C. The string end vsn is decoupled to vss, and in power-down it discharges through the
   string into vcm, which sinks to about 25 mV. At the release, 2.3 us after enable, the string
   still sat about 90 mV below its place around vcm (tt), so the replica's input common mode
   was off and vc_int - x dipped by 9 to 14 mV before the string settled, about 5 us after
   enable. With 20 us of power-down the same deck gave 0.32%. Two figures bound the fix. With the
   biases off, vcm at 0.65 V loses 263 nA at ff_hot, 85 nA at tt and 24 nA at ss_hot (105 C) and
   9.4 nA at tt and 27 C, so a keeper for vcm alone would have to supply that. In the hold bench's
   first lock the string ends settle with a time constant near 2 us even after vcm has settled,
   so the ends must also keep their charge through power-down, and vcm alone is not enough.

   vsn is now decoupled to vcm, as vsp is, so both ends ride on vcm as it collapses and comes
   back. In copies of the hold deck run 8 us past the release (tt, 105 C, wake count 8, extracted
   gm cell), the replica's input difference at the release was 68.0 mV against 51.6 mV locked
   before, and 44.3 against 51.7 mV after, and the dip of vc_int - x after the release fell from
   33 mV to under 1.5 mV. The ends' offsets of about 0.1 V from vcm are still lost through the
   string in power-down and rebuilt by the string's source and sink after enable, and at the
   release they have reached 85 to 90%. The ph2 packets now return through the vcm buffer, and the
   ac run at tt went from 1.0078 to 1.0049 MHz with this change alone (1.0050 MHz with the NMOS-
   only hold switch as well). Switches that cut the ends from the string in power-down were not
   built. Such a switch lies in the packet path, so it must pass vsn (about 0.5 V) at ss_cold,
   which needs an NMOS, and in power-down it must hold a node near vcm, which sinks to 25 mV. An
   NMOS with its gate at vss and both sides near 0 V leaks 2.8 nA (4/0.13 um) to 23 nA (4/0.5 um)
   at ff and 105 C, and a PMOS alone has about 70 kOhm (8/0.5 um) at 0.5 V and ss_cold.

   The wake deck at wake_count 8 then gave 1.08% of corner error at tt, 1.22% at ss_hot and 1.13%
   at ff_hot (105 C, extracted gm cell), against 11.4, 15.1 and 10.3% before, and at wake_count 63
   0.06% at tt, 0.04% at ss_hot and 0.15% at ff_hot, against 0.78, 1.02 and 1.65%.

Charge on Cint lost at ff_hot
   The hold bench gives 7.75 mV of droop over 1 ms at ff_hot and 105 C, against 2.08 mV at tt.
   The floating x sinks from 0.64 to 0.36 V with vc_int, and about 150 pA flows into x from the
   junctions of the two hold switches and the OTA's input. A DC deck of the powered-down devices
   on x (schematic, ff, 1.32 V, 105 C) splits it up. At x = 0.6 V the drain junction of each inner
   PMOS passes 44 pA into x from its n-well, the OTA's input device 17 pA (67 pA at 0.3 V), and the
   NMOS junctions take out only about 1 pA per micrometre of width. The PMOS junctions therefore
   set the droop, and they grow as x sinks. Near vcm the inner PMOS carried little of the packet
   (about 30 kOhm at 0.6 V and ss_cold, against 2.2 kOhm for the four NMOS units), so the hold
   switch is now NMOS only, with its one middle node pulled to vdd in power-down. The hold deck
   then gave 2.80 mV of droop at ff_hot, 0.34 mV at tt and 0.66 mV at ss_hot (105 C, extracted gm
   cell), against 7.76, 2.11 and 0.69 mV with the PMOS half.

Third harmonic at ss_cold
   The hd3 deck gives -37.2 dBc at ss_cold, where the deck had no operating point before. A
   gm cell alone gives about -46 dBc at the slow and cold crossings. In a DC sweep of one
   extracted cell under the ladder's conditions at ss_cold (vcm 0.61 V) it gave -36.2 dBc, and
   -68.4 dBc with ideal tails, while the gm bench, which holds vcm at 0.64 V, gave -45.9 dBc. The
   sources swing between 0.09 and 0.18 V and the tails, which need 0.12 V, leave saturation on
   every swing. A cell with the input pair and cascodes twice as wide gave -44.5 dBc in copies of
   the hd3 deck, but the hd3 deck then stopped at the enable edge at four corners.

   The wide cell is now in the tree, with Csc at 1.606 pF, and the hd3 deck as signoff runs it
   gives the figures below (extracted gm cell).

   .. list-table::
      :header-rows: 1

      * - Corner
        - 3 um pair, CI job of af1d7fc
        - 6 um pair
      * - tt
        - -65.6 dBc
        - -54.6 dBc
      * - ss_hot
        - -56.3 dBc
        - -58.9 dBc
      * - ss_cold
        - -38.0 dBc
        - -46.9 dBc
      * - ff_cold
        - -48.9 dBc
        - -45.9 dBc
      * - ff_hot
        - -50.8 dBc
        - -45.5 dBc

   The row's -40 dBc is met at every corner, and the -50 dBc stretch row is missed at ss_cold,
   ff_cold and ff_hot. The same deck on the 3 um cell, run on the same day from its own fitted
   lock start, gives -57.1 dBc at tt, so the CI figure of -65.6 dBc no longer stands for that
   cell either. In every run vc is still moving over the 8 to 18 us window that the tone is
   read from (see the next entry), so the tone's amplitude drifts by a few percent, and part of
   what is read as third harmonic is that drift.

vc dip after the release
   The hd3 and main decks start with 1 us of power-down and take the lock start from the fit.
   vc holds its start through the powered hold, and after the release at 3.3 us it sinks by 30
   to 40 mV until about 8 us, then climbs back over the next 10 to 15 us. At tt with the wide
   cell it reads 829 mV at 3 us, 795 mV at 8 us, 807 mV at 13 us and 824 mV at 18 us, and ready
   rises at 4.26 us, when Gm is still several percent low. The 3 um cell gives the same shape
   (783, 749, 760 and 776 mV), so the wide cell did not bring it. The reference string, which
   recharges after power-down (design review V23), may be the cause, but it was not isolated. main_corner is read from 16 to 26 us, where vc is within 5 mV of the lock, and
   gives -3.50 dB at tt and -3.94 dB at ss_cold.

Lock still drifting at ss_hot at the end of main and hd3
   main and hd3 read their figures over the last 10 us of 26 us, and their lock residual is
   0.313 and 0.316 % at ss_hot against 0.1 %, while main gives 0.024, 0.006, 0.015 and 0.058 % at
   tt, ss_cold, ff_cold and ff_hot (fitted start, extracted gm cell). At ss_hot vc_int - x is
   275.1 mV at the release (3.3 us), ramps down to 268.9 mV by 7 us, stays near 269.5 mV to
   15 us and climbs to 274.4 mV at 26 us. A copy of main at ss_hot with vsp, vsn and vcm written
   showed the string's span at 164 mV in the microsecond after 3 us against 190.2 mV settled
   (within 0.5 mV by 8 us), and the ends' common mode, (vsp + vsn)/2 - vcm, at -42.7 mV at 3 us,
   -15.5 mV at 10 us and -8.4 mV at 25 us. A copy with b and xs written showed b going from
   -12 to -48 mV from vcm within 0.3 us of the release, while vc_int - x rose 1.2 mV and only
   then ramped down. Three attempts, none kept:

   - The lock start fitted to the settled locks of the five corners: 0.311 % at ss_hot again.
   - The reference string at a quarter of its resistance (eight 2u/78u units) with twice its
     current (source and sink at m = 4), so that its span and common mode settle about four
     times faster: main gave 0.028 % at ss_hot and 0.068 % at tt, but 0.175 % at ss_cold, where
     vc_int - x still dipped by 6 mV, overshot its lock by 1.4 mV at 15 us and was still falling
     at 26 us. At ss_hot it still dipped by 9 mV. The ac bench gave 0.988, 1.0375, 0.9865 and
     0.984 MHz at tt, ss_hot, ss_cold and ff_hot.
   - b's capacitor at a quarter (0.52 pF), so that b's move at the release puts a quarter of
     the charge on Cint: 0.308 % at ss_hot, and the ramp after the release stayed (vc_int - x
     267.5 mV at 6 us).

   The ramp after the release comes neither from b's charge nor from the string's settling
   alone, and its cause is not isolated. Both rows stay in signoff/pending.

Time step too small at the enable edge, again
   The whole-circuit decks stop now and then with "timestep too small" about 30 ns after the
   enable edge, when bias_en rises, with no node named, or with no operating point at
   ss_cold. Which corner fails changes with reltol, with the tone amplitudes and with 1 pF of
   pin capacitance on en and clk. In the runs made, main ran at all five corners at reltol
   1e-4 with the pin capacitance, and hd3 at reltol 1e-3 without it; the other combinations
   stopped at one or two corners. With ngdebug set before a failure, every retry printed node
   en as nan: a Newton step diverges as the biases start, and every smaller step starts from the
   same NaN, because the kit's OSDI models take no predictor. Breakpoints every 1 ns for 100 ns
   after enable with trtol 3 let 20 of 20 short runs through, against 14 of 20 without them,
   and main, hd3 and idd then ran at reltol 1e-3 at every corner on the earlier circuit. In the
   CI job of af1d7fc, before that deck change, main at ss_cold, idd and the hold deck at tt
   stopped this way, the hold deck at 20.2 us, where its preset lock starts. The main, hd3 and
   idd decks now carry it, and the hold and wake decks hold the step short for 100 ns after both
   of their enable edges, with trtol 3. The hold deck then ran at tt, ss_hot and ff_hot. The idd
   deck then stopped the same way 25 ns after its second enable edge, and with the preset lock
   refitted for the wide gm cell the hold deck stopped at the hold (tt) and at the first release
   (ss_hot). The decks now hold the step to 1 ns after every enable edge and around every
   release and bias turn-off that they contain. The hold deck then ran through at tt, ss_hot and
   ff_hot, and the idd deck at tt.

Main tones twice the full scale
   The main deck's three tones had peaks of 80, 60 and 60 mV on the differential input, 400 mVpp
   in sum, against the 200 mVpp that the comment and the rows assume. They were halved to 80, 60
   and 60 mVpp.

Wake and hold runs too slow for CI
   The six wake runs took 839 to 951 s of CPU each and the three hold runs 224 to 253 s. The
   clock forces about 450 time points per microsecond of active time, and the first lock took
   30 us, most of it to settle the reference string from its power-on state. The 1 ms of
   power-down took about 10,000 points at a 100 ns step limit, but these points are cheap, and
   raising the limit to 5 us saved only 26 s of a hold run. Both decks now idle in power-down
   until 20.2 us with ideal switches holding vcm, the string ends, x, vc_int and vc at the values
   that 24 us locks settled to at 105 C, fitted in vdd over tt, ss_hot and ff_hot. The switches
   let go 0.7 us before the first release. The clock starts 80 periods later, so en falls at the
   same clock and chop phase, and the wake deck's first lock runs at a wake count of 8. A hold
   run now takes 84 to 96 s, and the droop is within 0.01 mV of the old deck at tt, ss_hot and ff_hot.

Preset lock fitted to the earlier string
   The hold and wake decks let their preset lock go 0.7 us before the first release. Its
   constants were fitted by hand to locks of the string with 10 pF ends, and with 20 pF ends the
   preset charge sat 16 mV under the lock at ss_hot, which was still rising by 2 mV per
   microsecond when en fell, so the held state itself was off before any power-down. The
   preset now comes from tools/wake_fit.py (make wake-fit), which fits the hold deck's own
   locked state at tt, ss_hot and ff_hot in the supply and writes benches/wake_start.inc. Each
   run starts from the preset that it fits, so the fit is run twice after a change of the circuit.

Step of vc_int at the release
   With the string fixed, the wake deck's step of vc_int at the release is 5.35 mV at tt and
   4.86 mV at ss_hot and 5.74 mV at ff_hot at wake_count 63, and 5.69, 6.16 and 5.63 mV at tt, ss_hot and ff_hot at
   wake_count 8 (105 C, extracted gm cell). At wake_count 8 it was 0.12 to 3.63 mV before, when
   the string's dip of vc_int - x after the release fell inside the step's averaging windows and
   partly cancelled it. A run at tt and wake_count 8 shows two parts. In powered hold vc_int - x
   sits about 3.5 mV above its locked mean (181.7 against 178.2 mV), while the hold deck, which has
   no ladder, restores it within 1 mV, so the extra charge comes with the ladder or the ripple
   filter's bypass during the hold or the restore. At the release vcm rises by about 2.6 mV for a
   few microseconds, since the SC resistor's ph2 charge now returns through the vcm buffer. The
   cause of the first part is not isolated yet.

Power-down current from b's tie delay
   In the CI job of c7efcc4 the idd deck at tt gave 1.218 uA in power-down and 5.486 uA in a
   power-down with the clock stopped, against 0.5 uA (0.050 and 0.051 uA in the job of de08b28).
   The delay that lets b go about 4 us after enable is an RC of 1.6 MOhm and 3.6 pF into a kit
   buffer. After act fell, the RC emptied through the same 1.6 MOhm, and its node crossed the
   buffer's threshold for several microseconds, 3 us into each power-down, where the deck reads
   the current, so the buffer and the gates after it conducted from rail to rail. An NMOS with
   its gate on actb now empties the node within 0.1 us in power-down, and the idd deck at tt gives
   0.0499 uA, 0.0504 uA with the clock stopped and 383.5 uA active (signoff sim ... idd --corner
   tt). After a power-down of 1 ms the node had emptied either way, so the hold and wake decks
   start their enable from the same state as before.

Supply current deck stopped at the forced power-down, again
   The idd deck at tt stopped with "timestep too small" at node ibias at 16.56 us, where en_slow
   turns the biases off after the clock has stopped, after the string ends were decoupled to vcm
   and the hold switch made NMOS only. The deck holds the step short only after its first enable.
   The active and powered-down currents read before the stop were 365.4 uA and 0.0514 uA. The
   deck now also holds the step to 2 ns from 16.45 to 16.75 us, and in the CI job of de08b28 it
   ran through and gave 370.5 uA active, 0.050 uA in power-down and 0.051 uA with the clock
   stopped.

Supply current deck stopped at the clocked hold
   Once the sequencer cleared from en_fast, the idd deck at tt stopped with "timestep too small"
   (reported at node en) at 6.04 us, where the hold taken on the clock edge after the first
   power-down turns the biases off, and 1 ns breakpoints from 6.0 to 6.1 us did not help. A
   copy of the run that saved every node showed bias_late falling and hold_late rising together
   into the nand gates that order them, as before the change. The same deck ran through at
   trtol 1 (912 s) and at reltol 1e-4 (1393 s), and now runs at trtol 1.

CI over its budget
   The CI job of cf9d5e1 took 57.8 min on 8 cores and 318.9 CPU minutes, against 30 min and
   200. The ac, noise and hd3 decks carried the idle ladder through their locks, and a deck that
   carried it took 100 s for the first 4.5 us of the lock at tt against 31 s without it (one
   thread, extracted gm cell). The three benches now lock the tuning loop alone
   (benches/lock.sp) and run the ladder after it at the locked vc (tools/tuned_bench.py).
   wake_count 8 runs at tt alone in CI, and at the three hot corners in ``make wake-count8``.

   The CI job of 736525c took 35.7 min and 207.3 CPU minutes on 8 cores. Its runs summed to
   206 minutes of ngspice: wake 58.9 (four runs of 808 to 997 s), main 37.6, acquire 30.8, ac
   27.8, hold 16.8, idd 13.8, hd3 9.8 and noise 7.0. The hold runs took 321 to 357 s against 91
   to 100 s in the job of cf9d5e1, because signoff puts the drawn ladder in place of every
   subcircuit named ladder, and the hold deck's own load on vc carried that name, so since the
   ladder was listed as a drawn cell the hold bench has simulated the whole ladder. Its load now
   has its own name, the deck includes a copy of ip/zamtune.sp that make writes with the ladder
   instance on that load, and a hold run at tt took 108 s with a droop of 0.2834 mV against 0.283
   mV with the ladder. The fault ladder_cl_oversized, which ran the ac bench at five corners
   (about 10 CPU minutes), is now aimed at the model's corner, one model run of about 10 s. A
   profile of the main deck at tt (6 us with rusage) found 6440 time points for 6 us, 3.9 Newton
   iterations each, and 91 of its 106 s in the devices' load, so a run's time follows its
   simulated time and its transistor count, and the clock's edges set the time step.
   The CI job of 92590fa then took 33.1 min and 185.0 CPU minutes, the hold runs 103 to 109 s.
   The wall time is still over 30 min, because the wake run at wake_count 8 (813 s) is queued
   after the runs of every locked row and starts 18.5 min into the sign-off.

Hold bench's stub without the ladder's bias loads
   The hold bench's stand-in for the ladder loads vc with 0.64 pF and the outputs with 100 kOhm
   to vcm, but puts none of the eight gm cells' gate loads on vcm, vbn, vbp and vbc. With the
   drawn ladder in its place (CI job of 736525c) and with the stub (92590fa), the droop at tt
   is the same (0.283 mV), but the held state lies 1.5 to 1.9 mV apart at every event and the
   release error differs by 0.35 mV. The stub stays for the CI budget, and the gap stands in
   signoff/pending.

Model and duty targets stopped by the model_corner row
   With model_corner on the model bench, ``make model-hd3`` stopped after its signoff sim, which
   judges every row of the bench at the corners it is given and found the model's corner at the
   Gm target 0.91 to 1.10 MHz away from tt, where the capacitors move and the bench holds Gm.
   The two targets now ignore that status and stop only when a run wrote no parameters. The
   first CI job of this change (2822826) also stopped in the Python tests, which still counted
   four sources in the duty deck after wake_count 24 was added. The test now counts them from
   the deck's wake counts.

Trapezoidal integration moved the lock
   Trapezoidal integration ran the ac bench's lock about 1.5 times as fast as gear, but the
   settled vc moved: 0.81753 against 0.81674 V at tt and 0.82941 against 0.82803 V at ff_hot,
   0.4 and 0.6 % of f3db. Against runs at reltol 1e-4 of the same lock at tt (gear 0.81683 V,
   trapezoidal 0.81712 V), gear at 1e-3 lay within 0.1 mV and trapezoidal 0.4 mV off, so the
   lock stays on gear.

Lock start with x at vcm
   Started from a fit to its own settled locks, the lock deck still drifted 0.17 to 0.44 % of
   corner in its second step. x had been started at vcm, 1.5 mV above its settled mean (the
   integrator's offset), so vc, which the operating point puts at vc_int, started 1.5 mV high
   and came back through the ripple filter over several microseconds (ss_hot, vc 0.9095 V at
   the start, 0.9065 V at 5 us, 0.908 V settled). x now starts at the locked vc less the
   charge. The second step still drifts 0.17 to 0.28 % while the string's switched load settles.

Corner low at slow transistors with best-case rppd
   At the ss_bcs_cold crossing (ss, 1.08 V, -40 C, best-case passives) the ac bench gave
   0.895 MHz against 0.976 MHz at ss_cold, from a lock settled to 0.02 % (commit 736525c, drawn
   ladder extracted; 0.906 MHz before the ladder was extracted). The SC resistor's packets
   settled within 0.4 mV and sampled 98 % of vsp - vsn at both corners, and x sat within 0.6 mV
   of vcm. vcm settled at 0.550 V against 0.611 V, because its target is 0.28 vdd plus 2 uA into
   159k of rppd, and best-case rppd takes 62 mV from the second term. The gm cells' tails then
   sit at their knee, with sp at 0.119 V in the replica and 0.122 V in the ladder's units
   against 0.168 and 0.173 V at ss_cold. One extracted cell in a DC deck at the locked state
   gave 11.42 uS as the replica (current into x over 2 dV) and 10.56 uS as a ladder unit at
   small signal, a ratio of 0.925 against 0.971 at ss_cold. At the knee a unit's Gm rises from
   10.6 to 11.7 uS over 60 mV of input and falls 0.96 % per mV of input common mode, so the
   replica's 48 mV of input and its place 5.4 mV under the ladder's nodes both read high. With
   every common mode raised by 40 mV the ratio came back to 0.968. That is about 4.8 % of the
   8.3 % drop. The rest follows the passives: about 14 % of the ladder's node capacitance does
   not follow cap_cmim while Csc does, so best-case passives read lower than worst-case ones at
   every corner (ss_bcs_hot 0.989 against ss_hot 1.035 MHz in doc/crossings.rst).

   A floor was tried in bias_gen. floortop, the Vgs of a short NMOS times an rppd ratio of 1.6,
   drives a device beside the vcm buffer's reference input, so vcm follows the higher of vref
   and floortop (0.578 V at ss_bcs_cold). The crossing then gave 0.941 MHz with vcm at 0.588 V,
   and the five corners gave 0.980, 1.031, 0.983, 0.966 and 0.975 MHz (tt, ss_hot, ss_cold,
   ff_cold, ff_hot) against 0.980, 1.031, 0.976, 0.966 and 0.975 MHz, with ripple, stopband and
   lock residual met. bias_startup fell to 1.27 to 1.74 us, since floortop is up before vref.
   The floor is not kept. The crossing still misses 0.95 MHz through the passives' term, the two
   input devices share gradually, so vcm rises 11 mV at ss_cold, and the vcm_buffer bench, which
   moves vref alone, read 95.4 degrees with a loop gain of 7.9 dB at ss_cold, where the floor
   device carries 29 % of the reference side, so the buffer's margin with the floor is not
   known. A sharper floor or a vcm target that does not follow rppd, and a Csc that carries the
   same share of capacitance outside cap_cmim as the ladder's nodes, are the next attempts.

Ten mismatch samples missed with the drawn ladder
   With the ladder core simulated as its extracted layout, f3db_mismatch misses at sample 10
   (0.929 MHz against 0.95, signoff sim of the ac bench at tt with ten samples on commit
   0acf582), while the same row gave 0.9586 to 1.023 MHz in the CI job of cf9d5e1 with the
   ladder's schematic. The random draws follow the devices of the netlist, and the extraction
   replaced the ladder's devices with merged fingers of other names, so sample 10 is most likely
   a new draw rather than a changed circuit. No run of the ladder's schematic at the same seeds
   was made on this commit. ``make mismatch-100`` shows the spread
   behind it. Over 100 samples f3db has a mean of 0.980 MHz and a sigma of 2.63 %, and 12 samples
   lie under 0.95 MHz (doc/mismatch.rst). Half of the variance follows the locked vc, that is the
   replica against the mean of the ladder units. At this spread, ten samples all pass in about
   one set of draws in four. No fix is built. An averaged replica and a string centre taken from the
   ladder's own nodes are the next attempts, and the row stays in signoff/pending.

Verilog-A model
---------------

Reserved word as a port name
   OpenVAF refused a port named release, which is a Verilog-AMS keyword. The port that
   carries the hold release is named released.

Model corner off by up to 1.6% at the hot corners
   With a real Gm the model's -3 dB frequency was 0.17 to 1.58% below the transistor ladder's
   (model bench at the five corners, extracted gm cell), and its ripple was lower at ss_hot and
   ff_hot. The gm cell lags by 0.33 degrees at 1 MHz at tt and by 0.84 and 1.05 degrees at ss_hot
   and ff_hot. The lag is now measured at 1 MHz and modelled as a delay on each unit's current,
   and the error fell to 0.06 to 1.2%.

Output conductance taken from DC
   Gm·Rout from the DC sweep is 325 at tt, and 219 at 1 MHz, because the cell's output
   conductance rises with frequency. With the DC value the model's ripple was too high where the
   excess phase was modelled. The model takes the output conductance at 1 MHz, and the error is
   0.02 to 1.11% at the five corners.

Time step too small in the model's transient
   With the excess phase written as ddt() inside a variable, OpenVAF built an implicit equation
   for it, and every transient stopped 10 ps after its start with "timestep too small" on that
   node. The phase is now a charge contribution of its own on each node, which gives the same AC
   response.

Hold leakage from a static deck
   The first hold figure was the current into x with x, vc_int, vcm and the string held at their
   active values in power-down. It gave 1.4 pA at ff_hot, 0.07 mV over 1 ms, against the
   3.24 mV of the hold bench at ff_hot and 105 C. In power-down vcm falls to about 23 mV within
   30 us, and x and vc_int drift by about 0.45 V over the millisecond, which the static deck
   could not show. The hold figure now comes from 1 ms of the tuning loop and bias_gen in
   power-down, which gives 5.59 mV at ff_hot.
