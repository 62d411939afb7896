Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification, the plan and the locked limits. They worked concrete cases by hand and
reported faults that they could show. A second reading of the plan later added the cases
S1 to S4. The table keeps each finding with its failing case, its severity, the fix and the
test or run that covers it. Status says whether that test exists in this tree (built) or is
still to come, and where it stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - Both replica outputs sat on pinned nodes, so the replica's CMFB had no loop and its load-to-tail imbalance flowed into x (1% of a 12.5 uA branch is 10% of the signal current).
     - breaks f3db
     - The second output drives a free node b with a ladder node's capacitance (2.08 pF), so the CMFB closes through it.
     - replica bench (ix_na, project row replica_offset) and ac at every corner; built
   * - R2
     - With dV = 100 mV, load and tail mismatch of 0.5 to 1% gives 3.5 to 7% (1 sigma) of Gm error, so ten mismatch samples all pass with probability near 0.002.
     - breaks f3db_mismatch
     - The replica's input and outputs are chopped together, every eight clock cycles.
     - f3db_mismatch (10 samples); built. The 100-sample make target is still to come
   * - R3
     - Gm·Rout of 30 per cell, with four outputs on node 1, gave 1.34 dB of ripple and -1.3 dB at 200 kHz.
     - breaks ripple and main_pass
     - An NMOS cascode on the input pair and cascoded PMOS loads give Gm·Rout of 185 to 364.
     - gm bench (project row gm_rout) at every corner, ripple and main_pass; built
   * - R4
     - A hold switch in series with Cint moved a loop pole from 1.4 MHz to 14 kHz over the vc range.
     - breaks integrator_stability
     - Cint returns straight to the OTA output. The hold isolates x, and power-down cuts the output stage in its supply legs.
     - integrator bench at both ends of the vc range, every corner; built
   * - R5
     - Four CMFB loops act on node 1. Breaking one of them while three stay closed hides the crossing, and loops of high DC gain trade about 10 uA on 5 mV of offset.
     - breaks cmfb_stability honesty; costs Q
     - Each cell's CMFB has low DC gain. The cmfb bench drives the common-mode reference of every unit on a node at once and reports the lowest margin of n1, nl and n3.
     - cmfb bench at every corner; built
   * - R6
     - The OTA ran open loop at a rail during the count, so closing the hold kicked vc_int by 0.13 to 0.28 V.
     - breaks the function
     - The OTA's loop is closed from enable, and in hold only the replica and SC resistor are cut off from x.
     - wake bench (project row wake_step) at wake_count 8; built, but its runs are voided and listed in signoff/pending. wake_count 63 is still to come
   * - R7
     - A wake_count under 8 reconnects the replica while vcm still rises, and the 500 kHz tone cannot see a wrong corner.
     - breaks the function while the row passes
     - The sequencer counts at least eight cycles. The wake bench prints the corner error 10 us after enable.
     - wake bench (project row wake_corner); built, runs voided and listed in signoff/pending. The logic bench cases for wake_count 0 to 7 are still to come
   * - R8
     - Nothing gated clk in power-down, and ten flip-flops at 0.10 uA each exceed the 0.5 uA row.
     - breaks idd_powerdown
     - clk enters through one and2 cell gated by en. The idd bench keeps clk running through power-down with the sequencer as kit cells.
     - idd_powerdown; built
   * - R9
     - bias_en fell on the second clock edge after en, never with a stopped clock, and was unknown at power-on.
     - breaks the function; risks logic_reset
     - en drives bias_en directly and resets the sequencer asynchronously. bias_gen drops the biases four delay cells after bias_en falls.
     - logic_reset and the logic bench; still to come
   * - R10
     - The OTA's finite bandwidth left x about 1.6 mV from vcm at each packet, a 1.6% Gm error.
     - breaks f3db at a corner
     - The SC resistor samples 4 dV with a quarter of the capacitance, and the OTA runs at 24 uA for a 9 MHz crossover.
     - f3db at every corner; built
   * - R11
     - The hold switch's far side sat at a rail, and a PMOS leaks 2 to 7 nA/um at 105 C, so the hold drooped 0.2 to 0.7 V in 1 ms.
     - breaks wake
     - No switch sits on vc_int. Series-pair switches on x, their middle nodes tied to vcm while powered and parked at the rails in power-down.
     - wake bench, which prints the droop over 1 ms at 105 C; built, runs voided and listed in signoff/pending
   * - R12
     - A lock from an arbitrary start needs over 80 us, which made the whole run about 280 CPU minutes.
     - misses the 30-minute CI aim
     - Locks start from an empty hold, which locks in about 15 us at tt, and the whole-circuit runs restore ngspice's time-step control (xtrtol). The planned DC-sweep prediction was dropped, because the operating point biases it.
     - CI wall time, printed by .ci/run and kept in the README; built
   * - R13
     - The ripple filter's capacitor returned to x, which each packet kicks by about 13 mV.
     - costs margin
     - The capacitor returns to vss, with its pole near 100 kHz.
     - ac and hd3 at every corner; built
   * - R14
     - The noise estimate left out the current sources.
     - costs the stretch row
     - The estimate was corrected, and the current sources run at large overdrive.
     - noise_stretch; built
   * - R15
     - The acquisition estimate assumed no replica current at the start, but the rppd carries most of Gm.
     - costs acquire margin
     - An empty hold starts at vc = vcm, where Gm stays under 0.7 of nominal (6.4 to 7.5 uS).
     - acquire at every corner, and the gm bench's project row gm_at_vcm; built
   * - S1
     - In powered hold the replica still has dV = 100 mV at its input, rails its x-side output and pulls b through its CMFB, and the recharge of b at release kicks vc_int by about 87 mV.
     - breaks wake
     - In powered hold the outer switch of the series pair stays on and the middle node is tied to vcm, so the replica's x-side output and the SC resistor see vcm instead of floating.
     - wake bench (project row wake_step); built, runs voided and listed in signoff/pending
   * - S2
     - The wake bench checks only a 500 kHz tone to 0.5 dB, which lies in the ripple band and passes with the corner 30% off.
     - breaks the function while the row passes
     - The wake bench also prints the corner error 10 us after enable, from the spare pair's Gm at the early and the settled control voltage.
     - wake bench (project row wake_corner); built, runs voided and listed in signoff/pending. A long wake_count is still to come
   * - S3
     - en falls at any point of the 31 mV sawtooth on vc_int, so the held value can lie 15 mV from the mean, about 4.7% of corner, and with wake_count of 40 or more nothing corrects it before 10 us.
     - breaks wake
     - Still open. The hold must rise where vc_int crosses its mean, which needs the clock for one more cycle after en falls and conflicts with an asynchronous hold.
     - still open, listed in signoff/pending
   * - S4
     - The ladder core is never drawn or extracted, so a wiring capacitance 6% above the estimate would move the corner to 0.94 MHz unseen.
     - breaks f3db on the extracted core
     - The ladder is to be listed as a drawn block of kind analog, with the ac bench on its extracted netlist.
     - still to come, listed in signoff/pending
