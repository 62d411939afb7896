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

Every run finished and every judged figure met its row. The lowest margins were gm_rout at
ff_hot_lv (156 against 150) and the CMFB phase margin at ss_bcs_cold (56.8 against 55
degrees). HD3 of one cell alone reaches -45.9 dBc at the slow and cold crossings, which no row
judges; the filter's hd3 row is run at the five corners in CI.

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
     - 6.609
     - at most 8.75 uS
     - met
   * - gm
     - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - gm_rout (gm_rout)
     - 498.1
     - at least 150
     - met
   * - gm
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - gm_at_vcm (gm_vcm_us)
     - 6.499
     - at most 8.75 uS
     - met
   * - gm
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - gm_rout (gm_rout)
     - 280.7
     - at least 150
     - met
   * - gm
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - gm_at_vcm (gm_vcm_us)
     - 6.89
     - at most 8.75 uS
     - met
   * - gm
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - gm_rout (gm_rout)
     - 156.3
     - at least 150
     - met
   * - gm
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - gm_at_vcm (gm_vcm_us)
     - 7.464
     - at most 8.75 uS
     - met
   * - gm
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - gm_rout (gm_rout)
     - 304.9
     - at least 150
     - met
   * - gm
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - gm_at_vcm (gm_vcm_us)
     - 7.253
     - at most 8.75 uS
     - met
   * - gm
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - gm_rout (gm_rout)
     - 367.1
     - at least 150
     - met
   * - gm
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - gm_at_vcm (gm_vcm_us)
     - 7.064
     - at most 8.75 uS
     - met
   * - gm
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - gm_rout (gm_rout)
     - 211.1
     - at least 150
     - met
   * - gm
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - gm_at_vcm (gm_vcm_us)
     - 6.821
     - at most 8.75 uS
     - met
   * - gm
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - gm_rout (gm_rout)
     - 405.8
     - at least 150
     - met
   * - gm
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - gm_at_vcm (gm_vcm_us)
     - 6.336
     - at most 8.75 uS
     - met
   * - gm
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - gm_rout (gm_rout)
     - 189.8
     - at least 150
     - met
   * - cmfb
     - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - cmfb_stability (pm_deg)
     - 58.49
     - at least 55 deg
     - met
   * - cmfb
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - cmfb_stability (pm_deg)
     - 65.67
     - at least 55 deg
     - met
   * - cmfb
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - cmfb_stability (pm_deg)
     - 67.39
     - at least 55 deg
     - met
   * - cmfb
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - cmfb_stability (pm_deg)
     - 57.71
     - at least 55 deg
     - met
   * - cmfb
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - cmfb_stability (pm_deg)
     - 56.76
     - at least 55 deg
     - met
   * - cmfb
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - cmfb_stability (pm_deg)
     - 64.75
     - at least 55 deg
     - met
   * - cmfb
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - cmfb_stability (pm_deg)
     - 59.26
     - at least 55 deg
     - met
   * - cmfb
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - cmfb_stability (pm_deg)
     - 68.09
     - at least 55 deg
     - met
   * - integrator
     - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - integrator_stability (pm_deg)
     - 73.52
     - at least 55 deg
     - met
   * - integrator
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - integrator_stability (pm_deg)
     - 70.04
     - at least 55 deg
     - met
   * - integrator
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - integrator_stability (pm_deg)
     - 65.71
     - at least 55 deg
     - met
   * - integrator
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - integrator_stability (pm_deg)
     - 67.69
     - at least 55 deg
     - met
   * - integrator
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - integrator_stability (pm_deg)
     - 69.32
     - at least 55 deg
     - met
   * - integrator
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - integrator_stability (pm_deg)
     - 66.45
     - at least 55 deg
     - met
   * - integrator
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - integrator_stability (pm_deg)
     - 73.73
     - at least 55 deg
     - met
   * - integrator
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - integrator_stability (pm_deg)
     - 70.28
     - at least 55 deg
     - met
   * - vcm_buffer
     - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - vcm_buffer_stability (pm_deg)
     - 60.97
     - at least 55 deg
     - met
   * - vcm_buffer
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - vcm_buffer_stability (pm_deg)
     - 69.52
     - at least 55 deg
     - met
   * - vcm_buffer
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - vcm_buffer_stability (pm_deg)
     - 72.23
     - at least 55 deg
     - met
   * - vcm_buffer
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - vcm_buffer_stability (pm_deg)
     - 65.7
     - at least 55 deg
     - met
   * - vcm_buffer
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - vcm_buffer_stability (pm_deg)
     - 67.67
     - at least 55 deg
     - met
   * - vcm_buffer
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - vcm_buffer_stability (pm_deg)
     - 73.37
     - at least 55 deg
     - met
   * - vcm_buffer
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - vcm_buffer_stability (pm_deg)
     - 64.21
     - at least 55 deg
     - met
   * - vcm_buffer
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - vcm_buffer_stability (pm_deg)
     - 71.31
     - at least 55 deg
     - met
   * - startup
     - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - startup (settle_us)
     - 0.757
     - at most 2 us
     - met
   * - startup
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - startup (settle_us)
     - 0.812
     - at most 2 us
     - met
   * - startup
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - startup (settle_us)
     - 0.837
     - at most 2 us
     - met
   * - startup
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - startup (settle_us)
     - 0.827
     - at most 2 us
     - met
   * - startup
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - startup (settle_us)
     - 0.757
     - at most 2 us
     - met
   * - startup
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - startup (settle_us)
     - 0.817
     - at most 2 us
     - met
   * - startup
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - startup (settle_us)
     - 0.827
     - at most 2 us
     - met
   * - startup
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - startup (settle_us)
     - 0.832
     - at most 2 us
     - met
   * - bias_startup
     - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - bias_startup (startup_us)
     - 1.849
     - at most 2 us
     - met
   * - bias_startup
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - bias_startup (startup_us)
     - 1.636
     - at most 2 us
     - met
   * - bias_startup
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - bias_startup (startup_us)
     - 1.271
     - at most 2 us
     - met
   * - bias_startup
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - bias_startup (startup_us)
     - 1.588
     - at most 2 us
     - met
   * - bias_startup
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - bias_startup (startup_us)
     - 1.671
     - at most 2 us
     - met
   * - bias_startup
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - bias_startup (startup_us)
     - 1.476
     - at most 2 us
     - met
   * - bias_startup
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - bias_startup (startup_us)
     - 1.689
     - at most 2 us
     - met
   * - bias_startup
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - bias_startup (startup_us)
     - 1.385
     - at most 2 us
     - met
   * - replica
     - ss_cold_hv (ss, 1.32 V, -40 C, wcs)
     - replica_offset (ix_na)
     - 0.33
     - at most 12.5 nA
     - met
   * - replica
     - ss_hot_hv (ss, 1.32 V, 105 C, wcs)
     - replica_offset (ix_na)
     - 0.6356
     - at most 12.5 nA
     - met
   * - replica
     - ff_hot_lv (ff, 1.08 V, 105 C, bcs)
     - replica_offset (ix_na)
     - 0.7371
     - at most 12.5 nA
     - met
   * - replica
     - ff_cold_lv (ff, 1.08 V, -40 C, bcs)
     - replica_offset (ix_na)
     - 0.2541
     - at most 12.5 nA
     - met
   * - replica
     - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - replica_offset (ix_na)
     - 4.993
     - at most 12.5 nA
     - met
   * - replica
     - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - replica_offset (ix_na)
     - 5.727
     - at most 12.5 nA
     - met
   * - replica
     - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - replica_offset (ix_na)
     - 1.186
     - at most 12.5 nA
     - met
   * - replica
     - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - replica_offset (ix_na)
     - 2.875
     - at most 12.5 nA
     - met

Written by ``python3 tools/crossings.py gm cmfb integrator vcm_buffer startup bias_startup replica --table build/crossings/table.rst``.
