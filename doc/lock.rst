Lock of the tuned benches
=========================

The ac, noise, main and hd3 benches read their figures with vc at the lock of the tuning
loop. The loop settles with a time constant of about 4 us and overshoots once, through the
100 kHz ripple filter, so a figure read after a fixed lock follows the lock's start as much as
the circuit. Every tuned bench therefore prints the residual of its lock, and a project row in
signoff/zamtune.toml holds it to 0.1 % of corner at every corner (the ac bench's also at the ten
mismatch samples of f3db_mismatch).

Residual
--------

The residual is the drift of the charge on Cint (vc_int - x) over one chop period (16 clock
cycles, 4 us), as a corner error. The drift is the net current into x over that period times
1/Cint, and the net current against the SC resistor's current, fclk Csc (vsp - vsn), is the
replica's Gm error, which the ladder shares. With Cint = 20 pF and Csc = 1.606 pF:

.. code-block:: none

   residual (%) = 100 * |drift| * (20 / 1.606) / (16 * (vsp - vsn))

The loop itself confirms the scale. Two starts of the tuning loop in the ac bench at tt, 6.2 mV
of charge apart, gave drifts of -3.72 and +0.81 mV over one chop period, a gain of 0.73 per
period, or 1 - exp(-T/tau) with T/tau = 1.27. A vc error of 1 mV then drives an initial drift of
1.27 mV a period, which the formula reads as 0.51 % of corner. The ladder's f3db moved 0.52 %
between two ac runs whose vc differed by 0.99 mV (0.99307 and 0.98798 MHz at tt, extracted gm
cell).

How each bench locks
--------------------

The ac, noise and hd3 benches are command benches of one driver, ``tools/tuned_bench.py``. It
runs two decks at the corner and sample that signoff gives:

- ``benches/lock.sp``, the tuning loop and its biases (``benches/tuning_loop.inc``) without the
  ladder, whose load on vcm, vbn, vbp and vbc it carries as capacitors (13.2, 13.0, 15.3 and
  2.4 pF, from an ac analysis of the ladder alone at the locked biases at tt). The ladder draws no
  DC from those nets, so the settled lock does not depend on them. The lock is one transient in
  steps of one chop period, each from the clock cycle that opens it to the same cycle of the
  next, and it stops after the first step whose drift is below 0.07 % of corner while the step
  before it drifted less than 0.3 %, or after fourteen steps. The second condition keeps the
  trough of the overshoot from ending the lock, where the drift passes through zero while vc is
  still about 0.5 mV off. The deck then takes the operating point with the SC resistor at rest,
  which moves vcm, and prints vladder_rest, the mean vc of the last step moved with vcm.
- the bench's own deck (``benches/ac.sp``, ``noise.sp`` or ``hd3.sp``): the same circuit, first
  and in the same order, with the ladder after it and the ladder's vc at vladder_rest. ac and
  noise take their small-signal analysis there; hd3 stops the clock and the chopper low, where
  the operating point has them, and runs the 100 kHz tone for 20 us, read over 10 to 20 us.

Under mismatch the kit draws one value per device in netlist order from the run's seed. The
bench's deck holds the whole netlist of the sample, the tuning loop followed by the ladder, as one
deck that locked and measured in the same run would; the lock deck is its first part, so its
devices draw the same values there. Two samples at tt confirmed it: vcm at rest agreed within
1 uV between the two decks (0.627530 and 0.635738 V), while the two samples lie 8 mV apart.

A deck that carried the idle ladder through the lock took 100 s for the first 4.5 us at tt, and
31 s without it (one thread, extracted gm cell). Each of the three benches runs its own lock.

Before this split, hd3 ran the whole circuit from enable for 26 us and read its tone from 16 to
26 us with the loop running; in the CI job of cf9d5e1 it gave -64.8, -56.1, -44.3, -48.4 and
-46.7 dBc at tt, ss_hot, ss_cold, ff_cold and ff_hot. The ladder at the locked vc gave -66.1 dBc
at tt (``signoff sim signoff/zamtune.toml hd3 --corner tt``). Clock feedthrough lands near 4 MHz
and its mixing products with the tone lie far from 300 kHz; the whole circuit from enable stays
in the main bench.

main contains the sequencer through d_cosim, which does not survive a reset, so it runs one
transient. It prints the change of the mean of vc_int - x between its last two chop periods (18
to 22 and 22 to 26 us, of a 26 us run) in the same scale.

Starts
~~~~~~

The lock deck starts Cint, vcm and the reference string from benches/tuned_start.inc, which
``make tuned-fit`` fits to the lock deck's own settled locks at the five corners, linear in
temperature and quadratic in supply with their product. Five terms put the start on each of
the five locks: the corners pair slow transistors with 1.08 V and fast with 1.32 V, so the
squared supply takes the typical corner off the plane of the other four, which a plane missed
by 5.4 mV of charge. x starts at its settled mean, the locked vc less the charge, about 1.5 mV
under vcm by the integrator's offset; from x at vcm, vc started 1.5 mV high, and its recovery
through the ripple filter drew the second step 0.2 to 0.4 % off. From these starts the lock took
two steps at ff_hot, four at tt, ss_cold and ff_cold and five at ss_hot: the drift of the second
step still reaches 0.17 to 0.28 % while the string's switched load and the ripple filter settle.

main starts from benches/lock_start.inc, which ``make lock-fit`` fits to acquire runs at the five
corners as a plane in supply and temperature with their product. The plane misses the typical
corner by 5.6 mV of charge (2.8 % of corner). A squared supply term would put main's start on
the lock at every corner, but with that start main lost its first operating point at ss_cold (see
"Operating point lost at a crossing" in the design failures), so main keeps the plane.

Start 100 mV off
----------------

``make lock-check`` starts the ac bench 100 mV of charge above and below the fitted start at tt
and ss_cold (``--at lock_offset=0,0.1,-0.1``), and ``tools/lock_check.py`` requires f3db within
0.2 % of its value from the fitted start. The table is from a run of the target on commit
6706a73, with the gm cell and the ladder core as their extracted layouts.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start offset (mV)
     - Steps
     - Residual (%)
     - f3db (MHz)
     - Against the fitted start (%)
   * - tt
     - 0
     - 4
     - 0.025
     - 0.98011
     - 
   * - tt
     - +100
     - 7
     - 0.025
     - 0.98109
     - +0.100
   * - tt
     - -100
     - 6
     - 0.030
     - 0.98016
     - +0.006
   * - ss_cold
     - 0
     - 4
     - 0.020
     - 0.97597
     - 
   * - ss_cold
     - +100
     - 8
     - 0.038
     - 0.97629
     - +0.034
   * - ss_cold
     - -100
     - 8
     - 0.001
     - 0.97639
     - +0.043

Both corners pass. The same check, recorded with commit 09e28ec and the ladder as its schematic, gave
0.99201 MHz at tt and 0.98578 MHz at ss_cold from the fitted start, with the offset starts
within +0.139 and -0.029 % of them.

Five corners
------------

The ac bench from the fitted start (the first command above) gives the figures below. The
8 us column is the CI job of de08b28, whose lock ended while the loop was still moving.

.. list-table::
   :header-rows: 1

   * - Corner
     - Steps
     - Residual (%)
     - f3db (MHz)
     - f3db after 8 us (MHz)
     - Ripple (dB)
     - Stopband (dB)
   * - tt
     - 4
     - 0.062
     - 0.9920
     - 0.9931
     - 0.522
     - 40.16
   * - ss_hot
     - 5
     - 0.053
     - 1.0394
     - 1.033
     - 0.713
     - 39.82
   * - ss_cold
     - 4
     - 0.025
     - 0.9858
     - 0.9766
     - 0.491
     - 40.07
   * - ff_cold
     - 3
     - 0.060
     - 0.9766
     - 0.9733
     - 0.542
     - 40.38
   * - ff_hot
     - 4
     - 0.032
     - 0.9905
     - 0.9837
     - 0.590
     - 40.41

A 40 us lock at tt from the same start, in a copy of the bench with one step ten chop periods
long, gave 0.99295 MHz, 0.09 % above the 0.9920 MHz of the settled lock. The noise bench locks
the same way and gave a residual of 0.062 % at tt after four steps (286.3 uVrms).

main
----

In the CI job of cf9d5e1 (fitted start, extracted gm cell) main's residual is 0.017, 0.311,
0.006, 0.011 and 0.042 % at tt, ss_hot, ss_cold, ff_cold and ff_hot. At ss_hot the release at
3.3 us is followed by a ramp of vc_int - x about 6 mV under its lock by 7 us, which the loop has
not recovered by 26 us. The runs and three attempts that did not remove it are in the design
failures ("Lock still drifting at ss_hot at the end of main and hd3"), and the miss stands in
signoff/pending. hd3 shared it while it ran the whole circuit from enable (0.318 % at ss_hot in
the same job); it now reads its tone at a settled lock. In the CI job of 92590fa, with the ladder core
extracted, main's residual is 0.005, 0.320, 0.009, 0.027 and 0.039 % at tt, ss_hot, ss_cold,
ff_cold and ff_hot, and hd3's lock residual 0.025, 0.034, 0.020, 0.002 and 0.040 %.
