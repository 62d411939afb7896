Wake-up at wake_count 8
=======================

``make wake-count8`` runs the wake bench (benches/wake.sp) at wake_count 8, the shortest hold,
at 105 C at tt, ss_hot and ff_hot, three runs at a time. CI runs the same case at tt alone
(wake_corner_count8 and wake_step_count8), within its budget of CPU time. The figures below are
from the run of 2026-12-25 on commit 0acf582 (the gm cell and the ladder core as their extracted
layouts, every other block as its schematic, the sequencer as its RTL through d_cosim). Each run
took about 17 minutes beside five other ngspice runs.

The deck locks from a preset state, takes the hold as en falls, spends 1 ms in power-down with
the biases off, and enables again at 1031 us. The release comes max(wake_count, 8) clock cycles
after enable, here 2.29 us. The corner error is that of a 1 MHz tone against a 500 kHz tone in
the two periods centred 10 us after enable, against the same ratio over the last 4 us of the
run, 30 us after enable. The step is the change of the cycle mean of vc_int across the release.

.. list-table::
   :header-rows: 1

   * - Corner, 105 C
     - Release after enable (us)
     - Corner error at 10 us (%)
     - Step at the release (mV)
     - 500 kHz tone error (dB)
     - Settled corner (MHz)
   * - tt
     - 2.291
     - 1.491
     - 4.63
     - 0.0047
     - 0.9926
   * - ss_hot
     - 2.298
     - 1.219
     - 5.77
     - 0.0137
     - 1.0225
   * - ff_hot
     - 2.286
     - 1.469
     - 4.09
     - 0.0040
     - 0.9538

The corner error stays within the 1.5 % of wake_corner_count8 at the three corners, with little
margin at tt (1.49 %) and ff_hot (1.47 %). The step misses the 5 mV of wake_step_count8 at
ss_hot (5.77 mV), which stays in signoff/pending with what is known of its cause. The 500 kHz
tone of the locked wake row moves by 0.014 dB at most against 0.5 dB.

A reading of the tt run's control nodes from enable (wake_control.txt of the run): vc - vcm
starts near 0.6 V while vcm comes back from power-down, and is back at its held value within
about 2 us, before the release. After the release the cycle mean of vc_int - x falls by about
4 mV within 4 us and recovers over the next 20 us, under a chopper ripple of about 14 mV peak to
peak, and ready rises 1 us after the release. The loop runs through the whole window; the last
4 us, where the settled ratio is read, still lie about 1 mV of vc_int - x under the held value.
