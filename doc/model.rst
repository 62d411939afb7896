Verilog-A model
===============

model/zamtune.va describes zamtune by the state equations of its leapfrog ladder. The three
ladder nodes are differential voltages (node 1, the inductor node and the output), each with its
capacitance as a floating equivalent, and every one of the eight gm cells is a transconductance
that feeds one node from another. The tuning loop is an integrator on vc, and the hold is a
current on vc in power-down. ``make model`` compiles it with OpenVAF into build/model/zamtune.osdi,
and the model bench loads that file through a .spiceinit of its own.

Equations
---------

Each unit carries ``i = Gm (v (1 - k3 v^2) - gm_delay dv/dt)``, where v is its differential input, and
loads its output node with Gm/gm_rout and c_unit_out. Its input adds c_unit_in to the node that
drives it. Gm follows vc - vcm as a quadratic about vc_nominal, floored at gm_floor so that the
loop can start from an empty hold. The two input units see the bench's common mode, vcm, while the
other six see the common mode of the ladder nodes, a few millivolts off it, and gm_input_ratio
scales the input units' Gm for that. The floating capacitor C2 couples node 1 to the output. The
output ports carry a common-mode conductance to vcm, so the differential response is left alone.

While en and released are both high, the replica's error current ``2 Gm dV - 4 fclk Csc dV`` is
integrated on Cint, which settles where ``Gm = 2 fclk Csc`` (12.5 uS with the effective Csc of
1.5625 pF). With released low the charge is held, and with en low ileak drains it. en and
released are voltages from the bench, with a threshold at vlogic. Everything is continuous in
time, so the 4 MHz sampling, the chopper and the ripple on vc are not in the model.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - inp, inn
     - differential input, through the bench's source resistance
   * - outp, outn
     - output node, loaded by the bench
   * - vc
     - control voltage; a source on it holds the ladder at that vc and the loop current flows into the source
   * - vcm
     - common-mode reference
   * - en
     - high when powered
   * - released
     - high once the hold is released and the loop runs

The model bench builds its transistor ladder from ip/ladder.sp with the gm cell's extraction, and
reads the model's capacitors from the same subcircuit, so the two ladders share their capacitors.
ip/ladder.sp carries no bottom-plate or wire loads, which only the drawn ladder's extraction has,
so both lie above the drawn ladder that every other bench simulates (0.67 % of f3db at tt, ac
bench at tt with the drawn ladder against the schematic with estimated loads).

Parameters
----------

The model bench sets every parameter below from simulations of the same corner, so the model
follows the gm cell and the ladder netlist as they stand.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source in the model bench
   * - vc_nominal
     - vc - vcm where Gm is 12.5 uS, with the inputs at the ladder's common mode
   * - gm_nominal, gm_slope, gm_curve
     - quadratic fit of Gm within 40 mV of vc_nominal, from a DC sweep of vc
   * - gm_input_ratio
     - Gm with the inputs at vcm over Gm at the ladder's common mode
   * - gm_rout
     - Gm over the output conductance at 1 MHz
   * - k3
     - third-order term of a least-squares fit to the odd part of a DC input sweep of +-0.1 V
   * - gm_delay
     - phase lag of Gm at 1 MHz, as a delay
   * - c_unit_in, c_unit_out
     - input and output capacitance of one cell at 1 MHz, as floating equivalents
   * - c1, cl, c3, c2
     - AC currents of every cap_cmim and cparasitic instance of the ladder subcircuit, one node driven at a time
   * - ileak
     - Cint times the change of vc_int - x over 1 ms of power-down, divided by 1 ms
   * - cint, fclk, csc, dv
     - 20 pF, 4 MHz, 1.5625 pF and 53 mV from the design

The ladder's capacitors are read from the ladder subcircuit as it stands, with the gm cell
instances left out, and simulated with the corner's MIM and parasitic models. A capacitor drawn
at the wrong size therefore moves the model and the transistor ladder alike.

Agreement bench
---------------

The model bench is a command bench in signoff/zamtune.toml (tools/model_bench.py) with the
extracted gm cell from $SIGNOFF_NETLIST and the corner's models from $SIGNOFF_HEADER. At every
corner it runs four short decks in one folder:

1. gm.sp: Gm against vc, the input sweep and the small-signal loads of one cell at vc_nominal.
2. caps.sp: the capacitance matrix of the ladder's three nodes at 1 MHz.
3. droop.sp: the tuning loop and bias_gen in power-down for 1 ms, from the held state at
   vc_nominal, with the ladder's triode gates on vc.
4. ladder.sp: the transistor ladder and the model side by side, each fed through 1 kOhm per side
   and loaded with 200 fF per side, with vc held at vc_nominal, in one AC run from 10 kHz to
   100 MHz.

It prints the parameters, the -3 dB frequency and passband ripple of both ladders, and
``f3db_error_pct = |f3db_model / f3db_transistor - 1| * 100``, which the model_agreement row holds
to at most 3%. A failed simulation, a missing or garbled table, Gm not rising through
vc_nominal or a capacitance matrix that is not symmetric stops the bench with an error. One
corner takes under 10 s of CPU time.

The table comes from ``signoff sim signoff/zamtune.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2``
with the extracted gm cell and every other block as its schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - f3db transistor (MHz)
     - f3db model (MHz)
     - f3db_error_pct
     - ripple transistor (dB)
     - ripple model (dB)
   * - tt
     - 0.9794
     - 0.9796
     - 0.022
     - 0.511
     - 0.482
   * - ss_hot
     - 0.9006
     - 0.9003
     - 0.040
     - 0.573
     - 0.548
   * - ss_cold
     - 0.8948
     - 0.8927
     - 0.236
     - 0.505
     - 0.498
   * - ff_cold
     - 1.0729
     - 1.0741
     - 0.110
     - 0.496
     - 0.491
   * - ff_hot
     - 1.0645
     - 1.0763
     - 1.109
     - 0.652
     - 0.643

Both ladders run at Gm = 12.5 uS with the corner's capacitors, so their corner moves with the
MIM corner, and these are not the tuned corners of the f3db row. At ff_hot the model sits 1.1%
high. Without gm_delay it sat 1.2% low there, so the delay measured with the cell's outputs at AC
ground overstates the lag that the cell has in the ladder.

.. list-table::
   :header-rows: 1

   * - Corner
     - vc_nominal (V)
     - gm_slope (uS/V)
     - gm_rout (1 MHz)
     - k3 (1/V^2)
     - gm_delay (ns)
     - c_unit_out (fF)
   * - tt
     - 0.8284
     - 55.3
     - 218.6
     - 0.231
     - 0.91
     - 111.3
   * - ss_hot
     - 0.8881
     - 43.5
     - 152.1
     - 0.337
     - 2.33
     - 120.9
   * - ss_cold
     - 0.8232
     - 64.6
     - 215.3
     - -0.294
     - -0.53
     - 107.6
   * - ff_cold
     - 0.7842
     - 63.2
     - 260.5
     - 0.051
     - 0.06
     - 107.3
   * - ff_hot
     - 0.8439
     - 43.1
     - 148.1
     - 0.637
     - 2.91
     - 129.8

The cell's output conductance rises with frequency. Gm·Rout from the DC sweep is 325 at tt, as
the gm bench gives, and 219 at 1 MHz, which is the value that sets the Q of the ladder nodes.

Hold
----

The droop deck starts with vcm, x, vc_int and the string ends at their held values and lets
them float with every bias off and the clock stopped low. vcm falls to a few tens of millivolts
within 30 us at ff_hot and 105 C, and x and vc_int follow their own leakage from there. The model takes
the change of vc_int - x over the whole millisecond as one average current, although at tt and 27 C
nearly all of it is a rise of about 0.2 mV in the first 0.2 ms while x rises.

The table compares the droop deck with the hold bench at 105 C, where the hold_droop row is
judged. The droop deck comes from ``signoff sim signoff/zamtune.toml model --corner tt,ss_hot,ff_hot --at temp=105 -j 2``.
The hold bench figures are from the CI job in the README's results, and from
``signoff sim signoff/zamtune.toml hold --corner ff_hot --at temp=105``, which gave the same 3.24 mV
at ff_hot. A positive droop is a fall of the held charge.

.. list-table::
   :header-rows: 1

   * - Corner at 105 C
     - droop deck (mV over 1 ms)
     - ileak (pA)
     - hold bench droop_mv
   * - tt
     - -0.003
     - -0.05
     - 0.26
   * - ss_hot
     - -0.565
     - -11.3
     - 0.47
   * - ff_hot
     - 5.594
     - 111.9
     - 3.24

The droop deck leaves out the lock, the hold edge and the bias turn-off, which the hold bench
includes. At ff_hot it gives 1.7 times the hold bench's droop. There x starts at about 0.68 V,
against 0.77 V in the hold bench once the biases are off, and the cause of the difference has
not been isolated.

HD3 against amplitude
---------------------

``make model-hd3`` runs the model bench at the five corners into build/signoff/model_hd3, then
tools/model_hd3.py with each corner's parameters: ten model instances at vc_nominal in one
transient of 30 us, driven with 50 to 400 mVpp differential at 100 and 300 kHz, and HD3 from the
last 20 us of each output. The table is from a run of the target on commit 0acf582, with the
extracted gm cell. The model's distortion comes from k3
alone, which is the input stage's static transfer with the outputs held at vcm.

.. list-table::
   :header-rows: 1

   * - Corner
     - 50 mVpp
     - 100 mVpp
     - 200 mVpp
     - 300 mVpp
     - 400 mVpp
   * - tt, 100 kHz
     - -95.5
     - -83.5
     - -71.4
     - -64.3
     - -59.3
   * - tt, 300 kHz
     - -84.8
     - -72.8
     - -60.7
     - -53.6
     - -48.6
   * - ss_hot, 100 kHz
     - -89.4
     - -77.4
     - -65.3
     - -58.2
     - -53.1
   * - ss_hot, 300 kHz
     - -79.2
     - -67.2
     - -55.1
     - -48.1
     - -43.1
   * - ss_cold, 100 kHz
     - -86.8
     - -74.8
     - -62.8
     - -55.9
     - -51.0
   * - ss_cold, 300 kHz
     - -76.8
     - -64.7
     - -52.7
     - -45.6
     - -40.7
   * - ff_cold, 100 kHz
     - -105.5
     - -93.5
     - -81.4
     - -74.4
     - -69.4
   * - ff_cold, 300 kHz
     - -95.0
     - -83.0
     - -71.0
     - -63.9
     - -59.0
   * - ff_hot, 100 kHz
     - -85.3
     - -73.2
     - -61.1
     - -53.9
     - -48.8
   * - ff_hot, 300 kHz
     - -74.6
     - -62.5
     - -50.4
     - -43.2
     - -38.1

All figures are in dBc. HD3 grows by 12 dB for each doubling of the amplitude, as a cubic term
must, and is about 11 dB higher at 300 kHz, where the inner nodes swing more than the input. At
200 mVpp and 100 kHz the hd3 row's runs on the transistors give -66.1 (tt), -57.5 (ss_hot), -44.7
(ss_cold), -47.8 (ff_cold) and -46.7 dBc (ff_hot) in the CI job of 92590fa. The model is 5 dB
too optimistic at tt and 8 to 34 dB at the other corners, so you should not use its HD3 for the
distortion budget away from tt. The larger distortion of the transistors there comes from
something the static input sweep does not see, and it has not been isolated.

Duty-cycle sequence
-------------------

``make model-duty`` runs the model bench at tt, ss_hot and ff_hot at 105 C into
build/signoff/model_duty, then tools/model_duty.py with each corner's parameters, which the model
bench takes from the extracted gm cell. Its deck holds three model instances at the lock, where Gm
is 2 fclk Csc (12.5 uS), with en and released high for 10 us, and then runs 100 cycles of 1 ms
of power-down and 20 us of enable. en and released are PWL voltages with 10 ns edges. One
instance is released 2.3 us after each enable (wake_count 8), one 6.3 us after it (wake_count 24)
and one 16 us after it (wake_count 63), and every release falls with en. The inputs sit at vcm through 1 kOhm. The time
step is limited to 50 us in power-down and 0.5 us while enabled, and one corner's deck takes 0.3
to 0.5 s of ngspice CPU time. The whole target took 20 s of wall time and 27.5 s of CPU time,
nearly all of it in the model bench. The table below comes from ``make model-duty``.

The corner error is the model's Gm 10 us after each enable against the lock Gm, in percent,
computed from vc with the model's Gm law. The ladder's -3 dB frequency follows Gm closely. An AC
run of the model at ff_hot, with vc at the worst held value below, gave -3.27% in f3db for
-3.21% in Gm. The held drift is vc - vcm at each enable against the lock, so a fall is negative.

.. list-table::
   :header-rows: 1

   * - Corner at 105 C
     - wake_count
     - corner error, first enable (%)
     - corner error, worst of 100 (%)
     - held drift, first enable (mV)
     - held drift, last enable (mV)
   * - tt
     - 8
     - 0.0012
     - 0.0012
     - 0.020
     - 0.021
   * - tt
     - 24
     - 0.0030
     - 0.0032
     - 0.020
     - 0.021
   * - tt
     - 63
     - 0.0073
     - 0.0119
     - 0.020
     - 0.033
   * - ss_hot
     - 8
     - 0.034
     - 0.034
     - 0.583
     - 0.592
   * - ss_hot
     - 24
     - 0.087
     - 0.091
     - 0.583
     - 0.606
   * - ss_hot
     - 63
     - 0.210
     - 0.342
     - 0.583
     - 0.948
   * - ff_hot
     - 8
     - -0.314
     - -0.319
     - -5.397
     - -5.481
   * - ff_hot
     - 24
     - -0.805
     - -0.838
     - -5.397
     - -5.619
   * - ff_hot
     - 63
     - -1.917
     - -3.139
     - -5.397
     - -8.850

The loop's time constant in the model is Cint / (2 dV gm_slope), 4.3 to 4.4 us at these corners.
At wake_count 8 the loop runs for 17.7 us of every enable, about four time constants, and the held
error returns to within 2% of one power-down's droop, so it does not build up. At wake_count 24
it runs for 13.7 us, about three time constants, and the held drift grows by 4% over the 100
cycles. At wake_count 63 the loop runs for only 4 us, which removes 60% of the held error, so the
error builds up over about 20 cycles to 1.64 times one droop and stays there for the rest of the
sequence. Its sample 10 us after enable comes before the release, so the figure is the held error
itself. At ff_hot that is -3.14% of corner, more than the 1.5% that wake_corner allows after a
single power-down. The datasheet therefore asks for at least 13.7 us of enable after the release
when power-downs of 1 ms follow each other, which 20 us enables meet up to wake_count 24.

The model's figures at ff_hot are likely pessimistic. ileak comes from the droop deck, which gives
1.7 times the hold bench's droop there (see Hold). In its first cycle the model gives -1.92% at
wake_count 63, where the wake bench gave a wake_corner of 0.17% after one power-down (the CI job
in the README's results, extracted gm cell), and the cause of that difference has not been
isolated. At wake_count 8 the model gives 0.31% against the wake bench's 1.34%, mostly because the
discharge of the string ends in power-down is not in the model. The build-up itself follows from
the loop's time constant and the time it runs, so with the hold bench's droop of 3.24 mV in place
of the model's it would still reach about 5.4 mV, 1.9% of corner, at wake_count 63.
