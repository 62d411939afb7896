Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification, the plan and the locked limits. They worked concrete cases by hand and
reported faults that they could show. A second reading of the plan later added the cases
S1 to S4. V1 to V12 come from runs and a reading of the netlists of the first whole circuit.
The changes that they brought to the hold and the tuning loop were written up as a changed
plan and reviewed by one reviewer who had only the specification and that plan, which added
V13 to V18. The string centred on the ladder's common mode, its 20 pF ends and the raised Csc
were reviewed the same way, which added V23 to V25. V26 and V27 record changes of the hold switch and the string that came from runs, W1 to W5 come from later runs of the benches, and W6 from a reading of the sequencer's RTL. The table keeps each finding with its failing case, its severity, the fix and the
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
   * - V1
     - No operating point at the cold corners. The ac deck locked at ss_cold and then failed in the operating point after its reset, and the whole-circuit decks stopped in their first operating point at ss_cold (ff_cold for noise).
     - breaks every row at ss_cold
     - Three causes were found. bias_gen is self-biased through vcm (the cascode of its PMOS reference has its gate on vcm), so at -40 C Newton finds neither of its two states unless vcm is given. The phase generator's cross-coupled gates need their clock-low state as a nodeset. In power-down the ladder's nodes are held only by femtoamperes of junction leakage. The ac, noise and acquire decks give vcm its starting value, every deck with phase_gen gives the clock-low state, and main and hd3 run with rshunt = 100 GOhm (1 TOhm until main at ss_cold stopped from 7 of 14 nearby starts; Design failures, "main at ss_cold stopped again after the lock start was fitted again"). No device was added on the hold's leakage path, and hold and wake, which measure it, run at 105 C without rshunt.
     - every row at every corner in CI
   * - V2
     - The wake-up missed its corner although the charge on Cint was kept. In power-down x, vc_int and the filtered vc sank with vcm, vc then recharged through the 320 kOhm filter after enable, and the loop answered the lagging vc, about 4% of corner 10 us after enable.
     - breaks wake_corner
     - A PMOS cuts the ripple filter from vc_int in power-down, so the ladder's gate leakage pulls only vc. A bypass PMOS across the filter, on in powered hold, brings vc back to vc_int within a fraction of a microsecond of enable.
     - hold bench (project row hold_droop) and wake (wake_corner at wake_count 63), at tt, ss_hot and ff_hot; met at tt and ss_hot, ff_hot listed in signoff/pending
   * - V3
     - main passed with the loop dead, since 200 kHz lies in the ripple band and 3.2 MHz deep in the stopband.
     - breaks the function while the rows pass
     - main adds a 1 MHz tone and prints its gain against the 200 kHz tone, the time at which ready rises and the chop toggles in the last 10 us.
     - project rows main_corner, main_ready and main_chop at every corner; built
   * - V4
     - The wake rows were blind (the 500 kHz tone moves 0.04 dB over a 5% corner) and void (the reset for the spare-pair measurement ended d_cosim).
     - breaks the function while the rows pass
     - The wake bench measures the corner 10 us after enable from a 1 MHz tone against a 500 kHz tone, in the same transient as the settled corner, with no reset.
     - wake_corner and wake_corner_count8 at tt, ss_hot and ff_hot; built, the runs are no longer voided, and the misses are listed in signoff/pending
   * - V5
     - The held charge followed the phase of the 24 mV sawtooth at which en fell, up to 12 mV from its mean.
     - breaks wake_corner
     - The sequencer takes the hold on a rising clock edge, and an 80 kOhm and 0.5 pF delay (28 ns at tt) places it where the sawtooth crosses its mean. dV was later halved (V8), which halves the sawtooth.
     - make hold-phases (eight en-fall phases over one clock cycle), recorded in doc/hold_phases.rst: within 0.3 mV of the mean at every phase at tt
   * - V6
     - CI took 64 minutes on 8 cores, and the main run alone 804 s of CPU.
     - misses the CI budget
     - The triode stack went from thirty devices to twelve with the gm bench figures kept, the transients run at reltol 1e-3, main and hd3 stop at 33 us, the wake tones start 2 us before enable so the power-down runs on long steps, and each wake_count runs once.
     - CI wall and CPU time, printed by .ci/run and kept in the README; still over budget, listed in signoff/pending. The hold and wake decks later started their first lock from a preset locked state (doc/failures.rst, wake and hold runs too slow for CI), which cut a hold run from about 240 s to 84 to 96 s and a wake run from 839 to 951 s to about 630 to 700 s. The CI job of 92590fa took 33.1 min and 185.0 CPU minutes, within the CPU budget and over the wall time, listed in signoff/pending as ci_budget (README, Run time)
   * - V7
     - The vcm buffer is a feedback amplifier with no stability row.
     - risks every row
     - A loop-gain bench breaks the buffer's loop at its input with its real load (decoupling, every gm cell's cascode gates and the SC resistor's sampling phase).
     - project row vcm_buffer_stability at every corner, and the crossings
   * - V8
     - No margin on the corner. f3db ran from 0.979 MHz (tt) to 1.050 MHz (ff_hot).
     - breaks f3db at a corner and f3db_mismatch
     - Partly done. Three systematic terms were measured. The replica measured its secant Gm at dV = 106 mV, which parts from the ladder's small-signal Gm as the cell's third-order term changes over the corners; dV was halved, which moved ff_hot from 1.047 to 1.027 MHz. The SC resistor samples 3.1% (tt) to 4.4% (ss_cold) less than the mean string difference, because each packet drains the 10 pF string ends. The cells' output common mode sits -4.5 to +9.5 mV from vcm over the corners, and Gm falls about 0.5% per mV of input common mode, which the replica, fed at vcm, does not see. The last two are still open, and f3db is 0.877 MHz at ss_cold.
     - f3db at every corner and f3db_mismatch at ten samples; both listed in signoff/pending
   * - V9
     - The co-simulated sequencer was never reset at power-on, so hold read low from enable and ready never rose in the first lock.
     - breaks the function
     - Every register clears on a rising clock edge with en low or the synchroniser not full, and the outputs decode an unknown state to the power-down state. en_slow (V13) forces the hold and the biases off from power-on whatever the registers hold.
     - main_ready and main_chop at every corner. The decode was later replaced (W4), and the Icarus reset test (logic_reset) is built
   * - V10
     - The SC resistor's packets passed through the hold switch, whose on-resistance left the top plate 2 to 12 mV from x at the end of each transfer (+0.5 to +3% on Gm).
     - breaks f3db at ss_cold
     - The SC resistor and the replica reach x through hold switches of their own.
     - f3db at every corner
   * - V11
     - bias_gen's currents sagged at ss_cold, because the NMOS reference's feed had 0.19 V of Vsd.
     - costs f3db margin
     - The feed's cascode has its gate on vss, which leaves about 0.5 V.
     - bias_startup prints one cell's tail and load currents and their imbalance at every corner and at the crossings
   * - V12
     - bias_gen can rest with vcm near 0.3 V and no current.
     - breaks the function at a crossing
     - A weak NMOS beside the vcm-gated cascode always passes part of the reference into pbias.
     - project row bias_startup (2 us at most from vcm = 0) at every corner and the crossings
   * - V13
     - The changed plan took the hold on a clock edge. If the clock stops within a period of en falling, or is absent at power-on, the hold is never taken and the biases stay on, which breaks the power-down current and the held state.
     - breaks idd_powerdown and wake
     - en_slow, en through 400 kOhm and 2 pF (about 0.55 us to the buffer threshold at tt, over 0.35 us at every corner), forces the hold and turns the biases off. With the clock running the sequencer has taken the hold within one period, before en_slow falls. en_fast (en or en_slow) keeps the biases from waiting for en_slow at enable.
     - main shows the sequence from power-on with en low, and idd a power-down with the clock stopped 50 ns after en falls (project row idd_powerdown_stopped, 0.050 uA at tt)
   * - V14
     - bias_en and hold passed through two separate RC delays, so a mismatch of their buffers could turn the OTA off while x was still connected.
     - costs about 1 mV of held charge
     - The biases fall only once the hold is high (bias_any is nand of hold_any and a gate of bias_late and en_fast).
     - hold bench, which prints the held state when the hold is taken and when the biases are off
   * - V15
     - With the hold taken at a random point of the chop cycle, a replica offset of 5 mV leaves vc_int up to about 12 mV peak to peak from the chop triangle, about 2% at the hold, and the hold bench sweeps only clock phases.
     - breaks wake_corner under mismatch
     - Still open. The hold can wait for the middle of a chop half-period, which keeps the biases on for up to eight more cycles after en falls. Halving dV doubles the weight of the offset. A sequencer that takes the hold at the triangle's mean crossing kept the held charge within 1.7 mV of the locked mean over the chop period (11.7 mV before), but its slower en_slow raised the power-down current, so it is not in the tree yet (see "Hold at a chop phase raising the power-down current" under Design failures).
     - still open, listed in signoff/pending
   * - V16
     - Power-on with en high never clears the synchroniser, so ready can rise with vc untuned.
     - breaks the function
     - en must be low at power-on, a condition of use for the datasheet.
     - condition of use. The Icarus reset test (logic_reset, built) starts with en low as the condition requires, and power-on with en high is not tested
   * - V17
     - A power-down soon after a release leaves part of each droop uncorrected, and over many short enables the held error builds up (5 mV a cycle with 0.5 us enabled gives 25 mV).
     - costs wake margin with short enables
     - A minimum enable time after ready is a condition of use for the datasheet.
     - the model's duty-cycle sequence (make model-duty); built. With 20 us enables at wake_count 63 the held error builds up to 9.4 mV (3.2% of corner) at ff_hot and 105 C, so the minimum enable time is still to be set and stands in signoff/pending
   * - V18
     - Each reset phase returns the SC packet through vcm, which the 8 uA buffer takes about 80 ns to absorb.
     - costs f3db margin
     - Halving dV halves the packet (0.33 pC), and vsp is decoupled to vcm.
     - f3db at every corner
   * - V19
     - Each packet of 0.625 pC on 20 pF leaves a 31 mV sawtooth, not 24 mV, and the 28 ns hold delay spreads from about 17 to 42 ns over the rppd, MIM and buffer threshold ranges, which moves the hold by about 1.6 mV if the crossing lies on the ramp and by up to 13 mV if it lies on the transfer step.
     - costs wake margin
     - Halving dV halves the packet and the sawtooth. The hold bench prints the held charge against its cycle mean when the hold is taken.
     - make hold-phases, recorded in doc/hold_phases.rst, and hold_droop at tt, ss_hot and ff_hot
   * - V20
     - At the release the replica's outputs are reconnected, and any charge that its CMFB must move on b goes into x as well.
     - breaks wake_corner at a short wake_count
     - In powered hold xs and the SC top-plate node are tied to vcm by the hold switches. b was not, and after 1 ms of power-down it still sat 190 mV from its operating point at the release (found in a wake run with b saved), which cost 3.5% of corner at wake_count 8. b is now tied to vcm in powered hold as well.
     - wake_corner_count8 and wake_step_count8 at tt, ss_hot and ff_hot; the dip fell from 38 mV to about 6 mV in a run with 20 us of power-down, and after 1 ms the unsettled reference string still misses the row, listed in signoff/pending
   * - V21
     - A droop of 5 mV, the hold_droop limit, is already 1.8% of corner, more than the 1.5% of wake_corner.
     - costs wake margin
     - The rows are kept as they are. hold_droop measures 2.1 mV at tt and 105 C, and wake_corner judges the whole held state.
     - hold_droop and wake_corner at tt, ss_hot and ff_hot
   * - V22
     - The first clock edge comes anywhere from a few ns to one period after enable, so ready comes 3.0 to 3.75 us after enable at wake_count 8.
     - minor
     - The main_ready row takes that window.
     - main_ready at every corner
   * - V23
     - From power-down, vsp rides up with vcm through its decoupling, but vsn, decoupled to vss, charges about 0.5 V through 160 kOhm, and with 20 pF ends the replica's input common mode is still about 8 mV off 10 us after enable at ss (4 % of Gm); a release before about 15 us integrates the error into vc. The reviewer's deck used ideal switches and sources around the string.
     - breaks wake_corner at a short wake_count
     - vsn is decoupled to vcm as well (V27). The ends' offsets from vcm are still lost in power-down and rebuilt after enable.
     - wake_corner_count8 and wake_step_count8 at tt, ss_hot and ff_hot (V27)
   * - V24
     - In a model of the string and SC resistor with ideal switches, the sampling error was 1.9 % at 10 pF ends and 1.0 % at 20 pF, less than the +2.7 % the ac deck credited to the 20 pF ends.
     - minor
     - The figures come from copies of the ac deck whose 30 us locks had settled (vc drift under 0.05 mV over the last 4 us), with the extracted gm cell and the kit's devices, and they stand.
     - f3db at every corner in CI
   * - V25
     - The string's source and sink differ by up to 7 % at ss_cold, and the difference (0.14 to 0.2 uA) now flows into vladder, which the spare cell holds only through its CMFB (about 100 uS), so vladder moves by another 1.4 to 2 mV.
     - costs f3db margin
     - The Csc centring is taken from runs that include it. A buffer that copies vladder, or a source and sink from one mirror, would remove it.
     - f3db at every corner in CI
   * - V26
     - In power-down the inner PMOS of each hold switch passed about 44 pA into x from its n-well at ff_hot and 105 C, and the charge on Cint drooped 7.76 mV over 1 ms (hold deck, CI job of af1d7fc), about 2.8 % of corner.
     - breaks hold_droop and wake_corner at ff_hot
     - The hold switch is NMOS only. Its middle node is pulled to vdd in power-down, so the inner NMOS sits at about -0.6 V of gate-source voltage and its junctions take a little charge out of x. Near vcm the PMOS half had carried little of the packet.
     - hold_droop at tt, ss_hot and ff_hot (0.34, 0.66 and 2.80 mV in the hold deck, extracted gm cell); built
   * - V27
     - With vsn decoupled to vss, vsn discharged to about 25 mV in power-down and was still at 0.27 V against 0.54 V at a release 2.3 us after enable (wake deck, tt, 105 C), which gave 11.4 % of corner error at wake_count 8.
     - breaks wake_corner_count8
     - vsn is decoupled to vcm as vsp is, so both ends ride on vcm through power-down and enable. The ph2 packets return through the vcm buffer, which moved f3db at tt by -0.28 % in the ac deck.
     - wake_corner_count8 at tt, ss_hot and ff_hot (1.08, 1.22 and 1.13 %, wake deck, extracted gm cell) and f3db at every corner; wake_step_count8 is still missed (5.6 to 6.2 mV)
   * - W1
     - The ac, noise, hd3 and main benches read their figures after fixed locks of 8, 6, 18 and 26 us from a fitted start, while the loop settles with a time constant of about 4 us and overshoots once. The figure followed the start: the settled f3db is 0.9858 MHz at ss_cold and 0.9905 MHz at ff_hot against 0.9766 and 0.9837 MHz after the 8 us lock of the CI job of de08b28, and the fit itself left tt 5.6 mV of charge (2.8 % of corner) off.
     - breaks f3db and f3db_mismatch while the rows pass
     - The ac and noise benches lock in steps of one chop period until the drift of vc_int - x over a step is below 0.07 % of corner after a step under 0.3 %. Every tuned bench prints that drift as a corner error, main and hd3 over their last two chop periods.
     - project rows ac_lock_residual, ac_lock_residual_mismatch, noise_lock_residual, main_lock_residual and hd3_lock_residual (0.1 %), and make lock-check (doc/lock.rst); in the CI job of cf9d5e1 ac and noise meet at the five corners (0.012 to 0.056 %) and ac at the ten samples (0.009 to 0.068 %), while main (0.311 %) and hd3 (0.318 %) missed at ss_hot. hd3 now locks as ac does and meets at the five corners (0.002 to 0.040 %, CI job of 736525c), and main still misses at ss_hot (0.320 %), listed in signoff/pending with three recorded attempts (doc/failures.rst)
   * - W2
     - At ss, 1.08 V, -40 C with best-case passives the ac bench stopped in its first operating point, and no whole-circuit bench had been run at a crossing.
     - breaks every row at a crossing
     - Partly done. The ac and noise benches no longer give vc beside vc_int, and then start at every crossing. make crossings runs the ac bench, and crossings.py --start runs the first 50 ns of any bench at the eight crossings. main and hd3 start at all eight with a 100 GOhm shunt and breakpoints round the release, and acquire, wake and hold start there too. idd cannot take the shunt, since it measures the power-down current, and starts at all eight from a nodeset of the tuning loop's power-down state (benches/idd_start.inc), which leaves its figures at tt unchanged.
     - the ac bench at the crossings (doc/crossings.rst) and the starts of the other benches; the ac bench starts and settles at all eight crossings and meets f3db, ripple and stopband at seven, but gives f3db 0.906 MHz at ss_bcs_cold (0.895 MHz with the ladder extracted), listed in signoff/pending with its cause, and idd starts at all eight
   * - W3
     - Ten mismatch samples of the ac deck at tt with a settled 40 us lock gave 0.949 to 1.025 MHz (2.2% sigma), because the replica and the spare cell that centres the string stand alone against the mean of eight ladder units. The replica's own Gm varied 1.63% (triode stack 1.34%) and the spare cell's common-mode offset 2.4 mV, about 1.1% of Gm.
     - breaks f3db_mismatch
     - Every gm cell has a triode stack of four times the gate area, which took the cell's Gm sigma from 1.64 to 0.89% in a DC deck of schematic cells. The spare cell's common-mode offset and the integrator's input offset, which reaches x through the SC resistor at 0.47% of Gm per mV, are not changed, and are left for the 100-sample run.
     - f3db_mismatch, met in the CI job of cf9d5e1: ten samples locked until settled give 0.9586 to 1.023 MHz, within +-4 %; f3db at every corner 0.974 to 1.035 MHz; built. With the ladder core simulated as its extracted layout, sample 10 gives 0.929 MHz (CI job of 736525c), and 100 samples give a sigma of 2.63 % with 12 under 0.95 MHz (doc/mismatch.rst), so f3db_mismatch is listed in signoff/pending
   * - W4
     - Every register but the synchroniser cleared only on a rising clock edge with en low. With the clock stopped 50 ns after en fell, ready stayed high through the power-down (idd deck at tt), and at power-on with en low the gated clock never ran, so released, count, ready_state and chop_state kept whatever they woke with. The decode (if released, hold low, else hold high) turned an unknown released into the power-down state in Icarus, so no reset test could fail.
     - breaks the function
     - Every register clears while en_fast (en or en_slow) is low. en_fast rises with en, and falls at least 0.35 us after en at every corner, later than the next rising clock edge (at most 250 ns), so with the clock running the hold is still taken on that edge. The outputs are continuous assigns, so an unknown state shows as X, and ready is gated by en so that it falls at once. The kit cells are sg13g2_dfrbpq_1 with RESET_B on en_fast. The co-simulation holds the clear input high for its first 1 ns, because Icarus sets its inputs before its processes start and a clear that starts low brings no edge.
     - logic bench in Icarus (logic_reset 0 and logic_bench 0, signoff sim of the logic bench), project row idd_ready_low (0.55 ns at tt, with hold and bias_en at 0.55 us from en_slow), main_ready and main_chop (3.263 us and 5 toggles at tt); idd and main from signoff sim at tt with the extracted gm cell; built
   * - W5
     - At the hold release the integrator output stepped by 5.4 mV (wake deck at tt, 105 C, wake_count 63, extracted gm cell, with the summing-node currents and the switch nodes written). The cycle mean of vcm rose 2.7 mV, with x and vc_int following it, and the charge on Cint (vc_int - x) rose 2.6 mV above its held value in the first clock cycle. The hold is taken 27.9 ns and released 26.9 ns after the end of a ph2 packet, so the phase of the release does not explain it. b was tied to vcm through the whole powered hold, and its operating point lies about 40 mV under vcm, because the replica's common-mode loop must supply the current that the second output cannot sink into b. At the release b moved those 40 mV within about 1 us, and the common-mode current that moved it (about 50 fC) went into x as well.
     - breaks wake_step at wake_count 63 and adds to wake_step_count8
     - b is tied to vcm only for about 4 us after the biases start (an RC from act, longer than the shortest hold at every corner), and then settles at its operating point while a longer hold lasts. A tie of 0.55 or 1.1 us let b go before the biases had settled, b wandered 100 mV, and wake_count 8 got worse (doc/failures.rst). The vcm buffer's doubled tail also lowers the step of vcm. The string, which has not settled at a release 2.3 us after enable, still sets the step at wake_count 8.
     - wake_step and wake_step_count8 at tt, ss_hot and ff_hot. At tt, 105 C: 1.87 mV at wake_count 63 and 4.57 mV at wake_count 8, with wake_corner 0.41 % and wake_corner_count8 1.31 % (copies of the wake deck with the summing-node currents written); built. In the CI job of cf9d5e1 wake_step is met (1.73 to 3.07 mV) and wake_step_count8 misses at ss_hot (5.75 mV, 4.01 and 4.54 mV at ff_hot and tt), listed in signoff/pending with what is known of its cause. In the CI job of 92590fa wake_step gives 1.73 to 3.10 mV and wake_step_count8 4.63 mV at tt, and make wake-count8 gives 5.77 mV at ss_hot (doc/wake_count8.rst), listed as wake_step_count8_ss_hot
   * - W6
     - A reading of rtl/wake_sequencer.sv during the flow work: en reaches the counter's enable directly (en and the synchroniser's last stage), besides the synchroniser. If en falls within a flip-flop's setup and hold window of a rising clock edge, released can go metastable, and hold, which is the inverse of released, drives the hold switches through the 28 ns delay. It settles within the cycle and the next edge clears it again, but the hold may glitch once.
     - minor, not run
     - Not changed. Taking the counter's enable from the synchroniser alone delays the hold by two cycles, past the earliest en_fast clear (0.35 us), so en_slow would have to wait longer, which raised the power-down current in an earlier trial (wake_chop_phase).
     - none in this tree; a falling-edge sample of en passes the logic bench, idd and main at tt on the branch sequencer-metastable, and waits for an exception in the flow's constraints (doc/failures.rst); listed in signoff/pending as sequencer_en_metastable
   * - W7
     - The datasheet let the clock and ibias stop when en fell, so the hold kept a charge off the lock.
     - breaks wake_corner
     - The datasheet asks for the clock until the first rising edge after en falls, and ibias for 1 us.
     - documents only
