Corner over 100 mismatch samples
================================

``make mismatch-100`` runs the ac bench (tools/tuned_bench.py ac: the tuning loop locked in
chop-period steps until settled, then the AC analysis of the drawn ladder's extraction at the
locked vc) at tt over 100 mismatch samples with signoff's fixed seeds, five runs at a time, and
tools/mismatch_summary.py prints the statistics below from the run's values.csv. The figures are
from the run of 2026-12-25 on commit 0acf582, with the gm cell and the ladder core as their
extracted layouts and every other block as its schematic. The sample runs took 71 to 147 s each
(112 s on average, 188 minutes summed), five at a time beside three other ngspice runs.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Mean
     - Sigma
     - Worst
     - Range
     - Outside
   * - f3db (MHz)
     - 0.95 to 1.05
     - 0.9800
     - 0.0258 (2.63 %)
     - 0.9104 (sample 19)
     - 0.9104 to 1.0473
     - 12 of 100
   * - stopband (dB)
     - at least 26
     - 39.97
     - 0.20
     - 39.44 (sample 41)
     - 39.44 to 40.52
     - 0 of 100

f3db misses the specification's range in 12 of the 100 samples, all on the low side: samples 10,
17, 18, 19, 22, 38, 41, 45, 50, 67, 83 and 90 (0.910 to 0.949 MHz). The ten samples that
signoff runs in CI for f3db_mismatch are samples 1 to 10 of this run: ``signoff sim
signoff/zamtune.toml ac --corner tt --samples 10`` on the same commit gave the same f3db to six
digits for each, so the row misses at sample 10 (0.929 MHz). The ripple stays within 0.404 to 0.565 dB against 1 dB. Every lock settled: the lock
residual is 0.0012 to 0.067 % of corner against the 0.1 % of ac_lock_residual_mismatch, after 3
to 6 chop-period steps.

The spread of f3db
------------------

Each sample's run also prints its locked state. Over the 100 samples, f3db follows the locked
control voltage (correlation +0.71, 0.26 % of corner per mV of vc, sigma of vc 7.2 mV): a sample
whose replica cell gives less Gm than the mean of the eight ladder units locks at a higher vc,
and the ladder, whose units then give more than the replica, lands above 1 MHz, and the other
way round. The locked vc alone explains half of the variance of f3db (R squared 0.50), and with
the reference string's centre against vcm (lock_centre, the spare cell's common-mode offset,
sigma 4.1 mV) 0.53. The remaining 1.8 % of sigma is the ladder's own mismatch, which the tuning
loop does not see: the eight units' Gm one by one and the ladder's capacitors, whose
sensitivities differ from unit to unit. These splits are a linear regression over the printed
figures of this run; no run with one kind of mismatch switched off was made.

The mean sits 2.0 % under 1 MHz, the systematic part of the corner at tt that is also seen
without mismatch (f3db 0.9801 MHz in the nominal run of the same target). Centred on 1 MHz with
the same sigma, about 6 of 100 samples would still fall outside +-5 %.

What it means for a design
--------------------------

Over 100 samples the design does not hold the corner within +-5 % at tt: 88 of 100 samples pass.
The f3db_mismatch row stays in signoff/pending with these figures. Earlier attempts at the
spread are in the design failures ("Corner spread under mismatch", "Corner spread under mismatch
with the larger triode stack"): the larger triode stack took the cell's own Gm sigma from 1.64 to
0.89 % in a DC deck, and the ten CI samples then met the row. Not tried yet: a replica of several
gm cells whose Gm is averaged, a string centre taken from the ladder's own nodes instead of one
spare cell, and a trim of the mean.
