zamtune datasheet
=================

zamtune is a fully differential third-order elliptic low-pass filter with a 1 MHz corner, for
the anti-alias stage of a duty-cycled vibration monitor. It is built on IHP SG13G2 from 1.2 V
sg13_lv transistors, rppd resistors and cap_cmim capacitors. A leapfrog OTA-C ladder of eight
source-degenerated gm cells simulates a doubly terminated LC ladder, and a master loop tunes the
cells' Gm against a 4 MHz switched-capacitor resistor. The control voltage is kept on the loop's
integrating capacitor through power-down, so the filter is tuned again 10 us after enable without
a fresh lock.

Block diagram
-------------

.. code-block:: none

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

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - input
     - differential input, centred on vcm
   * - outp, outn
     - output
     - differential output, common mode at vcm; drives up to 200 fF per side
   * - vcm
     - output
     - common-mode reference of the filter, about 0.61 to 0.66 V; bias the input source from it
   * - ibias
     - input
     - 10 uA reference current into the pin, on while en is high and for 1 us after en falls
   * - clk
     - input
     - 4 MHz clock; it must run from enable until the first rising edge after en falls, and may stop after that
   * - en
     - input
     - high to run, low for power-down; low at power-on
   * - wc0 to wc5
     - input
     - wake_count, the clock cycles of hold after enable (8 at least), wc0 the least significant bit
   * - ready
     - output
     - high once the filter is tuned, four cycles after the hold is released

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - C
   * - Clock
     -
     - 4
     -
     - MHz
   * - Reference current
     -
     - 10
     -
     - uA
   * - Load per output
     -
     -
     - 200
     - fF
   * - Input, differential
     -
     -
     - 200
     - mVpp

Electrical characteristics
--------------------------

The table is made by ``tools/datasheet_table.py`` from the values of one sign-off run of
signoff/zamtune.toml in CI. Min and max are taken over the five locked corners (tt at 1.2 V and
27 C; ss at 1.08 V and ff at 1.32 V, each at -40 and 105 C, with the passives' worst and best
cases), or over the mismatch samples where the conditions say so; typ is the tt value, or the
mean of the samples. The wake-up rows run at the three corners that reach 105 C, and the supply
currents at tt only. Every value is a transistor simulation: the ladder core and the gm cell as
their extracted layouts, and every other block as its schematic with estimated wire loads.

.. include:: datasheet_values.rst

Two values miss the limits of the specification: f3db at one of the ten mismatch samples
(0.929 MHz against 0.95 MHz) and the bias start-up at ss_cold (2.20 us against 2 us). The output
noise misses its 200 uVrms stretch goal at every corner, and HD3 its -50 dBc stretch goal at
ss_cold, ff_cold and ff_hot. At the crossings of the supply, temperature and passive ranges
(doc/crossings.rst) f3db falls to 0.895 MHz with slow transistors at 1.08 V and -40 C with
best-case passives.

The third harmonic stays under -40 dBc at every corner. The output noise is an estimate from .noise with the clocked
tuning loop at rest, since ngspice has no periodic noise analysis.

Over 100 mismatch samples at tt (``make mismatch-100``, doc/mismatch.rst; extracted gm cell and
ladder core, every other block as its schematic) the -3 dB frequency has a mean of 0.980 MHz and
a sigma of 2.63 %, from 0.910 to 1.047 MHz, and 12 of the 100 samples lie under 0.95 MHz, so the
corner's yield within +-5 % at tt is about 88 %. The stopband attenuation stays at 39.4 dB or
more in every sample.

Using the IP
------------

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

Pull en low to power down. The sequencer takes the hold on the next rising clock edge, and then
turns every bias off. Keep the clock running until that edge and ibias on for 1 us after en
falls, so that the hold is taken on that edge with the biases running. If the clock stops
before that edge, en delayed by about 0.55 us still takes the hold and turns the biases off, but
without that edge, or without ibias, the held charge is off its lock, and the corner is off
after enable until the loop has corrected it. The charge that sets the corner stays on Cint,
and drifts by the held charge droop in the table over 1 ms at 105 C. ready falls with en.

Raise en with the clock running and ibias on. The biases start in about 2 us, the integrator
restores its summing node, and the hold is released after max(wake_count, 8) clock cycles. ready
rises four cycles later. From then on the loop corrects what the power-down left, with a time
constant of about 4.4 us. wake_count 8 gives a release 2.3 us after enable, and each further
count adds one clock cycle.

When power-downs of about 1 ms follow each other, keep en high for at least 13.7 us after the
release, about three loop time constants, so that the error of each power-down is removed before
the next one. With 20 us enables that allows wake_count up to 24. By the Verilog-A model over 100
cycles of 1 ms power-down and 20 us enable at 105 C (``make model-duty``, doc/model.rst), the
corner error 10 us after enable stays within -0.84 % at ff_hot at wake_count 24, while at
wake_count 63 the loop runs 4 us per enable and the error builds up to -3.14 %.

From an empty hold, at power-on or after a long power-down, the loop acquires in less than 80 us
(the acquisition row).

Load and input
~~~~~~~~~~~~~~

Each output may carry 200 fF. Drive the inputs differentially from a source whose common mode
is vcm, taken from the vcm pin: the input units' Gm depends on their common mode, because the
triode stack between their sources sees its gate at vc and its channel at the sources, which
follow the input common mode. An input common mode away from vcm therefore scales the input
units' Gm against the ladder's others and moves the passband gain, about -0.04 dB per mV near
vcm, while the corner, which the inner units set, hardly moves. ``make input-cm`` runs the main
bench at tt (whole circuit, extracted gm cell and ladder core) with the input common mode moved
from vcm; the other figures of the bench stay as at vcm (lock residual 0.005 to 0.015 %, ready
3.263 us after enable, stopband tone 41.7 to 42.3 dB down). Run of 2026-12-25 on commit 0acf582.

.. list-table::
   :header-rows: 1

   * - Input common mode against vcm (mV)
     - Passband gain at 200 kHz (dB)
     - 1 MHz tone against the 200 kHz tone (dB)
     - 3.2 MHz tone against the 200 kHz tone (dB)
   * - -100
     - +3.16
     - -3.70
     - -41.7
   * - -50
     - +1.58
     - -3.59
     - -41.9
   * - -20
     - +0.51
     - -3.54
     - -42.1
   * - 0 (the main row at tt)
     - -0.29
     - -3.50
     - -42.1
   * - +20
     - -1.18
     - -3.48
     - -42.2
   * - +50
     - -2.77
     - -3.44
     - -42.3
   * - +100
     - -6.47
     - -3.38
     - -42.3

The passband gain stays within the +-1 dB of the main rows for an input common mode from about
30 mV under vcm to about 16 mV over it (linear between the runs above), so the driver should
hold its output common mode on vcm to within about +-15 mV. At ss_hot, ss_cold, ff_cold and
ff_hot the main rows' passband gain is given at vcm only.

Curves
------

Each plot is made by ``make datasheet-plots`` (``tools/datasheet_plots.py``) from the runs named in
its title.

.. image:: plots/ac_corners.png

AC response after tuning at the five corners, from the ac bench of the CI job of commit 92590fa
(transistors, with the gm cell and the ladder core as their extracted layouts).

.. image:: plots/f3db_mismatch.png

-3 dB frequency over 100 mismatch samples at tt, from ``make mismatch-100`` on commit 0acf582
(transistors, extracted gm cell and ladder core). The red lines are the specification's limits.

.. image:: plots/wake.png

Wake-up after 1 ms of power-down at 105 C and tt at wake_count 63: the output with its 500 kHz
and 1 MHz tones, and vc - vcm, from enable, from the wake bench of the CI job of commit 92590fa
(whole circuit on transistors, the sequencer as its RTL).

.. image:: plots/acquire.png

Acquisition of vc from an empty hold at the five corners, from the acquire bench of the CI job of
commit 92590fa (the tuning loop on transistors, with the ladder's 0.64 pF on vc).

.. image:: plots/model_hd3.png

HD3 against input amplitude at 100 and 300 kHz, from the Verilog-A model with its parameters
taken from the extracted gm cell at tt (``make model-hd3`` on commit 0acf582, doc/model.rst).
The model's HD3 is 5 dB under the transistors' at tt and far under it at the other corners
(doc/model.rst), so the curve shows the trend with amplitude, not the level.

Layout
------

.. image:: ../layout/ladder.png

The ladder core, 302.9 x 462.5 um: the eight gm cells stacked on one axis, their buses on both
sides, and the MIM capacitors above (layout/README.md).

.. image:: ../layout/gm_cell.png

One gm cell, 252.5 x 45.6 um.
