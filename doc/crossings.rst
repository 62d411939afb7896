Crossings
=========

The specification's ranges allow conditions that the five locked corners never combine: slow
transistors at 1.32 V, fast transistors at 1.08 V, and slow or fast transistors with the
opposite passives, each at -40 and 105 C. Each block's shortest bench was run once at each of
these eight crossings, outside CI, by ``make crossings``, which runs
``tools/crossings.py``. The script takes the deck that signoff writes at tt (with the extracted
gm cell), moves its models, supply and temperature, runs it, and judges every figure that a
row of signoff/zamtune.toml names against that row's limits. signoff runs only the configured
corners, which is why the script reads the limits itself for these runs outside CI.

Every run finished. The gm cell and the biases were last run here after the gm cell's input
pair and cascodes were widened and the string end vsn was decoupled to vcm. Two rows miss at
crossings, and both stand in signoff/pending. gm_rout gives 146.3 at ff_hot_lv (fast, 1.08 V,
105 C) against 150, while the five corners give 177 at least. There the PMOS cascodes take the
whole loss of the supply, and ten fingers instead of six would meet the row (design failures).
bias_startup misses at five crossings (2.13 to 2.43 us against 2 us), as it does at four of the
five corners, because the widened cells load vcm more. The lowest CMFB phase margin is 62.1
degrees at ss_bcs_cold. HD3 of one cell alone is -55.2 dBc at worst (ff_hot_lv and ff_wcs_hot),
which no row judges; the filter's hd3 row is run at the five corners in CI.

The table below was written by the script (build/crossings/table.rst) and copied here
unchanged.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figure
     - Value
     - Limit
     - Status
   * - gm
     - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - gm_at_vcm (gm_vcm_us)
     - 5.987
     - at most 8.75 uS
     - met
   * - gm
     - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - gm_rout (gm_rout)
     - 496.3
     - at least 150
     - met
   * - gm
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - gm_at_vcm (gm_vcm_us)
     - 5.26
     - at most 8.75 uS
     - met
   * - gm
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - gm_rout (gm_rout)
     - 271.2
     - at least 150
     - met
   * - gm
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - gm_at_vcm (gm_vcm_us)
     - 5.92
     - at most 8.75 uS
     - met
   * - gm
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - gm_rout (gm_rout)
     - 146.3
     - at least 150
     - missed
   * - gm
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - gm_at_vcm (gm_vcm_us)
     - 6.739
     - at most 8.75 uS
     - met
   * - gm
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - gm_rout (gm_rout)
     - 310.4
     - at least 150
     - met
   * - gm
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - gm_at_vcm (gm_vcm_us)
     - 6.666
     - at most 8.75 uS
     - met
   * - gm
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - gm_rout (gm_rout)
     - 362.2
     - at least 150
     - met
   * - gm
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - gm_at_vcm (gm_vcm_us)
     - 5.879
     - at most 8.75 uS
     - met
   * - gm
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - gm_rout (gm_rout)
     - 203.7
     - at least 150
     - met
   * - gm
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - gm_at_vcm (gm_vcm_us)
     - 6.059
     - at most 8.75 uS
     - met
   * - gm
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - gm_rout (gm_rout)
     - 421.6
     - at least 150
     - met
   * - gm
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - gm_at_vcm (gm_vcm_us)
     - 5.312
     - at most 8.75 uS
     - met
   * - gm
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - gm_rout (gm_rout)
     - 176.6
     - at least 150
     - met
   * - cmfb
     - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - cmfb_stability (pm_deg)
     - 62.84
     - at least 55 deg
     - met
   * - cmfb
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - cmfb_stability (pm_deg)
     - 70.8
     - at least 55 deg
     - met
   * - cmfb
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - cmfb_stability (pm_deg)
     - 77.81
     - at least 55 deg
     - met
   * - cmfb
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - cmfb_stability (pm_deg)
     - 63.52
     - at least 55 deg
     - met
   * - cmfb
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - cmfb_stability (pm_deg)
     - 62.12
     - at least 55 deg
     - met
   * - cmfb
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - cmfb_stability (pm_deg)
     - 70.83
     - at least 55 deg
     - met
   * - cmfb
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - cmfb_stability (pm_deg)
     - 64.02
     - at least 55 deg
     - met
   * - cmfb
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - cmfb_stability (pm_deg)
     - 76.96
     - at least 55 deg
     - met
   * - integrator
     - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - integrator_stability (pm_deg)
     - 70.8
     - at least 55 deg
     - met
   * - integrator
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - integrator_stability (pm_deg)
     - 67.69
     - at least 55 deg
     - met
   * - integrator
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - integrator_stability (pm_deg)
     - 63.91
     - at least 55 deg
     - met
   * - integrator
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - integrator_stability (pm_deg)
     - 65.26
     - at least 55 deg
     - met
   * - integrator
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - integrator_stability (pm_deg)
     - 67.49
     - at least 55 deg
     - met
   * - integrator
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - integrator_stability (pm_deg)
     - 64.86
     - at least 55 deg
     - met
   * - integrator
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - integrator_stability (pm_deg)
     - 70.5
     - at least 55 deg
     - met
   * - integrator
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - integrator_stability (pm_deg)
     - 67.75
     - at least 55 deg
     - met
   * - vcm_buffer
     - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - vcm_buffer_stability (pm_deg)
     - 69.98
     - at least 55 deg
     - met
   * - vcm_buffer
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - vcm_buffer_stability (pm_deg)
     - 76.17
     - at least 55 deg
     - met
   * - vcm_buffer
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - vcm_buffer_stability (pm_deg)
     - 78.31
     - at least 55 deg
     - met
   * - vcm_buffer
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - vcm_buffer_stability (pm_deg)
     - 73.94
     - at least 55 deg
     - met
   * - vcm_buffer
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - vcm_buffer_stability (pm_deg)
     - 72.61
     - at least 55 deg
     - met
   * - vcm_buffer
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - vcm_buffer_stability (pm_deg)
     - 77.63
     - at least 55 deg
     - met
   * - vcm_buffer
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - vcm_buffer_stability (pm_deg)
     - 72.32
     - at least 55 deg
     - met
   * - vcm_buffer
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - vcm_buffer_stability (pm_deg)
     - 77.34
     - at least 55 deg
     - met
   * - startup
     - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - startup (settle_us)
     - 0.642
     - at most 2 us
     - met
   * - startup
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - startup (settle_us)
     - 1.022
     - at most 2 us
     - met
   * - startup
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - startup (settle_us)
     - 1.112
     - at most 2 us
     - met
   * - startup
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - startup (settle_us)
     - 1.057
     - at most 2 us
     - met
   * - startup
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - startup (settle_us)
     - 0.847
     - at most 2 us
     - met
   * - startup
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - startup (settle_us)
     - 1.032
     - at most 2 us
     - met
   * - startup
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - startup (settle_us)
     - 1.057
     - at most 2 us
     - met
   * - startup
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - startup (settle_us)
     - 1.102
     - at most 2 us
     - met
   * - bias_startup
     - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - bias_startup (startup_us)
     - 2.426
     - at most 2 us
     - missed
   * - bias_startup
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - bias_startup (startup_us)
     - 2.15
     - at most 2 us
     - missed
   * - bias_startup
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - bias_startup (startup_us)
     - 1.701
     - at most 2 us
     - met
   * - bias_startup
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - bias_startup (startup_us)
     - 2.127
     - at most 2 us
     - missed
   * - bias_startup
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - bias_startup (startup_us)
     - 2.319
     - at most 2 us
     - missed
   * - bias_startup
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - bias_startup (startup_us)
     - 1.968
     - at most 2 us
     - met
   * - bias_startup
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - bias_startup (startup_us)
     - 2.18
     - at most 2 us
     - missed
   * - bias_startup
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - bias_startup (startup_us)
     - 1.843
     - at most 2 us
     - met
   * - replica
     - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - replica_offset (ix_na)
     - 0.2195
     - at most 12.5 nA
     - met
   * - replica
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - replica_offset (ix_na)
     - 0.0157
     - at most 12.5 nA
     - met
   * - replica
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - replica_offset (ix_na)
     - 0.5897
     - at most 12.5 nA
     - met
   * - replica
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - replica_offset (ix_na)
     - 0.1905
     - at most 12.5 nA
     - met
   * - replica
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - replica_offset (ix_na)
     - 1.809
     - at most 12.5 nA
     - met
   * - replica
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - replica_offset (ix_na)
     - 2.172
     - at most 12.5 nA
     - met
   * - replica
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - replica_offset (ix_na)
     - 0.8037
     - at most 12.5 nA
     - met
   * - replica
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - replica_offset (ix_na)
     - 1.793
     - at most 12.5 nA
     - met

Written by ``python3 tools/crossings.py gm cmfb integrator vcm_buffer startup bias_startup replica --table build/crossings/table.rst``.

The ac bench and the starts of the other benches
------------------------------------------------

The ac bench runs at the crossings with its lock run until it has settled (doc/lock.rst), from
the start fitted at the five corners, which lies 44 to 104 mV of charge off at a crossing. It
settles at all eight within 5 to 7 chop periods, with residuals of 0.004 to 0.065 %. At
ss_bcs_cold it used to stop in its first operating point. It now starts there, and gives f3db
0.906 MHz, which misses the 0.95 MHz limit and stands in signoff/pending. vcm settles at 0.549 V
there, against 0.610 V at ss_cold. Ripple and stopband are met at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Steps
     - Residual (%)
     - f3db (MHz), 0.95 to 1.05
     - Ripple (dB), at most 1
     - Stopband (dB), at least 26
   * - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - 7
     - 0.056
     - 0.9839
     - 0.4948
     - 40.09
   * - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - 7
     - 0.051
     - 1.035
     - 0.7087
     - 39.86
   * - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - 6
     - 0.024
     - 0.9866
     - 0.5821
     - 40.43
   * - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - 5
     - 0.065
     - 0.9704
     - 0.5853
     - 40.37
   * - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - 6
     - 0.013
     - 0.9058, missed
     - 0.5254
     - 40.36
   * - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - 6
     - 0.028
     - 0.9894
     - 0.6297
     - 40.2
   * - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - 7
     - 0.006
     - 1.001
     - 0.492
     - 40.09
   * - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - 7
     - 0.004
     - 1.039
     - 0.6702
     - 39.97

The table was made from the logs of ``python3 tools/crossings.py ac --only CROSSING --deck
build/signoff/lock_ac/spec/ac/tt``, run for the eight crossings in three calls, with the deck
that ``signoff sim signoff/zamtune.toml ac --corner tt --samples 0`` wrote (extracted gm cell).
``make crossings`` runs the same with the block benches in one call.

``python3 tools/crossings.py BENCH --start`` runs only a bench's set-up and its first 50 ns at
each crossing, which is enough to see its first operating point. noise starts at all eight
crossings. main and hd3 start at all eight since they run with a 100 GOhm shunt and hold the
step short round the release (``python3 tools/crossings.py main hd3 --start``, decks at tt
written by signoff sim). acquire, wake (wake_count 63) and hold start at all eight from the
decks that signoff sim writes for them at tt (at 105 C for wake and hold), each run with
``--start --deck``. idd measures the power-down current, so it cannot take the shunt that main
and hd3 carry. It starts at all eight from a nodeset of the tuning loop's power-down state
(benches/idd_start.inc), which does not move its operating point, and without it stops at
ss_cold_hv and ss_bcs_cold ("Transient op failed, timestep too small").
