==========================
Sugtar crossings of ranges
==========================

Each block's shortest benches were run once on the schematics with nominal
devices at the corners where the specification's ranges cross, by
``make crossings`` on commit 2c433a2 (2026-12-25). The corners are defined in
``scripts/crossings.toml``. Rows with mismatch samples are not formed here
(one run, nominal devices), so their figures are printed without a verdict.
Every other row of a bench is formed at the corner given, including rows
that the sign-off judges at one corner only (``tcc_gain_typical``, at tt).

1. Corners
==========

The table lists the crossing corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
   * - ``ff_1v62_85c``
     - ff, 1.62 V, 85 C, resistors low, MIM low
   * - ``ff_1v98_m40c``
     - ff, 1.98 V, -40 C, resistors low, MIM low
   * - ``ss_1v98_85c``
     - ss, 1.98 V, 85 C, resistors high, MIM high
   * - ``ss_1v62_m40c_passives_low``
     - ss, 1.62 V, -40 C, resistors low, MIM low
   * - ``ff_1v98_85c_passives_high``
     - ff, 1.98 V, 85 C, resistors high, MIM high

2. Sampler
==========

The table lists what ``hold_droop`` printed at each crossing.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Corner
     - Figures
     - Rows
   * - ``ff_1v62_85c``
     - p0=0.89794..0.89801, n0=0.89794..0.89801, p1=0.89794..0.89801, n1=0.89794..0.89801, droop_up_lsb=0.0002048, droop_down_lsb=0.0002048, droop_lsb=0.0002048
     - hold_droop, met on the schematic: 0.0002048 LSB (at most 0.25) at ff_1v62_85c
   * - ``ff_1v98_m40c``
     - p0=0.89742..0.89748, n0=0.89742..0.89748, p1=0.89742..0.89748, n1=0.89742..0.89748, droop_up_lsb=0.0001024, droop_down_lsb=3.4106e-13, droop_lsb=0.0001024
     - hold_droop, met on the schematic: 0.0001024 LSB (at most 0.25) at ff_1v98_m40c
   * - ``ss_1v98_85c``
     - p0=0.89724..0.89773, n0=0.89724..0.89773, p1=0.89724..0.89773, n1=0.89724..0.89773, droop_up_lsb=0.0001024, droop_down_lsb=0.0001024, droop_lsb=0.0001024
     - hold_droop, met on the schematic: 0.0001024 LSB (at most 0.25) at ss_1v98_85c
   * - ``ss_1v62_m40c_passives_low``
     - p0=0.89798..0.89805, n0=0.89798..0.89805, p1=0.89798..0.89805, n1=0.89798..0.89805, droop_up_lsb=0.0001024, droop_down_lsb=0, droop_lsb=0.0001024
     - hold_droop, met on the schematic: 0.0001024 LSB (at most 0.25) at ss_1v62_m40c_passives_low
   * - ``ff_1v98_85c_passives_high``
     - p0=0.89744..0.89783, n0=0.89743..0.89783, p1=0.89744..0.89783, n1=0.89743..0.89783, droop_up_lsb=0.0001024, droop_down_lsb=0.0002048, droop_lsb=0.0002048
     - hold_droop, met on the schematic: 0.0002048 LSB (at most 0.25) at ff_1v98_85c_passives_high

The table lists what ``sampler_sfdr`` printed at each crossing.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Corner
     - Figures
     - Rows
   * - ``ff_1v62_85c``
     - held_p=0.6614..1.1346, held_n=0.6614..1.1346, top=0.66007..1.1601, input=0.65899..1.159, pull=0.75..1.25, top_p=0.65079..1.1509, top_n=0.64918..1.149, pull_p=0.7..1.2, pull_n=0.6..1.1, supply=-1.5642e-06, track_ron_ohm=122.33, join_ohm=399.93, power_uw=2.5341, sfdr_db=102.64
     - sampler_sfdr, met on the schematic: 102.645 dB (at least 68) at ff_1v62_85c; sampler_sfdr_stretch, met on the schematic: 102.645 dB (at least 74) at ff_1v62_85c; join_resistance, met on the schematic: 399.9348 ohm (at most 700) at ff_1v62_85c
   * - ``ff_1v98_m40c``
     - held_p=0.66081..1.1341, held_n=0.66081..1.1341, top=0.65965..1.1597, input=0.65903..1.159, pull=0.75..1.25, top_p=0.65044..1.1504, top_n=0.64956..1.1496, pull_p=0.7..1.2, pull_n=0.6..1.1, supply=-1.523e-06, track_ron_ohm=68.401, join_ohm=178.17, power_uw=3.0155, sfdr_db=108.78
     - sampler_sfdr, met on the schematic: 108.78 dB (at least 68) at ff_1v98_m40c; sampler_sfdr_stretch, met on the schematic: 108.78 dB (at least 74) at ff_1v98_m40c; join_resistance, met on the schematic: 178.1715 ohm (at most 700) at ff_1v98_m40c
   * - ``ss_1v98_85c``
     - held_p=0.66147..1.134, held_n=0.66147..1.134, top=0.66009..1.1601, input=0.65899..1.159, pull=0.75..1.25, top_p=0.65078..1.1508, top_n=0.64922..1.1492, pull_p=0.7..1.2, pull_n=0.6..1.1, supply=-1.917e-06, track_ron_ohm=123.13, join_ohm=321.06, power_uw=3.7957, sfdr_db=106.57
     - sampler_sfdr, met on the schematic: 106.568 dB (at least 68) at ss_1v98_85c; sampler_sfdr_stretch, met on the schematic: 106.568 dB (at least 74) at ss_1v98_85c; join_resistance, met on the schematic: 321.0599 ohm (at most 700) at ss_1v98_85c
   * - ``ss_1v62_m40c_passives_low``
     - held_p=0.66145..1.1346, held_n=0.66145..1.1346, top=0.65993..1.1599, input=0.659..1.159, pull=0.75..1.25, top_p=0.65066..1.1507, top_n=0.64933..1.1493, pull_p=0.7..1.2, pull_n=0.6..1.1, supply=-1.077e-06, track_ron_ohm=104.27, join_ohm=274.72, power_uw=1.7447, sfdr_db=107.81
     - sampler_sfdr, met on the schematic: 107.81 dB (at least 68) at ss_1v62_m40c_passives_low; sampler_sfdr_stretch, met on the schematic: 107.81 dB (at least 74) at ss_1v62_m40c_passives_low; join_resistance, met on the schematic: 274.7197 ohm (at most 700) at ss_1v62_m40c_passives_low
   * - ``ff_1v98_85c_passives_high``
     - held_p=0.66149..1.1342, held_n=0.66148..1.1342, top=0.65989..1.1599, input=0.65901..1.159, pull=0.75..1.25, top_p=0.65063..1.1507, top_n=0.64935..1.1493, pull_p=0.7..1.2, pull_n=0.6..1.1, supply=-2.5661e-06, track_ron_ohm=99.103, join_ohm=280.46, power_uw=5.081, sfdr_db=108.69
     - sampler_sfdr, met on the schematic: 108.694 dB (at least 68) at ff_1v98_85c_passives_high; sampler_sfdr_stretch, met on the schematic: 108.694 dB (at least 74) at ff_1v98_85c_passives_high; join_resistance, met on the schematic: 280.4628 ohm (at most 700) at ff_1v98_85c_passives_high

The table lists what ``sampler_stress`` printed at each crossing.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Corner
     - Figures
     - Rows
   * - ``ff_1v62_85c``
     - stress_v=1.6565, stress_over_supply_mv=36.501
     - sampler_stress, met on the schematic: 36.5006 mV (at most 50) at ff_1v62_85c
   * - ``ff_1v98_m40c``
     - stress_v=2.0214, stress_over_supply_mv=41.427
     - sampler_stress, met on the schematic: 41.4267 mV (at most 50) at ff_1v98_m40c
   * - ``ss_1v98_85c``
     - stress_v=2.0145, stress_over_supply_mv=34.468
     - sampler_stress, met on the schematic: 34.4678 mV (at most 50) at ss_1v98_85c
   * - ``ss_1v62_m40c_passives_low``
     - stress_v=1.6674, stress_over_supply_mv=47.346
     - sampler_stress, met on the schematic: 47.3462 mV (at most 50) at ss_1v62_m40c_passives_low
   * - ``ff_1v98_85c_passives_high``
     - stress_v=2.0125, stress_over_supply_mv=32.523
     - sampler_stress, met on the schematic: 32.5228 mV (at most 50) at ff_1v98_85c_passives_high

3. TCC stage and latch
======================

The table lists what ``tcc_noise`` printed at each crossing.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Corner
     - Figures
     - Rows
   * - ``ff_1v62_85c``
     - charge_vdd=-2.254e-12, charge_ref=-2.0869e-14, t_release=1.0571e-09..1.0571e-09, t_fire=6.004e-09..6.3552e-09, xy_found=-0.0047712..0.018214, cm_found=1.1996..1.215, noise_uv=349.93, stage_gain=5.1387, energy_pj=1.2241, power_uw=26.93
     - run failed (exit 1); tcc_noise, missed on the schematic: 349.9349 uV (at most 250) at ff_1v62_85c; tcc_gain_typical, missed on the schematic: 5.138656 (at least 6) at ff_1v62_85c; tcc_gain, met on the schematic: 5.138656 (at least 5) at ff_1v62_85c
   * - ``ff_1v98_m40c``
     - charge_vdd=-2.465e-12, charge_ref=-1.6433e-14, t_release=1.0471e-09..1.0471e-09, t_fire=4.6845e-09..5.085e-09, xy_found=-0.0071263..0.034189, cm_found=1.4038..1.4175, noise_uv=292.07, stage_gain=7.2941, energy_pj=1.6324, power_uw=35.913
     - run failed (exit 1); tcc_noise, missed on the schematic: 292.0666 uV (at most 250) at ff_1v98_m40c; tcc_gain_typical, met on the schematic: 7.29406 (at least 6) at ff_1v98_m40c; tcc_gain, met on the schematic: 7.29406 (at least 5) at ff_1v98_m40c
   * - ``ss_1v98_85c``
     - charge_vdd=-2.9723e-12, charge_ref=-2.0851e-14, t_release=1.047e-09, t_fire=7.8457e-09..8.4122e-09, xy_found=-0.0075169..0.031111, cm_found=1.4272..1.4362, noise_uv=304.43, stage_gain=7.7032, energy_pj=1.9687, power_uw=43.311
     - run failed (exit 1); tcc_noise, missed on the schematic: 304.4337 uV (at most 250) at ss_1v98_85c; tcc_gain_typical, met on the schematic: 7.703205 (at least 6) at ss_1v98_85c; tcc_gain, met on the schematic: 7.703205 (at least 5) at ss_1v98_85c
   * - ``ss_1v62_m40c_passives_low``
     - charge_vdd=-2.4807e-12, charge_ref=-1.6e-14, t_release=1.0569e-09, t_fire=6.4986e-09..7.2382e-09, xy_found=-0.0045726..0.058132, cm_found=1.0317..1.0368, noise_uv=329.5, stage_gain=5.2046, energy_pj=1.3449, power_uw=29.588
     - run failed (exit 1); tcc_noise, missed on the schematic: 329.5027 uV (at most 250) at ss_1v62_m40c_passives_low; tcc_gain_typical, missed on the schematic: 5.204615 (at least 6) at ss_1v62_m40c_passives_low; tcc_gain, met on the schematic: 5.204615 (at least 5) at ss_1v62_m40c_passives_low
   * - ``ff_1v98_85c_passives_high``
     - charge_vdd=-3.2224e-12, charge_ref=-2.1109e-14, t_release=1.047e-09..1.047e-09, t_fire=6.7519e-09..7.1424e-09, xy_found=-0.0084005..0.013409, cm_found=1.4054..1.4206, noise_uv=291.47, stage_gain=8.34, energy_pj=2.1338, power_uw=46.945
     - run failed (exit 1); tcc_noise, missed on the schematic: 291.4722 uV (at most 250) at ff_1v98_85c_passives_high; tcc_gain_typical, met on the schematic: 8.339987 (at least 6) at ff_1v98_85c_passives_high; tcc_gain, met on the schematic: 8.339987 (at least 5) at ff_1v98_85c_passives_high

The table lists what ``tcc_threshold`` printed at each crossing.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Corner
     - Figures
     - Rows
   * - ``ff_1v62_85c``
     - decided=8.877e-05..1.62, err_low_mv=3.0396, err_mid_mv=0.18311, err_high_mv=-3.0396, cm_shift_low=1.6953, cm_shift_mid=-0.0078125, cm_shift_high=-1.6953, decision_time=6.2784e-09, decision_ns=6.2784
     - none formed
   * - ``ff_1v98_m40c``
     - decided=1.1457e-07..1.98, err_low_mv=3.8452, err_mid_mv=0.036621, err_high_mv=-3.8452, cm_shift_low=1.8047, cm_shift_mid=0.0078125, cm_shift_high=-1.8047, decision_time=4.6479e-09, decision_ns=4.6479
     - none formed
   * - ``ss_1v98_85c``
     - decided=5.7666e-06..1.98, err_low_mv=2.9663, err_mid_mv=0.10986, err_high_mv=-2.9663, cm_shift_low=1.6328, cm_shift_mid=-0.0078125, cm_shift_high=-1.6328, decision_time=8.3324e-09, decision_ns=8.3324
     - none formed
   * - ``ss_1v62_m40c_passives_low``
     - decided=5.6382e-09..1.62, err_low_mv=10.144, err_mid_mv=0.18311, err_high_mv=-10.144, cm_shift_low=1.8672, cm_shift_mid=-0.0078125, cm_shift_high=-1.8672, decision_time=7.8312e-09, decision_ns=7.8312
     - none formed
   * - ``ff_1v98_85c_passives_high``
     - decided=0.000141..1.98, err_low_mv=0.54932, err_mid_mv=0.10986, err_high_mv=-0.54932, cm_shift_low=1.6172, cm_shift_mid=-0.0078125, cm_shift_high=-1.6172, decision_time=6.9076e-09, decision_ns=6.9076
     - none formed

4. Capacitor DAC
================

The table lists what ``cdac_lsb`` printed at each crossing.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Corner
     - Figures
     - Rows
   * - ``ff_1v62_85c``
     - vref_bench=1, vdd_bench=1.62, vd_a0=2.6582e-07, vd_a1=0.12495, vd_b0=2.9598e-07, vd_b1=0.3739, cm_ref=0.89778, cm_now=0.89778..0.89778, iref_conv=-6.4756e-06, idda_conv=-3.2372e-06, iref_idle=-5.9477e-10, idda_idle=-1.4657e-07, lsb_err_pct=-0.037573, settle_128_ns=1.011, settle_all_ns=1.0668, settle_ns=1.0668, cm_shift_mv=-0.0013, power_uw=11.72, leak_na=147.17
     - lsb_size, met on the schematic: -0.03757265 % (at least -3, at most 3) at ff_1v62_85c
   * - ``ff_1v98_m40c``
     - vref_bench=1, vdd_bench=1.98, vd_a0=-1.0736e-08, vd_a1=0.12494, vd_b0=5.2482e-07, vd_b1=0.37386, cm_ref=0.89717, cm_now=0.89717..0.89717, iref_conv=-6.3438e-06, idda_conv=-3.4278e-06, iref_idle=-9.0939e-11, idda_idle=-4.8161e-10, lsb_err_pct=-0.049591, settle_128_ns=1.8405, settle_all_ns=2.0415, settle_ns=2.0415, cm_shift_mv=-0.0009, power_uw=13.131, leak_na=0.57254
     - lsb_size, met on the schematic: -0.04959141 % (at least -3, at most 3) at ff_1v98_m40c
   * - ``ss_1v98_85c``
     - vref_bench=1, vdd_bench=1.98, vd_a0=1.757e-06, vd_a1=0.12527, vd_b0=-2.0102e-07, vd_b1=0.37483, cm_ref=0.8978, cm_now=0.8978..0.8978, iref_conv=-1.0082e-05, idda_conv=-3.8662e-06, iref_idle=-2.963e-10, idda_idle=-7.4173e-09, lsb_err_pct=0.21442, settle_128_ns=1.7477, settle_all_ns=1.998, settle_ns=1.998, cm_shift_mv=-0.0008, power_uw=17.737, leak_na=7.7136
     - lsb_size, met on the schematic: 0.2144153 % (at least -3, at most 3) at ss_1v98_85c
   * - ``ss_1v62_m40c_passives_low``
     - vref_bench=1, vdd_bench=1.62, vd_a0=-7.1042e-08, vd_a1=0.12492, vd_b0=3.4517e-07, vd_b1=0.37382, cm_ref=0.89782, cm_now=0.89782..0.89782, iref_conv=-6.3823e-06, idda_conv=-2.543e-06, iref_idle=-4.3128e-11, idda_idle=-1.1662e-10, lsb_err_pct=-0.060343, settle_128_ns=6.0865, settle_all_ns=6.0528, settle_ns=6.0865, cm_shift_mv=-0.0012, power_uw=10.502, leak_na=0.15974
     - lsb_size, met on the schematic: -0.06034317 % (at least -3, at most 3) at ss_1v62_m40c_passives_low
   * - ``ff_1v98_85c_passives_high``
     - vref_bench=1, vdd_bench=1.98, vd_a0=6.1332e-06, vd_a1=0.12528, vd_b0=1.5301e-07, vd_b1=0.37485, cm_ref=0.89792, cm_now=0.89792..0.89792, iref_conv=-1.0071e-05, idda_conv=-4.5991e-06, iref_idle=-6.2719e-10, idda_idle=-2.8543e-07, lsb_err_pct=0.22095, settle_128_ns=1.2313, settle_all_ns=1.3894, settle_ns=1.3894, cm_shift_mv=-0.0008, power_uw=19.177, leak_na=286.05
     - lsb_size, met on the schematic: 0.2209513 % (at least -3, at most 3) at ff_1v98_85c_passives_high

5. Reference and clock generator, whole core in power-down
==========================================================

The table lists what ``powerdown`` printed at each crossing.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Corner
     - Figures
     - Rows
   * - ``ff_1v62_85c``
     - ivdda=-2.663e-07, ivref=-6.3878e-10, vdda_na=266.3, vref_na=0.63878, analog_na=266.94
     - powerdown_current, met on the schematic: 266.9366 nA (at most 1000) at ff_1v62_85c
   * - ``ff_1v98_m40c``
     - ivdda=-2.7537e-09, ivref=-9.0772e-11, vdda_na=2.7537, vref_na=0.090772, analog_na=2.8445
     - powerdown_current, met on the schematic: 2.844463 nA (at most 1000) at ff_1v98_m40c
   * - ``ss_1v98_85c``
     - ivdda=-1.6353e-08, ivref=-2.9884e-10, vdda_na=16.353, vref_na=0.29884, analog_na=16.652
     - powerdown_current, met on the schematic: 16.65162 nA (at most 1000) at ss_1v98_85c
   * - ``ss_1v62_m40c_passives_low``
     - ivdda=-1.554e-09, ivref=-4.2967e-11, vdda_na=1.554, vref_na=0.042967, analog_na=1.5969
     - powerdown_current, met on the schematic: 1.596919 nA (at most 1000) at ss_1v62_m40c_passives_low
   * - ``ff_1v98_85c_passives_high``
     - ivdda=-5.0653e-07, ivref=-6.7116e-10, vdda_na=506.53, vref_na=0.67116, analog_na=507.2
     - powerdown_current, met on the schematic: 507.2036 nA (at most 1000) at ff_1v98_85c_passives_high
