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

The ac and noise benches run the tuning loop with the ladder connected and its vc taken from a
source. Their lock is one transient in steps of one chop period, each from the clock cycle that
opens it to the same cycle of the next, and it stops after the first step whose drift is below
0.07 % of corner while the step before it drifted less than 0.3 %, or after fourteen steps. The
second condition keeps the trough of the overshoot from ending the lock, where the drift passes
through zero while vc is still about 0.5 mV off. The figure is read at the mean vc of the last
step. From the fitted start the lock took three to five steps at the five corners.

main and hd3 contain the sequencer through d_cosim, which does not survive a reset, so they run
one transient each. They print the change of the mean of vc_int - x between their last two chop
periods (18 to 22 and 22 to 26 us in both, which run 26 us) in the same scale.

Every tuned bench starts Cint, vcm and the reference string from benches/lock_start.inc, which
``make lock-fit`` fits to acquire runs at the five corners as a plane in supply and temperature
with their product. The plane misses the typical corner by 5.6 mV of charge (2.8 % of corner),
because tt sits at the nominal supply between the slow and fast corners, and the settled ac locks
at the five corners confirm that only tt is off. A squared supply term would put the start on
the lock at every corner, but with that start main lost its first operating point at ss_cold
(see "Operating point lost at a crossing" in the design failures), so the plane stays until
that is mended. Even from that start the ac bench took four steps at tt, because the first clock
cycles after the operating point, which leaves the SC resistor at rest, move the loop by about
0.3 % of corner.

Start 100 mV off
----------------

``make lock-check`` starts the ac bench 100 mV of charge above and below the fitted start at tt
and ss_cold (``--at lock_offset=0,0.1,-0.1``), and ``tools/lock_check.py`` requires f3db within
0.2 % of its value from the fitted start. All runs use the extracted gm cell.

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
     - 0.062
     - 0.99201
     -
   * - tt
     - +100
     - 6
     - 0.045
     - 0.99339
     - +0.139
   * - tt
     - -100
     - 6
     - 0.011
     - 0.99267
     - +0.067
   * - ss_cold
     - 0
     - 4
     - 0.025
     - 0.98578
     -
   * - ss_cold
     - +100
     - 8
     - 0.003
     - 0.98561
     - -0.017
   * - ss_cold
     - -100
     - 8
     - 0.025
     - 0.98549
     - -0.029

Both corners pass. The runs were made in three parts, the fitted starts by
``signoff sim signoff/zamtune.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0``
and the offset starts by ``signoff sim signoff/zamtune.toml ac --corner tt --samples 0 --at
lock_offset=0.1,-0.1`` and the same at ss_cold, and judged together by
``python3 tools/lock_check.py`` on a folder holding the six runs. ``make lock-check`` makes the
same six runs in one call.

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

main and hd3
------------

hd3 now runs 26 us, as main does, and reads HD3 from 16 to 26 us. In the CI job of cf9d5e1
(fitted start, extracted gm cell) main's residual is 0.017, 0.311, 0.006, 0.011 and 0.042 % at
tt, ss_hot, ss_cold, ff_cold and ff_hot, and hd3's 0.028, 0.318, 0.003, 0.009 and 0.056 %.
At ss_hot the release at 3.3 us is followed by a ramp of vc_int - x about 6 mV under its lock
by 7 us, which the loop has not recovered by 26 us. The runs and three attempts that did not
remove it are in the design failures ("Lock still drifting at ss_hot at the end of main and
hd3"), and both misses stand in signoff/pending.
