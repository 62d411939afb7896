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

Every run finished. The table is from a run of ``make crossings`` on commit 724278d, with the
gm cell and the ladder core as their extracted layouts. Three rows miss at crossings, and each
stands in signoff/pending. gm_rout gives 146.3 at ff_hot_lv (fast, 1.08 V, 105 C) against 150,
while the five corners give 177 at least. There the PMOS cascodes take the whole loss of the
supply, and ten fingers instead of six would meet the row (design failures). bias_startup
misses at ss_cold_hv (2.15 us) and ss_bcs_cold (2.07 us) against 2 us, as it does at ss_cold
among the corners (2.20 us), because the widened cells load vcm more. The ac bench gives f3db
0.895 MHz at ss_bcs_cold (below). The lowest CMFB phase margin is 61.7 degrees at ss_bcs_cold.
HD3 of one cell alone is -55.7 dBc at worst (ff_hot_lv and ff_wcs_hot), which no row judges;
the filter's hd3 row is run at the five corners in CI.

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
     - 6.048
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
     - 5.346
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
     - 5.959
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
     - 6.771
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
     - 6.726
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
     - 5.964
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
     - 6.092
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
     - 5.353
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
     - 62.5
     - at least 55 deg
     - met
   * - cmfb
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - cmfb_stability (pm_deg)
     - 70.51
     - at least 55 deg
     - met
   * - cmfb
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - cmfb_stability (pm_deg)
     - 77.46
     - at least 55 deg
     - met
   * - cmfb
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - cmfb_stability (pm_deg)
     - 63.07
     - at least 55 deg
     - met
   * - cmfb
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - cmfb_stability (pm_deg)
     - 61.68
     - at least 55 deg
     - met
   * - cmfb
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - cmfb_stability (pm_deg)
     - 70.47
     - at least 55 deg
     - met
   * - cmfb
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - cmfb_stability (pm_deg)
     - 63.68
     - at least 55 deg
     - met
   * - cmfb
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - cmfb_stability (pm_deg)
     - 76.68
     - at least 55 deg
     - met
   * - integrator
     - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - integrator_stability (pm_deg)
     - 71.78
     - at least 55 deg
     - met
   * - integrator
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - integrator_stability (pm_deg)
     - 68.28
     - at least 55 deg
     - met
   * - integrator
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - integrator_stability (pm_deg)
     - 63.97
     - at least 55 deg
     - met
   * - integrator
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - integrator_stability (pm_deg)
     - 65.86
     - at least 55 deg
     - met
   * - integrator
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - integrator_stability (pm_deg)
     - 68.15
     - at least 55 deg
     - met
   * - integrator
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - integrator_stability (pm_deg)
     - 65.17
     - at least 55 deg
     - met
   * - integrator
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - integrator_stability (pm_deg)
     - 71.41
     - at least 55 deg
     - met
   * - integrator
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - integrator_stability (pm_deg)
     - 68.11
     - at least 55 deg
     - met
   * - vcm_buffer
     - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - vcm_buffer_stability (pm_deg)
     - 64.85
     - at least 55 deg
     - met
   * - vcm_buffer
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - vcm_buffer_stability (pm_deg)
     - 72.07
     - at least 55 deg
     - met
   * - vcm_buffer
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - vcm_buffer_stability (pm_deg)
     - 74.61
     - at least 55 deg
     - met
   * - vcm_buffer
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - vcm_buffer_stability (pm_deg)
     - 69.79
     - at least 55 deg
     - met
   * - vcm_buffer
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - vcm_buffer_stability (pm_deg)
     - 67.9
     - at least 55 deg
     - met
   * - vcm_buffer
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - vcm_buffer_stability (pm_deg)
     - 73.71
     - at least 55 deg
     - met
   * - vcm_buffer
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - vcm_buffer_stability (pm_deg)
     - 68.08
     - at least 55 deg
     - met
   * - vcm_buffer
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - vcm_buffer_stability (pm_deg)
     - 73.63
     - at least 55 deg
     - met
   * - startup
     - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - startup (settle_us)
     - 0.707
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
     - 0.842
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
     - 2.151
     - at most 2 us
     - missed
   * - bias_startup
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - bias_startup (startup_us)
     - 1.84
     - at most 2 us
     - met
   * - bias_startup
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - bias_startup (startup_us)
     - 1.397
     - at most 2 us
     - met
   * - bias_startup
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - bias_startup (startup_us)
     - 1.799
     - at most 2 us
     - met
   * - bias_startup
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - bias_startup (startup_us)
     - 2.065
     - at most 2 us
     - missed
   * - bias_startup
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - bias_startup (startup_us)
     - 1.72
     - at most 2 us
     - met
   * - bias_startup
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - bias_startup (startup_us)
     - 1.892
     - at most 2 us
     - met
   * - bias_startup
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - bias_startup (startup_us)
     - 1.505
     - at most 2 us
     - met
   * - replica
     - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - replica_offset (ix_na)
     - 0.2223
     - at most 12.5 nA
     - met
   * - replica
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - replica_offset (ix_na)
     - 0.004492
     - at most 12.5 nA
     - met
   * - replica
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - replica_offset (ix_na)
     - 0.6464
     - at most 12.5 nA
     - met
   * - replica
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - replica_offset (ix_na)
     - 0.1862
     - at most 12.5 nA
     - met
   * - replica
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - replica_offset (ix_na)
     - 1.866
     - at most 12.5 nA
     - met
   * - replica
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - replica_offset (ix_na)
     - 2.212
     - at most 12.5 nA
     - met
   * - replica
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - replica_offset (ix_na)
     - 0.8296
     - at most 12.5 nA
     - met
   * - replica
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - replica_offset (ix_na)
     - 1.857
     - at most 12.5 nA
     - met
   * - ac
     - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - ac_lock_residual (lock_residual_pct)
     - 0.002038
     - at most 0.1 %
     - met
   * - ac
     - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - f3db (f3db_mhz)
     - 0.9773
     - 0.95 to 1.05 MHz
     - met
   * - ac
     - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - ripple (ripple_db)
     - 0.5068
     - at most 1 dB
     - met
   * - ac
     - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - stopband (stopband_db)
     - 39.88
     - at least 26 dB
     - met
   * - ac
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - ac_lock_residual (lock_residual_pct)
     - 0.02647
     - at most 0.1 %
     - met
   * - ac
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - f3db (f3db_mhz)
     - 1.024
     - 0.95 to 1.05 MHz
     - met
   * - ac
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - ripple (ripple_db)
     - 0.6521
     - at most 1 dB
     - met
   * - ac
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - stopband (stopband_db)
     - 39.66
     - at least 26 dB
     - met
   * - ac
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - ac_lock_residual (lock_residual_pct)
     - 0.01731
     - at most 0.1 %
     - met
   * - ac
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - f3db (f3db_mhz)
     - 0.9705
     - 0.95 to 1.05 MHz
     - met
   * - ac
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - ripple (ripple_db)
     - 0.52
     - at most 1 dB
     - met
   * - ac
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - stopband (stopband_db)
     - 40.24
     - at least 26 dB
     - met
   * - ac
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - ac_lock_residual (lock_residual_pct)
     - 0.003249
     - at most 0.1 %
     - met
   * - ac
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - f3db (f3db_mhz)
     - 0.9583
     - 0.95 to 1.05 MHz
     - met
   * - ac
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - ripple (ripple_db)
     - 0.494
     - at most 1 dB
     - met
   * - ac
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - stopband (stopband_db)
     - 40.19
     - at least 26 dB
     - met
   * - ac
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - ac_lock_residual (lock_residual_pct)
     - 0.02149
     - at most 0.1 %
     - met
   * - ac
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - f3db (f3db_mhz)
     - 0.895
     - 0.95 to 1.05 MHz
     - missed
   * - ac
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - ripple (ripple_db)
     - 0.5128
     - at most 1 dB
     - met
   * - ac
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - stopband (stopband_db)
     - 40.19
     - at least 26 dB
     - met
   * - ac
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - ac_lock_residual (lock_residual_pct)
     - 0.0237
     - at most 0.1 %
     - met
   * - ac
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - f3db (f3db_mhz)
     - 0.973
     - 0.95 to 1.05 MHz
     - met
   * - ac
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - ripple (ripple_db)
     - 0.5707
     - at most 1 dB
     - met
   * - ac
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - stopband (stopband_db)
     - 40.02
     - at least 26 dB
     - met
   * - ac
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - ac_lock_residual (lock_residual_pct)
     - 0.02234
     - at most 0.1 %
     - met
   * - ac
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - f3db (f3db_mhz)
     - 0.9947
     - 0.95 to 1.05 MHz
     - met
   * - ac
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - ripple (ripple_db)
     - 0.4817
     - at most 1 dB
     - met
   * - ac
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - stopband (stopband_db)
     - 39.89
     - at least 26 dB
     - met
   * - ac
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - ac_lock_residual (lock_residual_pct)
     - 0.01848
     - at most 0.1 %
     - met
   * - ac
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - f3db (f3db_mhz)
     - 1.027
     - 0.95 to 1.05 MHz
     - met
   * - ac
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - ripple (ripple_db)
     - 0.6148
     - at most 1 dB
     - met
   * - ac
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - stopband (stopband_db)
     - 39.77
     - at least 26 dB
     - met

Written by ``python3 tools/crossings.py gm cmfb integrator vcm_buffer startup bias_startup replica ac --table build/crossings/table.rst``.

The ac bench and the starts of the other benches
------------------------------------------------

The ac bench runs at the crossings with its lock run until it has settled (doc/lock.rst), from
the start fitted at the five corners. It settles at all eight within 6 or 7 chop periods, with
residuals of 0.002 to 0.026 %. At ss_bcs_cold it gives f3db 0.895 MHz, which misses the 0.95 MHz
limit and stands in signoff/pending, with vcm at 0.550 V against 0.611 V at ss_cold. The design
failures ("Corner low at slow transistors with best-case rppd") give its cause. Ripple and
stopband are met at every crossing.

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
     - 0.002
     - 0.9773
     - 0.5068
     - 39.88
   * - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - 7
     - 0.026
     - 1.024
     - 0.6521
     - 39.66
   * - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - 6
     - 0.017
     - 0.9705
     - 0.52
     - 40.24
   * - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - 6
     - 0.003
     - 0.9583
     - 0.494
     - 40.19
   * - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - 6
     - 0.021
     - 0.895, missed
     - 0.5128
     - 40.19
   * - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - 6
     - 0.024
     - 0.973
     - 0.5707
     - 40.02
   * - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - 7
     - 0.022
     - 0.9947
     - 0.4817
     - 39.89
   * - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - 7
     - 0.018
     - 1.027
     - 0.6148
     - 39.77

The table was made from the log of the same run of ``make crossings``.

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
