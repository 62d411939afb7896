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
105 C) against 150, while the five corners give 177 at least. bias_startup misses at five
crossings (2.13 to 2.43 us against 2 us), as it does at four of the five corners, because the
widened cells load vcm more. The lowest CMFB phase margin is 62.1 degrees at ss_bcs_cold. HD3
of one cell alone is -55.2 dBc at worst (ff_hot_lv and ff_wcs_hot), which no row judges; the
filter's hd3 row is run at the five corners in CI.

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
