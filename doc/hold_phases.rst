Hold phase sweep
================

The held charge on Cint (vc_int - x) must not depend on the point of the clock cycle at which
en falls, because the sequencer takes the hold on the next rising clock edge and a 28 ns delay
places it where the vc_int sawtooth crosses its mean. The sweep below runs the hold bench
(tuning loop alone with the ladder's load on vc, schematic blocks and the extracted gm cell)
at tt and 105 C with en falling at eight points, one eighth of the 250 ns clock period apart.
The values were read from each run's log. The command was::

   signoff sim signoff/zamtune.toml hold --corner tt -j 7 --at temp=105 \
     --at tfall=30.01u,30.04125u,30.0725u,30.10375u,30.135u,30.16625u,30.1975u,30.22875u \
     --out build/signoff/hold_phases

``make hold-phases`` runs the same sweep at tt, ss_hot and ff_hot. Only the tt part was run,
and it was run before the hold switch was made NMOS only, the string end vsn was decoupled to
vcm and the gm cell was widened. The sweep has not been run again since, so the held charges
below (about 174 mV) are those of that earlier circuit, against about 234 mV now at tt.

.. list-table::
   :header-rows: 1

   * - tfall (us)
     - held at the hold (mV)
     - against the locked mean (mV)
     - droop over 1 ms (mV)
     - held state at the release against the lock (mV)
   * - 30.01
     - 173.685
     - 0.106
     - 2.081
     - 1.818
   * - 30.04125
     - 173.496
     - 0.274
     - 2.081
     - 1.975
   * - 30.0725
     - 173.495
     - 0.274
     - 2.081
     - 1.975
   * - 30.10375
     - 173.495
     - 0.274
     - 2.081
     - 1.974
   * - 30.135
     - 173.512
     - 0.257
     - 2.081
     - 1.957
   * - 30.16625
     - 173.514
     - 0.256
     - 2.086
     - 1.965
   * - 30.1975
     - 173.597
     - 0.172
     - 2.081
     - 1.896
   * - 30.22875
     - 173.597
     - 0.172
     - 2.081
     - 1.896

The held charge lies within 0.3 mV of its locked mean at every phase, about 0.1% of corner.
The worst phase, 30.04125 us, is the one that the hold and wake benches use.

A first sweep turned the reference current off together with en. The biases then ran with no
reference until the next clock edge, and the held charge moved by up to 37 mV. The benches
now keep the reference current for 1 us after en falls, which the port table of the README
states as a condition of use.
