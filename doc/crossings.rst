==========================
Sugtar crossings of ranges
==========================

Each block's shortest benches were run once on the schematics with nominal
devices at the corners where the specification's ranges cross, by
``make crossings`` on commit d2fcfb8 (2026-12-25). The corners are defined in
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
     - p0=0.89794..0.89802, n0=0.89794..0.89802, p1=0.89794..0.89802, n1=0.89794..0.89802, droop_up_lsb=0.0001024, droop_down_lsb=0.0001024, droop_lsb=0.0001024
     - hold_droop, met on the schematic: 0.0001024 LSB (at most 0.25) at ff_1v62_85c
   * - ``ff_1v98_m40c``
     - p0=0.89747..0.89749, n0=0.89747..0.89749, p1=0.89747..0.89749, n1=0.89747..0.89749, droop_up_lsb=0, droop_down_lsb=0, droop_lsb=0
     - hold_droop, met on the schematic: 0 LSB (at most 0.25) at ff_1v98_m40c
   * - ``ss_1v98_85c``
     - p0=0.89723..0.89774, n0=0.89723..0.89774, p1=0.89723..0.89774, n1=0.89723..0.89774, droop_up_lsb=0, droop_down_lsb=0, droop_lsb=0
     - hold_droop, met on the schematic: 0 LSB (at most 0.25) at ss_1v98_85c
   * - ``ss_1v62_m40c_passives_low``
     - p0=0.89802..0.89805, n0=0.89802..0.89805, p1=0.89802..0.89805, n1=0.89802..0.89805, droop_up_lsb=0, droop_down_lsb=0, droop_lsb=0
     - hold_droop, met on the schematic: 0 LSB (at most 0.25) at ss_1v62_m40c_passives_low
   * - ``ff_1v98_85c_passives_high``
     - p0=0.89743..0.89783, n0=0.89743..0.89783, p1=0.89743..0.89783, n1=0.89743..0.89783, droop_up_lsb=0, droop_down_lsb=0, droop_lsb=0
     - hold_droop, met on the schematic: 0 LSB (at most 0.25) at ff_1v98_85c_passives_high

The table lists what ``sampler_sfdr`` printed at each crossing.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Corner
     - Figures
     - Rows
   * - ``ff_1v62_85c``
     - held_p=0.66141..1.1346, held_n=0.66141..1.1346, top=0.66007..1.1601, input=0.65899..1.159, pull=0.75..1.25, top_p=0.65019..1.1505, top_n=0.64981..1.1495, pull_p=0.7..1.2, pull_n=0.6..1.1, supply=-1.5615e-06, track_ron_ohm=122.33, join_ohm=198.14, power_uw=2.5297, sfdr_db=102.68
     - sampler_sfdr, met on the schematic: 102.679 dB (at least 68) at ff_1v62_85c; sampler_sfdr_stretch, met on the schematic: 102.679 dB (at least 74) at ff_1v62_85c; join_resistance, met on the schematic: 198.1418 ohm (at most 700) at ff_1v62_85c
   * - ``ff_1v98_m40c``
     - held_p=0.66081..1.1342, held_n=0.66081..1.1342, top=0.65965..1.1597, input=0.65903..1.159, pull=0.75..1.25, top_p=0.65007..1.1502, top_n=0.64993..1.1498, pull_p=0.7..1.2, pull_n=0.6..1.1, supply=-1.523e-06, track_ron_ohm=68.401, join_ohm=73.872, power_uw=3.0155, sfdr_db=108.7
     - sampler_sfdr, met on the schematic: 108.704 dB (at least 68) at ff_1v98_m40c; sampler_sfdr_stretch, met on the schematic: 108.704 dB (at least 74) at ff_1v98_m40c; join_resistance, met on the schematic: 73.87185 ohm (at most 700) at ff_1v98_m40c
   * - ``ss_1v98_85c``
     - held_p=0.66148..1.134, held_n=0.66148..1.134, top=0.66009..1.1601, input=0.65899..1.159, pull=0.75..1.25, top_p=0.65015..1.1504, top_n=0.64985..1.1496, pull_p=0.7..1.2, pull_n=0.6..1.1, supply=-1.917e-06, track_ron_ohm=123.13, join_ohm=157.63, power_uw=3.7956, sfdr_db=106.48
     - sampler_sfdr, met on the schematic: 106.477 dB (at least 68) at ss_1v98_85c; sampler_sfdr_stretch, met on the schematic: 106.477 dB (at least 74) at ss_1v98_85c; join_resistance, met on the schematic: 157.6327 ohm (at most 700) at ss_1v98_85c
   * - ``ss_1v62_m40c_passives_low``
     - held_p=0.66146..1.1346, held_n=0.66146..1.1346, top=0.65993..1.1599, input=0.659..1.159, pull=0.75..1.25, top_p=0.65023..1.1506, top_n=0.64977..1.1494, pull_p=0.7..1.2, pull_n=0.6..1.1, supply=-1.077e-06, track_ron_ohm=104.27, join_ohm=611.95, power_uw=1.7447, sfdr_db=108.72
     - sampler_sfdr, met on the schematic: 108.717 dB (at least 68) at ss_1v62_m40c_passives_low; sampler_sfdr_stretch, met on the schematic: 108.717 dB (at least 74) at ss_1v62_m40c_passives_low; join_resistance, met on the schematic: 611.9475 ohm (at most 700) at ss_1v62_m40c_passives_low
   * - ``ff_1v98_85c_passives_high``
     - held_p=0.6615..1.1342, held_n=0.6615..1.1342, top=0.65989..1.1599, input=0.65901..1.159, pull=0.75..1.25, top_p=0.65011..1.1502, top_n=0.64989..1.1498, pull_p=0.7..1.2, pull_n=0.6..1.1, supply=-2.5624e-06, track_ron_ohm=99.103, join_ohm=92.425, power_uw=5.0735, sfdr_db=107.34
     - sampler_sfdr, met on the schematic: 107.344 dB (at least 68) at ff_1v98_85c_passives_high; sampler_sfdr_stretch, met on the schematic: 107.344 dB (at least 74) at ff_1v98_85c_passives_high; join_resistance, met on the schematic: 92.42516 ohm (at most 700) at ff_1v98_85c_passives_high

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
     - stress_v=2.0227, stress_over_supply_mv=42.669
     - sampler_stress, met on the schematic: 42.6686 mV (at most 50) at ff_1v98_m40c
   * - ``ss_1v98_85c``
     - stress_v=2.0146, stress_over_supply_mv=34.58
     - sampler_stress, met on the schematic: 34.5802 mV (at most 50) at ss_1v98_85c
   * - ``ss_1v62_m40c_passives_low``
     - stress_v=1.6673, stress_over_supply_mv=47.335
     - sampler_stress, met on the schematic: 47.3353 mV (at most 50) at ss_1v62_m40c_passives_low
   * - ``ff_1v98_85c_passives_high``
     - stress_v=2.0125, stress_over_supply_mv=32.522
     - sampler_stress, met on the schematic: 32.5222 mV (at most 50) at ff_1v98_85c_passives_high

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
     - vref_bench=1, vdd_bench=1.62, vd_a0=-2.2326e-13, vd_a1=0.1249, vd_b0=3.4445e-07, vd_b1=0.37373, cm_ref=0.89778, cm_now=0.89778..0.89778, iref_conv=-6.4757e-06, idda_conv=-3.2342e-06, iref_idle=-5.9393e-10, idda_idle=-1.4388e-07, lsb_err_pct=-0.08072, settle_128_ns=0.97184, settle_all_ns=1.0668, settle_ns=1.0668, cm_shift_mv=-0.003, power_uw=11.715, leak_na=144.47
     - lsb_size, met on the schematic: -0.08072 % (at least -3, at most 3) at ff_1v62_85c
   * - ``ff_1v98_m40c``
     - vref_bench=1, vdd_bench=1.98, vd_a0=-1.0045e-12, vd_a1=0.12492, vd_b0=6.208e-07, vd_b1=0.37379, cm_ref=0.89717, cm_now=0.89717..0.89717, iref_conv=-6.3438e-06, idda_conv=-3.4277e-06, iref_idle=-9.0058e-11, idda_idle=-4.5973e-10, lsb_err_pct=-0.06568, settle_128_ns=1.8404, settle_all_ns=2.0415, settle_ns=2.0415, cm_shift_mv=-0.0024, power_uw=13.131, leak_na=0.54978
     - lsb_size, met on the schematic: -0.06568 % (at least -3, at most 3) at ff_1v98_m40c
   * - ``ss_1v98_85c``
     - vref_bench=1, vdd_bench=1.98, vd_a0=-4.392e-13, vd_a1=0.12535, vd_b0=-2.0218e-07, vd_b1=0.37507, cm_ref=0.8978, cm_now=0.8978..0.8978, iref_conv=-1.0081e-05, idda_conv=-3.8664e-06, iref_idle=-2.9784e-10, idda_idle=-7.3248e-09, lsb_err_pct=0.28069, settle_128_ns=1.7205, settle_all_ns=1.9978, settle_ns=1.9978, cm_shift_mv=-0.0018, power_uw=17.737, leak_na=7.6227
     - lsb_size, met on the schematic: 0.2806949 % (at least -3, at most 3) at ss_1v98_85c
   * - ``ss_1v62_m40c_passives_low``
     - vref_bench=1, vdd_bench=1.62, vd_a0=3.042e-13, vd_a1=0.12482, vd_b0=4.2169e-07, vd_b1=0.37352, cm_ref=0.89782, cm_now=0.89782..0.89782, iref_conv=-6.3823e-06, idda_conv=-2.5435e-06, iref_idle=-4.2382e-11, idda_idle=-1.0232e-10, lsb_err_pct=-0.14024, settle_128_ns=6.0816, settle_all_ns=6.0464, settle_ns=6.0816, cm_shift_mv=-0.003, power_uw=10.503, leak_na=0.1447
     - lsb_size, met on the schematic: -0.14024 % (at least -3, at most 3) at ss_1v62_m40c_passives_low
   * - ``ff_1v98_85c_passives_high``
     - vref_bench=1, vdd_bench=1.98, vd_a0=4.9984e-13, vd_a1=0.12539, vd_b0=1.3752e-07, vd_b1=0.37521, cm_ref=0.89792, cm_now=0.89792..0.89792, iref_conv=-1.0071e-05, idda_conv=-4.5953e-06, iref_idle=-6.2615e-10, idda_idle=-2.8167e-07, lsb_err_pct=0.31699, settle_128_ns=1.2312, settle_all_ns=1.3894, settle_ns=1.3894, cm_shift_mv=-0.0017, power_uw=19.17, leak_na=282.3
     - lsb_size, met on the schematic: 0.3169922 % (at least -3, at most 3) at ff_1v98_85c_passives_high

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
     - ivdda=-2.6358e-07, ivref=-6.3878e-10, vdda_na=263.58, vref_na=0.63878, analog_na=264.22
     - powerdown_current, met on the schematic: 264.2155 nA (at most 1000) at ff_1v62_85c
   * - ``ff_1v98_m40c``
     - ivdda=-2.7323e-09, ivref=-9.0787e-11, vdda_na=2.7323, vref_na=0.090787, analog_na=2.8231
     - powerdown_current, met on the schematic: 2.823077 nA (at most 1000) at ff_1v98_m40c
   * - ``ss_1v98_85c``
     - ivdda=-1.6262e-08, ivref=-2.9884e-10, vdda_na=16.262, vref_na=0.29884, analog_na=16.561
     - powerdown_current, met on the schematic: 16.56088 nA (at most 1000) at ss_1v98_85c
   * - ``ss_1v62_m40c_passives_low``
     - ivdda=-1.5394e-09, ivref=-4.2976e-11, vdda_na=1.5394, vref_na=0.042976, analog_na=1.5824
     - powerdown_current, met on the schematic: 1.582418 nA (at most 1000) at ss_1v62_m40c_passives_low
   * - ``ff_1v98_85c_passives_high``
     - ivdda=-5.0402e-07, ivref=-6.7097e-10, vdda_na=504.02, vref_na=0.67097, analog_na=504.69
     - powerdown_current, met on the schematic: 504.6945 nA (at most 1000) at ff_1v98_85c_passives_high
