# Recorded runs outside CI

scripts/crossings.py generated this file from the runs of build/crossings/crossings.toml, a configuration it writes with the [spice] and [library] tables of signoff/sapct.toml. Each case is one `signoff sim`, and its records are in build/signoff/crossings.sim.CASE. Run `make crossings` to record them again.

Each block's shortest bench, and the whole loop's swing_fast and wakeup, ran once at each corner below, none of which the locked three cross. The wakeup bench also ran at tt with enable at four clock phases, with a full-scale DC input, and with the integrator nodes starting at 0 V and at vdd.

| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| ss_cold | ss | 1.7 | -40 | nominal | nominal |
| ff_hot_low_supply | ff | 1.7 | 85 | nominal | nominal |
| ss_rc_low | ss | 1.7 | -40 | low | low |
| ff_rc_high | ff | 1.9 | 85 | high | high |

The figures are as the run printed them, and a failed run shows its reason in their place. The last column is signoff's verdict on each row of signoff/sapct.toml or signoff/sapct.limits.toml that names a figure of the case's deck, copied into the configuration under the case's name at the case's corner (mismatch and stretch rows left out).

| Case | Corner | Status | Figures | Rows |
|---|---|---|---|---|
| wakeup_phase0 | tt | within | x1_hi=2.796671e-01, x1_lo=-2.445578e-02, x2_hi=1.060443e-01, x2_lo=-6.073591e-02, peak_v=2.7966710000e-01, t_ready=2.786326e-06, x1_start=1.873575e-05, x2_start=-2.926909e-05, start_state_mv=2.9269090000e-02, enable_s=1e-6, wake_time_us=2.0273, cm_error_mv=0.284, mean_error_pct=0.087, dac_edge_mean_ts=0.09825, dac_edge_spread_ps=3.843, dac_edge_skew_ps=1.095 | dac_edge_wake_spread met on the schematic: 3.843 ps (at most 10) at tt, wake_start_state met on the schematic: 0.02926909 mV (at most 20) at tt, wake_time met on the schematic: 2.0273 us (at most 4) at tt, wake_cm_error met on the schematic: 0.284 mV (at most 20) at tt, wake_peak met on the schematic: 0.2796671 V (at most 0.64) at tt, wake_mean_error met on the schematic: 0.087 % (at most 2) at tt |
| wakeup_phase1 | tt | within | x1_hi=2.972610e-01, x1_lo=-4.939588e-02, x2_hi=1.106731e-01, x2_lo=-7.242921e-02, peak_v=2.9726100000e-01, t_ready=2.809766e-06, x1_start=3.194174e-05, x2_start=-2.737919e-05, start_state_mv=3.1941740000e-02, enable_s=1.02441e-6, wake_time_us=2.0029, cm_error_mv=0.306, mean_error_pct=0.087, dac_edge_mean_ts=0.09824, dac_edge_spread_ps=3.494, dac_edge_skew_ps=0.857 | dac_edge_wake_spread met on the schematic: 3.494 ps (at most 10) at tt, wake_start_state met on the schematic: 0.03194174 mV (at most 20) at tt, wake_time met on the schematic: 2.0029 us (at most 4) at tt, wake_cm_error met on the schematic: 0.306 mV (at most 20) at tt, wake_peak met on the schematic: 0.297261 V (at most 0.64) at tt, wake_mean_error met on the schematic: 0.087 % (at most 2) at tt |
| wakeup_phase2 | tt | within | x1_hi=3.050493e-01, x1_lo=-4.481321e-02, x2_hi=1.135866e-01, x2_lo=-6.770614e-02, peak_v=3.0504930000e-01, t_ready=2.835445e-06, x1_start=3.638475e-05, x2_start=1.209403e-05, start_state_mv=3.6384750000e-02, enable_s=1.04883e-6, wake_time_us=1.9785, cm_error_mv=0.333, mean_error_pct=0.087, dac_edge_mean_ts=0.09824, dac_edge_spread_ps=3.395, dac_edge_skew_ps=1.032 | dac_edge_wake_spread met on the schematic: 3.395 ps (at most 10) at tt, wake_start_state met on the schematic: 0.03638475 mV (at most 20) at tt, wake_time met on the schematic: 1.9785 us (at most 4) at tt, wake_cm_error met on the schematic: 0.333 mV (at most 20) at tt, wake_peak met on the schematic: 0.3050493 V (at most 0.64) at tt, wake_mean_error met on the schematic: 0.087 % (at most 2) at tt |
| wakeup_phase3 | tt | within | x1_hi=3.104119e-01, x1_lo=-2.772020e-02, x2_hi=1.190711e-01, x2_lo=-6.289992e-02, peak_v=3.1041190000e-01, t_ready=2.859286e-06, x1_start=3.570516e-05, x2_start=-2.198054e-05, start_state_mv=3.5705160000e-02, enable_s=1.07324e-6, wake_time_us=1.9541, cm_error_mv=0.296, mean_error_pct=0.087, dac_edge_mean_ts=0.09824, dac_edge_spread_ps=3.956, dac_edge_skew_ps=1.357 | dac_edge_wake_spread met on the schematic: 3.956 ps (at most 10) at tt, wake_start_state met on the schematic: 0.03570516 mV (at most 20) at tt, wake_time met on the schematic: 1.9541 us (at most 4) at tt, wake_cm_error met on the schematic: 0.296 mV (at most 20) at tt, wake_peak met on the schematic: 0.3104119 V (at most 0.64) at tt, wake_mean_error met on the schematic: 0.087 % (at most 2) at tt |
| wakeup_full_scale | tt | failed | x1_hi=0.42071, x1_lo=-0.032184, x2_hi=1.4154, x2_lo=-0.032803, peak_v=1.4154, t_ready=2.7862e-06, x1_start=1.6219e-05, x2_start=3.0159e-06, start_state_mv=0.016219, enable_s=1e-06, wake_time_us=2.0273, cm_error_mv=0.686, mean_error_pct=1.5, dac_edge_mean_ts=0.09823, dac_edge_spread_ps=4.23, dac_edge_skew_ps=1.373 | none |
| wakeup_from_ground | tt | within | x1_hi=2.769599e-01, x1_lo=-2.370851e-02, x2_hi=1.066532e-01, x2_lo=-6.143187e-02, peak_v=2.7695990000e-01, t_ready=2.787032e-06, x1_start=1.053290e-05, x2_start=-1.736955e-05, start_state_mv=1.7369550000e-02, enable_s=1e-6, wake_time_us=1.8320, cm_error_mv=0.289, mean_error_pct=0.087, dac_edge_mean_ts=0.09824, dac_edge_spread_ps=3.494, dac_edge_skew_ps=1.346 | dac_edge_wake_spread met on the schematic: 3.494 ps (at most 10) at tt, wake_start_state met on the schematic: 0.01736955 mV (at most 20) at tt, wake_time met on the schematic: 1.832 us (at most 4) at tt, wake_cm_error met on the schematic: 0.289 mV (at most 20) at tt, wake_peak met on the schematic: 0.2769599 V (at most 0.64) at tt, wake_mean_error met on the schematic: 0.087 % (at most 2) at tt |
| wakeup_from_supply | tt | within | x1_hi=2.789908e-01, x1_lo=-2.410677e-02, x2_hi=1.107959e-01, x2_lo=-5.790141e-02, peak_v=2.7899080000e-01, t_ready=2.785775e-06, x1_start=2.697311e-05, x2_start=-8.931175e-06, start_state_mv=2.6973110000e-02, enable_s=1e-6, wake_time_us=2.0273, cm_error_mv=0.276, mean_error_pct=0.087, dac_edge_mean_ts=0.09824, dac_edge_spread_ps=3.494, dac_edge_skew_ps=1.712 | dac_edge_wake_spread met on the schematic: 3.494 ps (at most 10) at tt, wake_start_state met on the schematic: 0.02697311 mV (at most 20) at tt, wake_time met on the schematic: 2.0273 us (at most 4) at tt, wake_cm_error met on the schematic: 0.276 mV (at most 20) at tt, wake_peak met on the schematic: 0.2789908 V (at most 0.64) at tt, wake_mean_error met on the schematic: 0.087 % (at most 2) at tt |
| swing_fast_ss_cold | ss_cold | within | t_ready=1.913515e-06, x1_hi=3.135858e-01, x1_lo=-3.362065e-01, x2_hi=1.246411e-01, x2_lo=-1.277634e-01, x1_peak_v=3.3620650000e-01, x2_peak_v=1.2776340000e-01, window_start_s=8.16352E-06, tone_gain=1.00848, dac_edge_mean_ts=0.10683, dac_edge_spread_ps=5.831, dac_edge_skew_ps=-1.841 | dac_edge_swing_spread met on the schematic: 5.831 ps (at most 10) at ss_cold, swing_fast_int1 met on the schematic: 0.3362065 V (at most 0.64) at ss_cold, swing_fast_int2 met on the schematic: 0.1277634 V (at most 0.64) at ss_cold, tone_gain met on the schematic: 1.00848 (at least 0.97, at most 1.03) at ss_cold |
| swing_fast_ff_hot_low_supply | ff_hot_low_supply | within | t_ready=1.833472e-06, x1_hi=3.053563e-01, x1_lo=-3.448875e-01, x2_hi=1.086133e-01, x2_lo=-1.312808e-01, x1_peak_v=3.4488750000e-01, x2_peak_v=1.3128080000e-01, window_start_s=8.08347E-06, tone_gain=0.99656, dac_edge_mean_ts=0.10108, dac_edge_spread_ps=4.535, dac_edge_skew_ps=-0.794 | dac_edge_swing_spread met on the schematic: 4.535 ps (at most 10) at ff_hot_low_supply, swing_fast_int1 met on the schematic: 0.3448875 V (at most 0.64) at ff_hot_low_supply, swing_fast_int2 met on the schematic: 0.1312808 V (at most 0.64) at ff_hot_low_supply, tone_gain met on the schematic: 0.99656 (at least 0.97, at most 1.03) at ff_hot_low_supply |
| swing_fast_ss_rc_low | ss_rc_low | within | t_ready=1.509347e-06, x1_hi=3.904808e-01, x1_lo=-4.083919e-01, x2_hi=1.817063e-01, x2_lo=-2.108849e-01, x1_peak_v=4.0839190000e-01, x2_peak_v=2.1088490000e-01, window_start_s=7.75935E-06, tone_gain=0.99263, dac_edge_mean_ts=0.09094, dac_edge_spread_ps=5.698, dac_edge_skew_ps=2.323 | dac_edge_swing_spread met on the schematic: 5.698 ps (at most 10) at ss_rc_low, swing_fast_int1 met on the schematic: 0.4083919 V (at most 0.64) at ss_rc_low, swing_fast_int2 met on the schematic: 0.2108849 V (at most 0.64) at ss_rc_low, tone_gain met on the schematic: 0.99263 (at least 0.97, at most 1.03) at ss_rc_low |
| swing_fast_ff_rc_high | ff_rc_high | within | t_ready=2.533708e-06, x1_hi=2.762123e-01, x1_lo=-2.887531e-01, x2_hi=8.490040e-02, x2_lo=-8.358810e-02, x1_peak_v=2.8875310000e-01, x2_peak_v=8.4900400000e-02, window_start_s=8.78371E-06, tone_gain=0.99861, dac_edge_mean_ts=0.11163, dac_edge_spread_ps=3.509, dac_edge_skew_ps=-1.460 | dac_edge_swing_spread met on the schematic: 3.509 ps (at most 10) at ff_rc_high, swing_fast_int1 met on the schematic: 0.2887531 V (at most 0.64) at ff_rc_high, swing_fast_int2 met on the schematic: 0.0849004 V (at most 0.64) at ff_rc_high, tone_gain met on the schematic: 0.99861 (at least 0.97, at most 1.03) at ff_rc_high |
| wakeup_ss_cold | ss_cold | within | x1_hi=3.082490e-01, x1_lo=-5.164666e-02, x2_hi=1.217061e-01, x2_lo=-7.609261e-02, peak_v=3.0824900000e-01, t_ready=2.713185e-06, x1_start=-5.588750e-04, x2_start=-2.003751e-05, start_state_mv=5.5887500000e-01, enable_s=1e-6, wake_time_us=0.3672, cm_error_mv=0.238, mean_error_pct=0.086, dac_edge_mean_ts=0.10683, dac_edge_spread_ps=5.151, dac_edge_skew_ps=-1.544 | dac_edge_wake_spread met on the schematic: 5.151 ps (at most 10) at ss_cold, wake_start_state met on the schematic: 0.558875 mV (at most 20) at ss_cold, wake_time met on the schematic: 0.3672 us (at most 4) at ss_cold, wake_cm_error met on the schematic: 0.238 mV (at most 20) at ss_cold, wake_peak met on the schematic: 0.308249 V (at most 0.64) at ss_cold, wake_mean_error met on the schematic: 0.086 % (at most 2) at ss_cold |
| wakeup_ff_hot_low_supply | ff_hot_low_supply | within | x1_hi=2.934241e-01, x1_lo=-2.971555e-02, x2_hi=1.060344e-01, x2_lo=-6.276077e-02, peak_v=2.9342410000e-01, t_ready=2.633312e-06, x1_start=-3.198311e-04, x2_start=-2.213766e-05, start_state_mv=3.1983110000e-01, enable_s=1e-6, wake_time_us=1.9297, cm_error_mv=0.286, mean_error_pct=0.692, dac_edge_mean_ts=0.10108, dac_edge_spread_ps=4.530, dac_edge_skew_ps=-0.491 | dac_edge_wake_spread met on the schematic: 4.53 ps (at most 10) at ff_hot_low_supply, wake_start_state met on the schematic: 0.3198311 mV (at most 20) at ff_hot_low_supply, wake_time met on the schematic: 1.9297 us (at most 4) at ff_hot_low_supply, wake_cm_error met on the schematic: 0.286 mV (at most 20) at ff_hot_low_supply, wake_peak met on the schematic: 0.2934241 V (at most 0.64) at ff_hot_low_supply, wake_mean_error met on the schematic: 0.692 % (at most 2) at ff_hot_low_supply |
| wakeup_ss_rc_low | ss_rc_low | within | x1_hi=3.140132e-01, x1_lo=-5.229810e-02, x2_hi=1.599494e-01, x2_lo=-4.911741e-02, peak_v=3.1401320000e-01, t_ready=2.309121e-06, x1_start=-5.298435e-04, x2_start=5.677610e-05, start_state_mv=5.2984350000e-01, enable_s=1e-6, wake_time_us=0.3672, cm_error_mv=0.304, mean_error_pct=0.081, dac_edge_mean_ts=0.09093, dac_edge_spread_ps=5.413, dac_edge_skew_ps=6.557 | dac_edge_wake_spread met on the schematic: 5.413 ps (at most 10) at ss_rc_low, wake_start_state met on the schematic: 0.5298435 mV (at most 20) at ss_rc_low, wake_time met on the schematic: 0.3672 us (at most 4) at ss_rc_low, wake_cm_error met on the schematic: 0.304 mV (at most 20) at ss_rc_low, wake_peak met on the schematic: 0.3140132 V (at most 0.64) at ss_rc_low, wake_mean_error met on the schematic: 0.081 % (at most 2) at ss_rc_low |
| wakeup_ff_rc_high | ff_rc_high | within | x1_hi=2.550865e-01, x1_lo=-2.515859e-02, x2_hi=8.323707e-02, x2_lo=-4.598891e-02, peak_v=2.5508650000e-01, t_ready=3.335583e-06, x1_start=-3.492682e-06, x2_start=-2.855289e-05, start_state_mv=2.8552890000e-02, enable_s=1e-6, wake_time_us=2.5156, cm_error_mv=0.339, mean_error_pct=0.093, dac_edge_mean_ts=0.11162, dac_edge_spread_ps=3.059, dac_edge_skew_ps=-1.648 | dac_edge_wake_spread met on the schematic: 3.059 ps (at most 10) at ff_rc_high, wake_start_state met on the schematic: 0.02855289 mV (at most 20) at ff_rc_high, wake_time met on the schematic: 2.5156 us (at most 4) at ff_rc_high, wake_cm_error met on the schematic: 0.339 mV (at most 20) at ff_rc_high, wake_peak met on the schematic: 0.2550865 V (at most 0.64) at ff_rc_high, wake_mean_error met on the schematic: 0.093 % (at most 2) at ff_rc_high |
| startup_ss_cold | ss_cold | within | vfinal=1.699974e+00, ifast=8.503085e-06, iout2=8.503085e-06, isupply=-2.591958e-05, ioff=-3.990430e-11, islow=2.129596e-06, tsettle=1.266224e-06, tready=2.713910e-06, treadyslow=2.738366e-06, readyoff=1.151930e-09, start_time_us=0.266224, ready_time_us=1.71391, ready_margin_us=1.44769, ready_slow_us=1.73837, ready_off_v=1.15193E-09, ib_fast_ua=8.50309, ib_slow_ua=2.1296, ib_match_pct=0, bias_current_ua=8.91341, off_current_ua=3.99043E-05, iramp=8.505847e-06, iramplong=8.505847e-06, ramp_ratio=1.00032, ramp_1ms_ratio=1.00032 | ready_time met on the schematic: 1.71391 us (at most 3) at ss_cold, ready_time_slow met on the schematic: 1.73837 us (at most 3) at ss_cold, ready_after_bias met on the schematic: 1.44769 us (at least 0.3) at ss_cold, bias_ramp_start_1ms met on the schematic: 1.00032 (at least 0.95, at most 1.05) at ss_cold, bias_start_time met on the schematic: 0.266224 us (at most 2) at ss_cold, bias_ramp_start met on the schematic: 1.00032 (at least 0.95, at most 1.05) at ss_cold |
| startup_ff_hot_low_supply | ff_hot_low_supply | within | vfinal=1.699967e+00, ifast=1.093704e-05, iout2=1.093704e-05, isupply=-3.332834e-05, ioff=-1.768134e-09, islow=2.739070e-06, tsettle=1.273915e-06, tready=2.632585e-06, treadyslow=2.658216e-06, readyoff=2.872109e-09, start_time_us=0.273915, ready_time_us=1.63258, ready_margin_us=1.35867, ready_slow_us=1.65822, ready_off_v=2.87211E-09, ib_fast_ua=10.937, ib_slow_ua=2.73907, ib_match_pct=0, bias_current_ua=11.4543, off_current_ua=0.00176813, iramp=1.095774e-05, iramplong=1.095775e-05, ramp_ratio=1.00189, ramp_1ms_ratio=1.00189 | ready_time met on the schematic: 1.63258 us (at most 3) at ff_hot_low_supply, ready_time_slow met on the schematic: 1.65822 us (at most 3) at ff_hot_low_supply, ready_after_bias met on the schematic: 1.35867 us (at least 0.3) at ff_hot_low_supply, bias_ramp_start_1ms met on the schematic: 1.00189 (at least 0.95, at most 1.05) at ff_hot_low_supply, bias_start_time met on the schematic: 0.273915 us (at most 2) at ff_hot_low_supply, bias_ramp_start met on the schematic: 1.00189 (at least 0.95, at most 1.05) at ff_hot_low_supply |
| startup_ss_rc_low | ss_rc_low | within | vfinal=1.699967e+00, ifast=1.099082e-05, iout2=1.099082e-05, isupply=-3.338852e-05, ioff=-3.990508e-11, islow=2.749617e-06, tsettle=1.233363e-06, tready=2.309062e-06, treadyslow=2.325311e-06, readyoff=1.151930e-09, start_time_us=0.233363, ready_time_us=1.30906, ready_margin_us=1.0757, ready_slow_us=1.32531, ready_off_v=1.15193E-09, ib_fast_ua=10.9908, ib_slow_ua=2.74962, ib_match_pct=0, bias_current_ua=11.4069, off_current_ua=3.99051E-05, iramp=1.098732e-05, iramplong=1.098732e-05, ramp_ratio=0.999682, ramp_1ms_ratio=0.999682 | ready_time met on the schematic: 1.30906 us (at most 3) at ss_rc_low, ready_time_slow met on the schematic: 1.32531 us (at most 3) at ss_rc_low, ready_after_bias met on the schematic: 1.0757 us (at least 0.3) at ss_rc_low, bias_ramp_start_1ms met on the schematic: 0.999682 (at least 0.95, at most 1.05) at ss_rc_low, bias_start_time met on the schematic: 0.233363 us (at most 2) at ss_rc_low, bias_ramp_start met on the schematic: 0.999682 (at least 0.95, at most 1.05) at ss_rc_low |
| startup_ff_rc_high | ff_rc_high | within | vfinal=1.899972e+00, ifast=9.107771e-06, iout2=9.107771e-06, isupply=-2.806630e-05, ioff=-2.221497e-09, islow=2.277304e-06, tsettle=1.294581e-06, tready=3.333776e-06, treadyslow=3.374278e-06, readyoff=2.962796e-09, start_time_us=0.294581, ready_time_us=2.33378, ready_margin_us=2.03919, ready_slow_us=2.37428, ready_off_v=2.9628E-09, ib_fast_ua=9.10777, ib_slow_ua=2.2773, ib_match_pct=0, bias_current_ua=9.85076, off_current_ua=0.0022215, iramp=9.101160e-06, iramplong=9.101164e-06, ramp_ratio=0.999274, ramp_1ms_ratio=0.999275 | ready_time met on the schematic: 2.33378 us (at most 3) at ff_rc_high, ready_time_slow met on the schematic: 2.37428 us (at most 3) at ff_rc_high, ready_after_bias met on the schematic: 2.03919 us (at least 0.3) at ff_rc_high, bias_ramp_start_1ms met on the schematic: 0.999275 (at least 0.95, at most 1.05) at ff_rc_high, bias_start_time met on the schematic: 0.294581 us (at most 2) at ff_rc_high, bias_ramp_start met on the schematic: 0.999274 (at least 0.95, at most 1.05) at ff_rc_high |
| ota_ac_ss_cold | ss_cold | not judged | a0_db=61.3466, ugf=6.428432e+07, phase_ugf=-1.212504e+02, gbw_mhz=64.2843, pm_deg=58.7496 | none |
| ota_ac_ff_hot_low_supply | ff_hot_low_supply | not judged | a0_db=57.9413, ugf=3.907282e+07, phase_ugf=-1.212458e+02, gbw_mhz=39.0728, pm_deg=58.7542 | none |
| ota_ac_ss_rc_low | ss_rc_low | not judged | a0_db=61.2452, ugf=5.819292e+07, phase_ugf=-1.225993e+02, gbw_mhz=58.1929, pm_deg=57.4007 | none |
| ota_ac_ff_rc_high | ff_rc_high | not judged | a0_db=58.3641, ugf=4.184155e+07, phase_ugf=-1.177397e+02, gbw_mhz=41.8415, pm_deg=62.2603 | none |
| ota_start_ss_cold | ss_cold | within | cm_end=9.023013e-01, dm_end=-2.268461e-06, settle=4.392918e-07, start_lofast_cm_error_mv=10.8187, start_lofast_dm_mv=0.000639379, start_lofast_settle_us=0.44668, start_hifast_cm_error_mv=10.8382, start_hifast_dm_mv=0.000173357, start_hifast_settle_us=0.374211, start_loslow_cm_error_mv=2.2544, start_loslow_dm_mv=0.0035092, start_loslow_settle_us=0.385294, start_hislow_cm_error_mv=2.3013, start_hislow_dm_mv=0.00226846, start_hislow_settle_us=0.439292 | ota_start_lofast met: 10.8187 mV (at most 20) at ss_cold, ota_start_hifast met: 10.8382 mV (at most 20) at ss_cold, ota_start_loslow met: 2.2544 mV (at most 20) at ss_cold, ota_start_hislow met: 2.3013 mV (at most 20) at ss_cold |
| ota_start_ff_hot_low_supply | ff_hot_low_supply | failed | cm_end=0.9003..0.90696, dm_end=-8.0643e-07..4.2156e-07, settle=2.9757e-07..4.0909e-07, start_lofast_cm_error_mv=6.9587, start_lofast_dm_mv=0.00042156, start_lofast_settle_us=0.40909, start_hifast_cm_error_mv=6.9432, start_hifast_dm_mv=5.3249e-05, start_hifast_settle_us=0.29757, start_loslow_cm_error_mv=0.3243, start_loslow_dm_mv=0.00080643, start_loslow_settle_us=0.34355, start_hislow_cm_error_mv=0.3011, start_hislow_dm_mv=0.00019624, start_hislow_settle_us=0.34179 | none |
| ota_start_ss_rc_low | ss_rc_low | within | cm_end=9.022712e-01, dm_end=-2.163662e-07, settle=4.176831e-07, start_lofast_cm_error_mv=10.8293, start_lofast_dm_mv=0.000734993, start_lofast_settle_us=0.340225, start_hifast_cm_error_mv=10.8979, start_hifast_dm_mv=0.000180391, start_hifast_settle_us=0.285588, start_loslow_cm_error_mv=2.2619, start_loslow_dm_mv=0.000226167, start_loslow_settle_us=0.286208, start_hislow_cm_error_mv=2.2712, start_hislow_dm_mv=0.000216366, start_hislow_settle_us=0.417683 | ota_start_lofast met: 10.8293 mV (at most 20) at ss_rc_low, ota_start_hifast met: 10.8979 mV (at most 20) at ss_rc_low, ota_start_loslow met: 2.2619 mV (at most 20) at ss_rc_low, ota_start_hislow met: 2.2712 mV (at most 20) at ss_rc_low |
| ota_start_ff_rc_high | ff_rc_high | within | cm_end=9.009534e-01, dm_end=2.819757e-07, settle=3.913368e-07, start_lofast_cm_error_mv=7.6447, start_lofast_dm_mv=3.9894E-05, start_lofast_settle_us=0.518558, start_hifast_cm_error_mv=7.6212, start_hifast_dm_mv=0.000172039, start_hifast_settle_us=0.344739, start_loslow_cm_error_mv=0.972, start_loslow_dm_mv=0.000105122, start_loslow_settle_us=0.398398, start_hislow_cm_error_mv=0.9534, start_hislow_dm_mv=0.000281976, start_hislow_settle_us=0.391337 | ota_start_lofast met: 7.6447 mV (at most 20) at ff_rc_high, ota_start_hifast met: 7.6212 mV (at most 20) at ff_rc_high, ota_start_loslow met: 0.972 mV (at most 20) at ff_rc_high, ota_start_hislow met: 0.9534 mV (at most 20) at ff_rc_high |
| stability_int1_ss_cold | ss_cold | within | fdm=1.124885e+07, phdm=-1.130956e+02, a0=5.502442e+01, fcm=5.433765e+06, phcm=2.473612e+02, pm_dm_fast_deg=70.4564, pm_cm_fast_deg=83.0193, gbw_fast_mhz=46.9916, cm_bw_fast_mhz=14.2465, a0_fast_db=60.7739, out_cm_fast_v=0.908268, pm_fast_deg=70.4564, a0_db=60.7739, pm_dm_slow_deg=66.9044, pm_cm_slow_deg=67.3612, gbw_slow_mhz=11.2488, cm_bw_slow_mhz=5.43377, a0_slow_db=55.0244, out_cm_slow_v=0.902103, pm_slow_deg=66.9044, pm_deg=66.9044 | pm_int1_fast met on the schematic: 70.4564 deg (at least 55) at ss_cold, pm_int1_slow met on the schematic: 66.9044 deg (at least 55) at ss_cold |
| stability_int1_ff_hot_low_supply | ff_hot_low_supply | within | fdm=1.073125e+07, phdm=-1.190792e+02, a0=5.243830e+01, fcm=5.230964e+06, phcm=2.431830e+02, pm_dm_fast_deg=70.3982, pm_cm_fast_deg=78.3717, gbw_fast_mhz=42.202, cm_bw_fast_mhz=12.9947, a0_fast_db=58.3066, out_cm_fast_v=0.908634, pm_fast_deg=70.3982, a0_db=58.3066, pm_dm_slow_deg=60.9208, pm_cm_slow_deg=63.183, gbw_slow_mhz=10.7313, cm_bw_slow_mhz=5.23096, a0_slow_db=52.4383, out_cm_slow_v=0.900511, pm_slow_deg=60.9208, pm_deg=60.9208 | pm_int1_fast met on the schematic: 70.3982 deg (at least 55) at ff_hot_low_supply, pm_int1_slow met on the schematic: 60.9208 deg (at least 55) at ff_hot_low_supply |
| stability_int1_ss_rc_low | ss_rc_low | within | fdm=1.543729e+07, phdm=-1.165794e+02, a0=5.549960e+01, fcm=7.270617e+06, phcm=2.456858e+02, pm_dm_fast_deg=62.7301, pm_cm_fast_deg=83.3382, gbw_fast_mhz=57.4649, cm_bw_fast_mhz=17.481, a0_fast_db=60.8507, out_cm_fast_v=0.913073, pm_fast_deg=62.7301, a0_db=60.8507, pm_dm_slow_deg=63.4206, pm_cm_slow_deg=65.6858, gbw_slow_mhz=15.4373, cm_bw_slow_mhz=7.27062, a0_slow_db=55.4996, out_cm_slow_v=0.90247, pm_slow_deg=63.4206, pm_deg=62.7301 | pm_int1_fast met on the schematic: 62.7301 deg (at least 55) at ss_rc_low, pm_int1_slow met on the schematic: 63.4206 deg (at least 55) at ss_rc_low |
| stability_int1_ff_rc_high | ff_rc_high | within | fdm=8.398437e+06, phdm=-1.156946e+02, a0=5.216277e+01, fcm=4.151749e+06, phcm=2.453183e+02, pm_dm_fast_deg=76.3052, pm_cm_fast_deg=80.255, gbw_fast_mhz=36.4403, cm_bw_fast_mhz=10.9667, a0_fast_db=58.6422, out_cm_fast_v=0.90656, pm_fast_deg=76.3052, a0_db=58.6422, pm_dm_slow_deg=64.3054, pm_cm_slow_deg=65.3183, gbw_slow_mhz=8.39844, cm_bw_slow_mhz=4.15175, a0_slow_db=52.1628, out_cm_slow_v=0.900924, pm_slow_deg=64.3054, pm_deg=64.3054 | pm_int1_fast met on the schematic: 76.3052 deg (at least 55) at ff_rc_high, pm_int1_slow met on the schematic: 64.3054 deg (at least 55) at ff_rc_high |
| stability_int2_ss_cold | ss_cold | within | fdm=1.252605e+07, phdm=-1.100170e+02, a0=6.157912e+01, fcm=5.677216e+06, phcm=2.491278e+02, pm_dm_fast_deg=71.2476, pm_cm_fast_deg=85.6351, gbw_fast_mhz=54.3933, cm_bw_fast_mhz=14.6265, a0_fast_db=64.5637, out_cm_fast_v=0.908271, pm_fast_deg=71.2476, a0_db=64.5637, pm_dm_slow_deg=69.983, pm_cm_slow_deg=69.1278, gbw_slow_mhz=12.526, cm_bw_slow_mhz=5.67722, a0_slow_db=61.5791, out_cm_slow_v=0.902096, pm_slow_deg=69.1278 | pm_int2_fast met on the schematic: 71.2476 deg (at least 55) at ss_cold, pm_int2_slow met on the schematic: 69.1278 deg (at least 55) at ss_cold |
| stability_int2_ff_hot_low_supply | ff_hot_low_supply | within | fdm=1.211776e+07, phdm=-1.165244e+02, a0=5.947831e+01, fcm=5.507616e+06, phcm=2.449962e+02, pm_dm_fast_deg=67.8734, pm_cm_fast_deg=81.3212, gbw_fast_mhz=51.3999, cm_bw_fast_mhz=13.3866, a0_fast_db=62.3056, out_cm_fast_v=0.90864, pm_fast_deg=67.8734, a0_db=62.3056, pm_dm_slow_deg=63.4756, pm_cm_slow_deg=64.9962, gbw_slow_mhz=12.1178, cm_bw_slow_mhz=5.50762, a0_slow_db=59.4783, out_cm_slow_v=0.900494, pm_slow_deg=63.4756 | pm_int2_fast met on the schematic: 67.8734 deg (at least 55) at ff_hot_low_supply, pm_int2_slow met on the schematic: 63.4756 deg (at least 55) at ff_hot_low_supply |
| stability_int2_ss_rc_low | ss_rc_low | within | fdm=1.734302e+07, phdm=-1.135708e+02, a0=6.202482e+01, fcm=7.613722e+06, phcm=2.476154e+02, pm_dm_fast_deg=64.2793, pm_cm_fast_deg=86.1212, gbw_fast_mhz=67.0034, cm_bw_fast_mhz=17.8817, a0_fast_db=64.6591, out_cm_fast_v=0.913079, pm_fast_deg=64.2793, a0_db=64.6591, pm_dm_slow_deg=66.4292, pm_cm_slow_deg=67.6154, gbw_slow_mhz=17.343, cm_bw_slow_mhz=7.61372, a0_slow_db=62.0248, out_cm_slow_v=0.902465, pm_slow_deg=66.4292 | pm_int2_fast met on the schematic: 64.2793 deg (at least 55) at ss_rc_low, pm_int2_slow met on the schematic: 66.4292 deg (at least 55) at ss_rc_low |
| stability_int2_ff_rc_high | ff_rc_high | within | fdm=9.389583e+06, phdm=-1.130160e+02, a0=5.928437e+01, fcm=4.364262e+06, phcm=2.469871e+02, pm_dm_fast_deg=72.9893, pm_cm_fast_deg=83.0863, gbw_fast_mhz=44.4097, cm_bw_fast_mhz=11.2854, a0_fast_db=62.8081, out_cm_fast_v=0.906564, pm_fast_deg=72.9893, a0_db=62.8081, pm_dm_slow_deg=66.984, pm_cm_slow_deg=66.9871, gbw_slow_mhz=9.38958, cm_bw_slow_mhz=4.36426, a0_slow_db=59.2844, out_cm_slow_v=0.900907, pm_slow_deg=66.984 | pm_int2_fast met on the schematic: 72.9893 deg (at least 55) at ff_rc_high, pm_int2_slow met on the schematic: 66.984 deg (at least 55) at ff_rc_high |
| comparator_ss_cold | ss_cold | within | supply=1.700000e+00, clock_edge=1.084219e-06, dac_edge=1.094641e-06, dac_edge_n=1.094606e-06, latch_edge=1.084805e-06, dp_edge=1.094536e-06, dn_edge=1.094557e-06, dac_rise=7.176505e-11, dac_fall=4.921799e-11, supply_current=-7.149346e-06, refp_current=-4.959241e-06, edge_10u_ns=1.0403150000e+01, edge_1m_ns=1.0403300000e+01, edge_100m_ns=1.0405750000e+01, edge_300m_ns=1.0405600000e+01, edge_mean_ts=1.0654156800e-01, edge_spread_ps=2.6000000000e+00, decision_1m_ns=1.0401000000e+00, edge_rise_fall_ps=3.2800000000e+01, dp_dn_skew_ps=2.1300000000e+01, dac_skew_ps=3.5700000000e+01, dac_slope_ns=7.1765050000e-02, idd_fast_ua=7.1493460000e+00, irefp_fast_ua=4.9592410000e+00 | dac_edge_time met on the schematic: 0.1065416 (at least 0.07, at most 0.13) at ss_cold, dac_edge_spread met on the schematic: 2.6 ps (at most 20) at ss_cold, comparator_decision met on the schematic: 1.0401 ns (at most 3) at ss_cold |
| comparator_ff_hot_low_supply | ff_hot_low_supply | within | supply=1.700000e+00, clock_edge=1.084219e-06, dac_edge=1.094011e-06, dac_edge_n=1.093970e-06, latch_edge=1.084640e-06, dp_edge=1.093935e-06, dn_edge=1.093951e-06, dac_rise=4.764834e-11, dac_fall=4.426940e-11, supply_current=-8.075346e-06, refp_current=-4.561762e-06, edge_10u_ns=9.7698000000e+00, edge_1m_ns=9.7722000000e+00, edge_100m_ns=9.7722000000e+00, edge_300m_ns=9.7719500000e+00, edge_mean_ts=1.0006054400e-01, edge_spread_ps=2.4000000001e+00, decision_1m_ns=5.7120000000e-01, edge_rise_fall_ps=4.0200000000e+01, dp_dn_skew_ps=1.6000000000e+01, dac_skew_ps=4.1000000000e+01, dac_slope_ns=4.7648340000e-02, idd_fast_ua=8.0753460000e+00, irefp_fast_ua=4.5617620000e+00 | dac_edge_time met on the schematic: 0.1000605 (at least 0.07, at most 0.13) at ff_hot_low_supply, dac_edge_spread met on the schematic: 2.4 ps (at most 20) at ff_hot_low_supply, comparator_decision met on the schematic: 0.5712 ns (at most 3) at ff_hot_low_supply |
| comparator_ss_rc_low | ss_rc_low | within | supply=1.700000e+00, clock_edge=1.084219e-06, dac_edge=1.093132e-06, dac_edge_n=1.093097e-06, latch_edge=1.084805e-06, dp_edge=1.093028e-06, dn_edge=1.093048e-06, dac_rise=7.133802e-11, dac_fall=4.884073e-11, supply_current=-6.990041e-06, refp_current=-5.593905e-06, edge_10u_ns=8.8927500000e+00, edge_1m_ns=8.8929000000e+00, edge_100m_ns=8.8943500000e+00, edge_300m_ns=8.8958500000e+00, edge_mean_ts=9.1074176000e-02, edge_spread_ps=3.1000000000e+00, decision_1m_ns=1.0406000000e+00, edge_rise_fall_ps=3.4300000000e+01, dp_dn_skew_ps=2.0700000000e+01, dac_skew_ps=3.5000000000e+01, dac_slope_ns=7.1338020000e-02, idd_fast_ua=6.9900410000e+00, irefp_fast_ua=5.5939050000e+00 | dac_edge_time met on the schematic: 0.09107418 (at least 0.07, at most 0.13) at ss_rc_low, dac_edge_spread met on the schematic: 3.1 ps (at most 20) at ss_rc_low, comparator_decision met on the schematic: 1.0406 ns (at most 3) at ss_rc_low |
| comparator_ff_rc_high | ff_rc_high | within | supply=1.900000e+00, clock_edge=1.084219e-06, dac_edge=1.094943e-06, dac_edge_n=1.094924e-06, latch_edge=1.084584e-06, dp_edge=1.094888e-06, dn_edge=1.094899e-06, dac_rise=4.698771e-11, dac_fall=3.409878e-11, supply_current=-9.966950e-06, refp_current=-4.207112e-06, edge_10u_ns=1.0713500000e+01, edge_1m_ns=1.0714800000e+01, edge_100m_ns=1.0714300000e+01, edge_300m_ns=1.0714750000e+01, edge_mean_ts=1.0971481600e-01, edge_spread_ps=1.3000000000e+00, decision_1m_ns=5.0140000000e-01, edge_rise_fall_ps=1.9400000000e+01, dp_dn_skew_ps=1.1400000000e+01, dac_skew_ps=1.9400000000e+01, dac_slope_ns=4.6987710000e-02, idd_fast_ua=9.9669500000e+00, irefp_fast_ua=4.2071120000e+00 | dac_edge_time met on the schematic: 0.1097148 (at least 0.07, at most 0.13) at ff_rc_high, dac_edge_spread met on the schematic: 1.3 ps (at most 20) at ff_rc_high, comparator_decision met on the schematic: 0.5014 ns (at most 3) at ff_rc_high |
| comparator_slow_ss_cold | ss_cold | within | supply=1.700000e+00, clock_edge=1.963125e-06, dac_edge=2.000459e-06, supply_current=-3.659724e-06, edge_slow_mean_ts=9.5532608000e-02, edge_slow_spread_ps=3.6300000000e+01, idd_slow_ua=3.6597240000e+00 | dac_edge_time_slow met on the schematic: 0.09553261 (at least 0.07, at most 0.13) at ss_cold |
| comparator_slow_ff_hot_low_supply | ff_hot_low_supply | within | supply=1.700000e+00, clock_edge=1.963125e-06, dac_edge=2.002467e-06, supply_current=-4.386322e-06, edge_slow_mean_ts=1.0066649600e-01, edge_slow_spread_ps=3.7600000000e+01, idd_slow_ua=4.3863220000e+00 | dac_edge_time_slow met on the schematic: 0.1006665 (at least 0.07, at most 0.13) at ff_hot_low_supply |
| comparator_slow_ss_rc_low | ss_rc_low | within | supply=1.700000e+00, clock_edge=1.963125e-06, dac_edge=1.993892e-06, supply_current=-3.529641e-06, edge_slow_mean_ts=7.8700352000e-02, edge_slow_spread_ps=5.5700000000e+01, idd_slow_ua=3.5296410000e+00 | dac_edge_time_slow met on the schematic: 0.07870035 (at least 0.07, at most 0.13) at ss_rc_low |
| comparator_slow_ff_rc_high | ff_rc_high | within | supply=1.900000e+00, clock_edge=1.963125e-06, dac_edge=2.007885e-06, supply_current=-6.028505e-06, edge_slow_mean_ts=1.1455366400e-01, edge_slow_spread_ps=2.3900000000e+01, idd_slow_ua=6.0285050000e+00 | dac_edge_time_slow met on the schematic: 0.1145537 (at least 0.07, at most 0.13) at ff_rc_high |
| dac_ron_ss_cold | ss_cold | within | ron1_ohm=2.6979709972e+02, ron2_ohm=5.3891625461e+02 | dac_ron_int1 met on the schematic: 269.7971 ohm (at most 320) at ss_cold, dac_ron_int2 met on the schematic: 538.9163 ohm (at most 600) at ss_cold |
| dac_ron_ff_hot_low_supply | ff_hot_low_supply | within | ron1_ohm=2.3840294319e+02, ron2_ohm=4.8192135645e+02 | dac_ron_int1 met on the schematic: 238.4029 ohm (at most 320) at ff_hot_low_supply, dac_ron_int2 met on the schematic: 481.9214 ohm (at most 600) at ff_hot_low_supply |
| dac_ron_ss_rc_low | ss_rc_low | within | ron1_ohm=2.6979709972e+02, ron2_ohm=5.3891625461e+02 | dac_ron_int1 met on the schematic: 269.7971 ohm (at most 320) at ss_rc_low, dac_ron_int2 met on the schematic: 538.9163 ohm (at most 600) at ss_rc_low |
| dac_ron_ff_rc_high | ff_rc_high | within | ron1_ohm=1.8681071223e+02, ron2_ohm=3.7652314359e+02 | dac_ron_int1 met on the schematic: 186.8107 ohm (at most 320) at ff_rc_high, dac_ron_int2 met on the schematic: 376.5231 ohm (at most 600) at ff_rc_high |
| vcm_ss_cold | ss_cold | within | vmid=8.994575e-01, iref=-2.068876e-06, irefoff=4.000134e-13, irefnoff=-5.000028e-13, vcm_error_mv=-0.5425, ref_current_ua=2.06888, off_current_na=0.000900016 | vcm_accuracy met on the schematic: -0.5425 mV (at least -5, at most 5) at ss_cold |
| vcm_ff_hot_low_supply | ff_hot_low_supply | within | vmid=9.003568e-01, iref=-1.891786e-06, irefoff=1.529971e-12, irefnoff=-1.031314e-12, vcm_error_mv=0.3568, ref_current_ua=1.89179, off_current_na=0.00256128 | vcm_accuracy met on the schematic: 0.3568 mV (at least -5, at most 5) at ff_hot_low_supply |
| vcm_ss_rc_low | ss_rc_low | within | vmid=8.993636e-01, iref=-2.422490e-06, irefoff=4.000134e-13, irefnoff=-5.000028e-13, vcm_error_mv=-0.6364, ref_current_ua=2.42249, off_current_na=0.000900016 | vcm_accuracy met on the schematic: -0.6364 mV (at least -5, at most 5) at ss_rc_low |
| vcm_ff_rc_high | ff_rc_high | within | vmid=8.999147e-01, iref=-1.664550e-06, irefoff=1.841971e-12, irefnoff=-1.031314e-12, vcm_error_mv=-0.0853, ref_current_ua=1.66455, off_current_na=0.00287329 | vcm_accuracy met on the schematic: -0.0853 mV (at least -5, at most 5) at ff_rc_high |
| noise_ss_cold | ss_cold | within | offset_mv=3.4351137578e-01, noise_uv=2.8710047321e+01 | noise_fast met on the schematic: 28.71005 uV (at most 60) at ss_cold |
| noise_ff_hot_low_supply | ff_hot_low_supply | within | offset_mv=3.9076164709e-01, noise_uv=3.7398387688e+01 | noise_fast met on the schematic: 37.39839 uV (at most 60) at ff_hot_low_supply |
| noise_ss_rc_low | ss_rc_low | within | offset_mv=4.1746497990e-01, noise_uv=2.6557340418e+01 | noise_fast met on the schematic: 26.55734 uV (at most 60) at ss_rc_low |
| noise_ff_rc_high | ff_rc_high | within | offset_mv=2.9976696839e-01, noise_uv=4.0220330067e+01 | noise_fast met on the schematic: 40.22033 uV (at most 60) at ff_rc_high |
