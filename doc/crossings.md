# Recorded runs outside CI

scripts/crossings.py generated this file from the runs of build/crossings/crossings.toml, a configuration it writes with the [spice], [library] and [[cell]] tables of signoff/sapct.toml. The runs record the design of commit 90f2b56. Each case is one `signoff sim`, and its records are in build/signoff/crossings.sim.CASE. Run `make crossings` to record them again.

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
| wakeup_phase0 | tt | within | x1_hi=3.200699e-01, x1_lo=-3.268511e-02, x2_hi=1.159887e-01, x2_lo=-6.321685e-02, peak_v=3.2006990000e-01, t_ready=1.768407e-06, x1_start=-6.612198e-04, x2_start=-4.017923e-05, start_state_mv=6.6121980000e-01, enable_s=1e-6, wake_time_us=0.3672, cm_error_mv=0.238, mean_error_pct=0.080, vcm_settled_v=0.89976, vcm_error_mv=0.122, ready_time_us=0.7675, ready_cm_error_mv=3.746, convert_time_us=0.8555, dac_edge_mean_ts=0.09828, dac_edge_spread_ps=3.201, dac_edge_skew_ps=3.547 | dac_edge_wake_spread met on the schematic: 3.201 ps (at most 10) at tt, wake_start_state met on the schematic: 0.6612198 mV (at most 20) at tt, convert_time met on the schematic: 0.8555 us (at most 1.2) at tt, wake_vcm_hold met on the schematic: 0.122 mV (at most 5) at tt, wake_ready_cm met on the schematic: 3.746 mV (at most 20) at tt, wake_time met on the schematic: 0.3672 us (at most 4) at tt, wake_cm_error met on the schematic: 0.238 mV (at most 20) at tt, wake_peak met on the schematic: 0.3200699 V (at most 0.64) at tt, wake_mean_error met on the schematic: 0.08 % (at most 2) at tt |
| wakeup_phase1 | tt | within | x1_hi=3.581934e-01, x1_lo=-6.004637e-02, x2_hi=1.441856e-01, x2_lo=-7.136078e-02, peak_v=3.5819340000e-01, t_ready=1.792863e-06, x1_start=-6.416201e-04, x2_start=-1.224619e-05, start_state_mv=6.4162010000e-01, enable_s=1.02441e-6, wake_time_us=0.4404, cm_error_mv=0.263, mean_error_pct=0.080, vcm_settled_v=0.89976, vcm_error_mv=0.127, ready_time_us=0.7681, ready_cm_error_mv=2.917, convert_time_us=0.8311, dac_edge_mean_ts=0.09828, dac_edge_spread_ps=4.088, dac_edge_skew_ps=1.453 | dac_edge_wake_spread met on the schematic: 4.088 ps (at most 10) at tt, wake_start_state met on the schematic: 0.6416201 mV (at most 20) at tt, convert_time met on the schematic: 0.8311 us (at most 1.2) at tt, wake_vcm_hold met on the schematic: 0.127 mV (at most 5) at tt, wake_ready_cm met on the schematic: 2.917 mV (at most 20) at tt, wake_time met on the schematic: 0.4404 us (at most 4) at tt, wake_cm_error met on the schematic: 0.263 mV (at most 20) at tt, wake_peak met on the schematic: 0.3581934 V (at most 0.64) at tt, wake_mean_error met on the schematic: 0.08 % (at most 2) at tt |
| wakeup_phase2 | tt | within | x1_hi=3.193279e-01, x1_lo=-2.811908e-02, x2_hi=1.166739e-01, x2_lo=-6.196929e-02, peak_v=3.1932790000e-01, t_ready=1.817284e-06, x1_start=-6.430751e-04, x2_start=-4.737048e-05, start_state_mv=6.4307510000e-01, enable_s=1.04883e-6, wake_time_us=0.4160, cm_error_mv=0.231, mean_error_pct=0.080, vcm_settled_v=0.89976, vcm_error_mv=0.123, ready_time_us=0.7687, ready_cm_error_mv=2.157, convert_time_us=0.8066, dac_edge_mean_ts=0.09828, dac_edge_spread_ps=3.619, dac_edge_skew_ps=1.510 | dac_edge_wake_spread met on the schematic: 3.619 ps (at most 10) at tt, wake_start_state met on the schematic: 0.6430751 mV (at most 20) at tt, convert_time met on the schematic: 0.8066 us (at most 1.2) at tt, wake_vcm_hold met on the schematic: 0.123 mV (at most 5) at tt, wake_ready_cm met on the schematic: 2.157 mV (at most 20) at tt, wake_time met on the schematic: 0.416 us (at most 4) at tt, wake_cm_error met on the schematic: 0.231 mV (at most 20) at tt, wake_peak met on the schematic: 0.3193279 V (at most 0.64) at tt, wake_mean_error met on the schematic: 0.08 % (at most 2) at tt |
| wakeup_phase3 | tt | within | x1_hi=2.962754e-01, x1_lo=-5.856055e-02, x2_hi=1.094192e-01, x2_lo=-6.778800e-02, peak_v=2.9627540000e-01, t_ready=1.841705e-06, x1_start=-6.494341e-04, x2_start=-4.355239e-05, start_state_mv=6.4943410000e-01, enable_s=1.07324e-6, wake_time_us=0.3916, cm_error_mv=0.243, mean_error_pct=0.080, vcm_settled_v=0.89976, vcm_error_mv=0.123, ready_time_us=0.7693, ready_cm_error_mv=1.531, convert_time_us=0.7822, dac_edge_mean_ts=0.09828, dac_edge_spread_ps=3.749, dac_edge_skew_ps=2.267 | dac_edge_wake_spread met on the schematic: 3.749 ps (at most 10) at tt, wake_start_state met on the schematic: 0.6494341 mV (at most 20) at tt, convert_time met on the schematic: 0.7822 us (at most 1.2) at tt, wake_vcm_hold met on the schematic: 0.123 mV (at most 5) at tt, wake_ready_cm met on the schematic: 1.531 mV (at most 20) at tt, wake_time met on the schematic: 0.3916 us (at most 4) at tt, wake_cm_error met on the schematic: 0.243 mV (at most 20) at tt, wake_peak met on the schematic: 0.2962754 V (at most 0.64) at tt, wake_mean_error met on the schematic: 0.08 % (at most 2) at tt |
| wakeup_full_scale | tt | not judged | x1_hi=4.644887e-01, x1_lo=-3.120035e-02, x2_hi=1.735059e+00, x2_lo=-3.574916e-02, peak_v=1.7350590000e+00, t_ready=1.768403e-06, x1_start=-6.437210e-04, x2_start=-4.054362e-05, start_state_mv=6.4372100000e-01, enable_s=1e-6, wake_time_us=0.3672, cm_error_mv=9.743, mean_error_pct=1.484, vcm_settled_v=0.89976, vcm_error_mv=0.134, ready_time_us=0.7675, ready_cm_error_mv=4.082 | listed, not judged: the wake-up rows are stated at a -6 dBFS DC input, and a full-scale DC input lies beyond the largest DC input that converts (the Overload page, DC input) |
| wakeup_from_ground | tt | within | x1_hi=3.176491e-01, x1_lo=-3.260751e-02, x2_hi=1.158765e-01, x2_lo=-6.289798e-02, peak_v=3.1764910000e-01, t_ready=1.768492e-06, x1_start=-6.585337e-04, x2_start=-2.967071e-05, start_state_mv=6.5853370000e-01, enable_s=1e-6, wake_time_us=0.4648, cm_error_mv=0.261, mean_error_pct=0.080, vcm_settled_v=0.89976, vcm_error_mv=0.120, ready_time_us=0.7675, ready_cm_error_mv=7.207, convert_time_us=0.8555, dac_edge_mean_ts=0.09828, dac_edge_spread_ps=3.323, dac_edge_skew_ps=2.299 | dac_edge_wake_spread met on the schematic: 3.323 ps (at most 10) at tt, wake_start_state met on the schematic: 0.6585337 mV (at most 20) at tt, convert_time met on the schematic: 0.8555 us (at most 1.2) at tt, wake_vcm_hold met on the schematic: 0.12 mV (at most 5) at tt, wake_ready_cm met on the schematic: 7.207 mV (at most 20) at tt, wake_time met on the schematic: 0.4648 us (at most 4) at tt, wake_cm_error met on the schematic: 0.261 mV (at most 20) at tt, wake_peak met on the schematic: 0.3176491 V (at most 0.64) at tt, wake_mean_error met on the schematic: 0.08 % (at most 2) at tt |
| wakeup_from_supply | tt | within | x1_hi=3.217540e-01, x1_lo=-3.252210e-02, x2_hi=1.165243e-01, x2_lo=-6.273370e-02, peak_v=3.2175400000e-01, t_ready=1.768439e-06, x1_start=-6.333201e-04, x2_start=-2.134213e-05, start_state_mv=6.3332010000e-01, enable_s=1e-6, wake_time_us=0.4648, cm_error_mv=0.242, mean_error_pct=0.080, vcm_settled_v=0.89976, vcm_error_mv=0.124, ready_time_us=0.7675, ready_cm_error_mv=3.580, convert_time_us=0.8555, dac_edge_mean_ts=0.09828, dac_edge_spread_ps=3.426, dac_edge_skew_ps=1.076 | dac_edge_wake_spread met on the schematic: 3.426 ps (at most 10) at tt, wake_start_state met on the schematic: 0.6333201 mV (at most 20) at tt, convert_time met on the schematic: 0.8555 us (at most 1.2) at tt, wake_vcm_hold met on the schematic: 0.124 mV (at most 5) at tt, wake_ready_cm met on the schematic: 3.58 mV (at most 20) at tt, wake_time met on the schematic: 0.4648 us (at most 4) at tt, wake_cm_error met on the schematic: 0.242 mV (at most 20) at tt, wake_peak met on the schematic: 0.321754 V (at most 0.64) at tt, wake_mean_error met on the schematic: 0.08 % (at most 2) at tt |
| swing_fast_ss_cold | ss_cold | within | t_ready=9.313415e-07, x1_hi=3.380923e-01, x1_lo=-3.743175e-01, x2_hi=1.234097e-01, x2_lo=-1.543554e-01, x1_peak_v=3.7431750000e-01, x2_peak_v=1.5435540000e-01, window_start_s=7.18134E-06, tone_gain=1.00040, dac_edge_mean_ts=0.10688, dac_edge_spread_ps=5.949, dac_edge_skew_ps=-0.980 | dac_edge_swing_spread met on the schematic: 5.949 ps (at most 10) at ss_cold, swing_fast_int1 met on the schematic: 0.3743175 V (at most 0.64) at ss_cold, swing_fast_int2 met on the schematic: 0.1543554 V (at most 0.64) at ss_cold, tone_gain met on the schematic: 1.0004 (at least 0.97, at most 1.03) at ss_cold |
| swing_fast_ff_hot_low_supply | ff_hot_low_supply | within | t_ready=1.036735e-06, x1_hi=3.388845e-01, x1_lo=-3.326391e-01, x2_hi=1.129443e-01, x2_lo=-1.153306e-01, x1_peak_v=3.3888450000e-01, x2_peak_v=1.1533060000e-01, window_start_s=7.28673E-06, tone_gain=0.99987, dac_edge_mean_ts=0.10115, dac_edge_spread_ps=4.683, dac_edge_skew_ps=0.678 | dac_edge_swing_spread met on the schematic: 4.683 ps (at most 10) at ff_hot_low_supply, swing_fast_int1 met on the schematic: 0.3388845 V (at most 0.64) at ff_hot_low_supply, swing_fast_int2 met on the schematic: 0.1153306 V (at most 0.64) at ff_hot_low_supply, tone_gain met on the schematic: 0.99987 (at least 0.97, at most 1.03) at ff_hot_low_supply |
| swing_fast_ss_rc_low | ss_rc_low | within | t_ready=7.629619e-07, x1_hi=4.095342e-01, x1_lo=-4.264286e-01, x2_hi=2.111037e-01, x2_lo=-2.175121e-01, x1_peak_v=4.2642860000e-01, x2_peak_v=2.1751210000e-01, window_start_s=7.01296E-06, tone_gain=1.00026, dac_edge_mean_ts=0.09096, dac_edge_spread_ps=6.112, dac_edge_skew_ps=1.352 | dac_edge_swing_spread met on the schematic: 6.112 ps (at most 10) at ss_rc_low, swing_fast_int1 met on the schematic: 0.4264286 V (at most 0.64) at ss_rc_low, swing_fast_int2 met on the schematic: 0.2175121 V (at most 0.64) at ss_rc_low, tone_gain met on the schematic: 1.00026 (at least 0.97, at most 1.03) at ss_rc_low |
| swing_fast_ff_rc_high | ff_rc_high | within | t_ready=1.258118e-06, x1_hi=2.798515e-01, x1_lo=-2.958297e-01, x2_hi=8.339076e-02, x2_lo=-8.816673e-02, x1_peak_v=2.9582970000e-01, x2_peak_v=8.8166730000e-02, window_start_s=7.50812E-06, tone_gain=0.99936, dac_edge_mean_ts=0.11166, dac_edge_spread_ps=2.818, dac_edge_skew_ps=-2.381 | dac_edge_swing_spread met on the schematic: 2.818 ps (at most 10) at ff_rc_high, swing_fast_int1 met on the schematic: 0.2958297 V (at most 0.64) at ff_rc_high, swing_fast_int2 met on the schematic: 0.08816673 V (at most 0.64) at ff_rc_high, tone_gain met on the schematic: 0.99936 (at least 0.97, at most 1.03) at ff_rc_high |
| wakeup_ss_cold | ss_cold | within | x1_hi=3.306070e-01, x1_lo=-4.974709e-02, x2_hi=1.266329e-01, x2_lo=-7.388297e-02, peak_v=3.3060700000e-01, t_ready=1.731414e-06, x1_start=-5.590832e-04, x2_start=2.885397e-04, start_state_mv=5.5908320000e-01, enable_s=1e-6, wake_time_us=0.4648, cm_error_mv=0.229, mean_error_pct=0.703, vcm_settled_v=0.89945, vcm_error_mv=0.130, ready_time_us=0.7325, ready_cm_error_mv=2.102, convert_time_us=0.7578, dac_edge_mean_ts=0.10687, dac_edge_spread_ps=7.022, dac_edge_skew_ps=0.431 | dac_edge_wake_spread met on the schematic: 7.022 ps (at most 10) at ss_cold, wake_start_state met on the schematic: 0.5590832 mV (at most 20) at ss_cold, convert_time met on the schematic: 0.7578 us (at most 1.2) at ss_cold, wake_vcm_hold met on the schematic: 0.13 mV (at most 5) at ss_cold, wake_ready_cm met on the schematic: 2.102 mV (at most 20) at ss_cold, wake_time met on the schematic: 0.4648 us (at most 4) at ss_cold, wake_cm_error met on the schematic: 0.229 mV (at most 20) at ss_cold, wake_peak met on the schematic: 0.330607 V (at most 0.64) at ss_cold, wake_mean_error met on the schematic: 0.703 % (at most 2) at ss_cold |
| wakeup_ff_hot_low_supply | ff_hot_low_supply | within | x1_hi=2.898122e-01, x1_lo=-4.827950e-02, x2_hi=1.033116e-01, x2_lo=-6.374855e-02, peak_v=2.8981220000e-01, t_ready=1.836758e-06, x1_start=-6.487108e-04, x2_start=-2.563450e-05, start_state_mv=6.4871080000e-01, enable_s=1e-6, wake_time_us=0.4648, cm_error_mv=0.247, mean_error_pct=0.700, vcm_settled_v=0.90035, vcm_error_mv=0.139, ready_time_us=0.8375, ready_cm_error_mv=1.087, convert_time_us=0.8555, dac_edge_mean_ts=0.10114, dac_edge_spread_ps=4.921, dac_edge_skew_ps=-2.095 | dac_edge_wake_spread met on the schematic: 4.921 ps (at most 10) at ff_hot_low_supply, wake_start_state met on the schematic: 0.6487108 mV (at most 20) at ff_hot_low_supply, convert_time met on the schematic: 0.8555 us (at most 1.2) at ff_hot_low_supply, wake_vcm_hold met on the schematic: 0.139 mV (at most 5) at ff_hot_low_supply, wake_ready_cm met on the schematic: 1.087 mV (at most 20) at ff_hot_low_supply, wake_time met on the schematic: 0.4648 us (at most 4) at ff_hot_low_supply, wake_cm_error met on the schematic: 0.247 mV (at most 20) at ff_hot_low_supply, wake_peak met on the schematic: 0.2898122 V (at most 0.64) at ff_hot_low_supply, wake_mean_error met on the schematic: 0.7 % (at most 2) at ff_hot_low_supply |
| wakeup_ss_rc_low | ss_rc_low | within | x1_hi=4.367677e-01, x1_lo=-1.356699e-01, x2_hi=2.100523e-01, x2_lo=-1.248855e-01, peak_v=4.3676770000e-01, t_ready=1.562989e-06, x1_start=-9.573001e-04, x2_start=-1.048284e-04, start_state_mv=9.5730010000e-01, enable_s=1e-6, wake_time_us=0.2695, cm_error_mv=0.169, mean_error_pct=0.071, vcm_settled_v=0.89936, vcm_error_mv=0.124, ready_time_us=0.5625, ready_cm_error_mv=6.684, convert_time_us=0.6602, dac_edge_mean_ts=0.09098, dac_edge_spread_ps=5.633, dac_edge_skew_ps=3.021 | dac_edge_wake_spread met on the schematic: 5.633 ps (at most 10) at ss_rc_low, wake_start_state met on the schematic: 0.9573001 mV (at most 20) at ss_rc_low, convert_time met on the schematic: 0.6602 us (at most 1.2) at ss_rc_low, wake_vcm_hold met on the schematic: 0.124 mV (at most 5) at ss_rc_low, wake_ready_cm met on the schematic: 6.684 mV (at most 20) at ss_rc_low, wake_time met on the schematic: 0.2695 us (at most 4) at ss_rc_low, wake_cm_error met on the schematic: 0.169 mV (at most 20) at ss_rc_low, wake_peak met on the schematic: 0.4367677 V (at most 0.64) at ss_rc_low, wake_mean_error met on the schematic: 0.071 % (at most 2) at ss_rc_low |
| wakeup_ff_rc_high | ff_rc_high | within | x1_hi=2.513010e-01, x1_lo=-2.362143e-02, x2_hi=7.662296e-02, x2_lo=-4.351904e-02, peak_v=2.5130100000e-01, t_ready=2.058136e-06, x1_start=-6.310028e-04, x2_start=-3.165439e-05, start_state_mv=6.3100280000e-01, enable_s=1e-6, wake_time_us=0.5625, cm_error_mv=0.279, mean_error_pct=0.086, vcm_settled_v=0.89991, vcm_error_mv=0.150, ready_time_us=1.0575, ready_cm_error_mv=1.973, convert_time_us=1.1484, dac_edge_mean_ts=0.11166, dac_edge_spread_ps=2.684, dac_edge_skew_ps=-3.036 | dac_edge_wake_spread met on the schematic: 2.684 ps (at most 10) at ff_rc_high, wake_start_state met on the schematic: 0.6310028 mV (at most 20) at ff_rc_high, convert_time met on the schematic: 1.1484 us (at most 1.2) at ff_rc_high, wake_vcm_hold met on the schematic: 0.15 mV (at most 5) at ff_rc_high, wake_ready_cm met on the schematic: 1.973 mV (at most 20) at ff_rc_high, wake_time met on the schematic: 0.5625 us (at most 4) at ff_rc_high, wake_cm_error met on the schematic: 0.279 mV (at most 20) at ff_rc_high, wake_peak met on the schematic: 0.251301 V (at most 0.64) at ff_rc_high, wake_mean_error met on the schematic: 0.086 % (at most 2) at ff_rc_high |
| startup_ss_cold | ss_cold | within | vfinal=1.699974e+00, ifast=8.504150e-06, iout2=8.504150e-06, isupply=-2.592754e-05, ioff=-3.756362e-11, islow=2.129232e-06, tsettle=1.274089e-06, tready=1.731458e-06, treadyslow=1.729606e-06, readyoff=1.151933e-09, start_time_us=0.274089, ready_time_us=0.731458, ready_margin_us=0.457369, ready_slow_us=0.729606, ready_off_v=1.15193E-09, ib_fast_ua=8.50415, ib_slow_ua=2.12923, ib_match_pct=0, bias_current_ua=8.91924, off_current_ua=3.75636E-05, iramp=8.505847e-06, iramplong=8.505847e-06, ramp_ratio=1.0002, ramp_1ms_ratio=1.0002 | ready_time met on the schematic: 0.731458 us (at most 3) at ss_cold, ready_time_slow met on the schematic: 0.729606 us (at most 3) at ss_cold, ready_after_bias met on the schematic: 0.457369 us (at least 0.3) at ss_cold, bias_ramp_start_1ms met on the schematic: 1.0002 (at least 0.95, at most 1.05) at ss_cold, bias_start_time met on the schematic: 0.274089 us (at most 2) at ss_cold, bias_ramp_start met on the schematic: 1.0002 (at least 0.95, at most 1.05) at ss_cold |
| startup_ff_hot_low_supply | ff_hot_low_supply | within | vfinal=1.699967e+00, ifast=1.096079e-05, iout2=1.096079e-05, isupply=-3.339363e-05, ioff=-1.783620e-09, islow=2.743085e-06, tsettle=1.278647e-06, tready=1.836785e-06, treadyslow=1.834759e-06, readyoff=2.872202e-09, start_time_us=0.278647, ready_time_us=0.836785, ready_margin_us=0.558138, ready_slow_us=0.834759, ready_off_v=2.8722E-09, ib_fast_ua=10.9608, ib_slow_ua=2.74308, ib_match_pct=0, bias_current_ua=11.472, off_current_ua=0.00178362, iramp=1.095775e-05, iramplong=1.095775e-05, ramp_ratio=0.999723, ramp_1ms_ratio=0.999723 | ready_time met on the schematic: 0.836785 us (at most 3) at ff_hot_low_supply, ready_time_slow met on the schematic: 0.834759 us (at most 3) at ff_hot_low_supply, ready_after_bias met on the schematic: 0.558138 us (at least 0.3) at ff_hot_low_supply, bias_ramp_start_1ms met on the schematic: 0.999723 (at least 0.95, at most 1.05) at ff_hot_low_supply, bias_start_time met on the schematic: 0.278647 us (at most 2) at ff_hot_low_supply, bias_ramp_start met on the schematic: 0.999723 (at least 0.95, at most 1.05) at ff_hot_low_supply |
| startup_ss_rc_low | ss_rc_low | within | vfinal=1.699967e+00, ifast=1.098354e-05, iout2=1.098354e-05, isupply=-3.337048e-05, ioff=-3.917622e-11, islow=2.747977e-06, tsettle=1.241271e-06, tready=1.563067e-06, treadyslow=1.561166e-06, readyoff=1.151933e-09, start_time_us=0.241271, ready_time_us=0.563067, ready_margin_us=0.321796, ready_slow_us=0.561166, ready_off_v=1.15193E-09, ib_fast_ua=10.9835, ib_slow_ua=2.74798, ib_match_pct=0, bias_current_ua=11.4034, off_current_ua=3.91762E-05, iramp=1.098732e-05, iramplong=1.098732e-05, ramp_ratio=1.00034, ramp_1ms_ratio=1.00034 | ready_time met on the schematic: 0.563067 us (at most 3) at ss_rc_low, ready_time_slow met on the schematic: 0.561166 us (at most 3) at ss_rc_low, ready_after_bias met on the schematic: 0.321796 us (at least 0.3) at ss_rc_low, bias_ramp_start_1ms met on the schematic: 1.00034 (at least 0.95, at most 1.05) at ss_rc_low, bias_start_time met on the schematic: 0.241271 us (at most 2) at ss_rc_low, bias_ramp_start met on the schematic: 1.00034 (at least 0.95, at most 1.05) at ss_rc_low |
| startup_ff_rc_high | ff_rc_high | within | vfinal=1.899972e+00, ifast=9.105948e-06, iout2=9.105948e-06, isupply=-2.806516e-05, ioff=-2.291394e-09, islow=2.277231e-06, tsettle=1.314787e-06, tready=2.058126e-06, treadyslow=2.056599e-06, readyoff=2.962806e-09, start_time_us=0.314787, ready_time_us=1.05813, ready_margin_us=0.743339, ready_slow_us=1.0566, ready_off_v=2.96281E-09, ib_fast_ua=9.10595, ib_slow_ua=2.27723, ib_match_pct=0, bias_current_ua=9.85326, off_current_ua=0.00229139, iramp=9.101164e-06, iramplong=9.101164e-06, ramp_ratio=0.999475, ramp_1ms_ratio=0.999475 | ready_time met on the schematic: 1.05813 us (at most 3) at ff_rc_high, ready_time_slow met on the schematic: 1.0566 us (at most 3) at ff_rc_high, ready_after_bias met on the schematic: 0.743339 us (at least 0.3) at ff_rc_high, bias_ramp_start_1ms met on the schematic: 0.999475 (at least 0.95, at most 1.05) at ff_rc_high, bias_start_time met on the schematic: 0.314787 us (at most 2) at ff_rc_high, bias_ramp_start met on the schematic: 0.999475 (at least 0.95, at most 1.05) at ff_rc_high |
| ota_ac_ss_cold | ss_cold | not judged | a0_db=66.3395, ugf=5.861620e+07, phase_ugf=-1.143763e+02, gbw_mhz=58.6162, pm_deg=65.6237 | none |
| ota_ac_ff_hot_low_supply | ff_hot_low_supply | not judged | a0_db=62.8776, ugf=3.231075e+07, phase_ugf=-1.095024e+02, gbw_mhz=32.3107, pm_deg=70.4976 | none |
| ota_ac_ss_rc_low | ss_rc_low | not judged | a0_db=66.24, ugf=4.943259e+07, phase_ugf=-1.115258e+02, gbw_mhz=49.4326, pm_deg=68.4742 | none |
| ota_ac_ff_rc_high | ff_rc_high | not judged | a0_db=63.3819, ugf=3.658274e+07, phase_ugf=-1.079014e+02, gbw_mhz=36.5827, pm_deg=72.0986 | none |
| ota_start_ss_cold | ss_cold | within | cm_end=9.020001e-01, dm_end=-6.550942e-07, settle=5.845378e-07, start_lofast_cm_error_mv=7.4771, start_lofast_dm_mv=0.00299318, start_lofast_settle_us=0.528199, start_hifast_cm_error_mv=7.4069, start_hifast_dm_mv=0.00536697, start_hifast_settle_us=0.260551, start_loslow_cm_error_mv=2.0163, start_loslow_dm_mv=0.000600652, start_loslow_settle_us=0.565019, start_hislow_cm_error_mv=2.0001, start_hislow_dm_mv=0.000655094, start_hislow_settle_us=0.584538 | ota_start_lofast met: 7.4771 mV (at most 20) at ss_cold, ota_start_hifast met: 7.4069 mV (at most 20) at ss_cold, ota_start_loslow met: 2.0163 mV (at most 20) at ss_cold, ota_start_hislow met: 2.0001 mV (at most 20) at ss_cold |
| ota_start_ff_hot_low_supply | ff_hot_low_supply | within | cm_end=9.026450e-01, dm_end=-5.418110e-06, settle=7.180120e-07, start_lofast_cm_error_mv=9.2215, start_lofast_dm_mv=0.000989281, start_lofast_settle_us=0.569553, start_hifast_cm_error_mv=9.2858, start_hifast_dm_mv=0.00134426, start_hifast_settle_us=0.314841, start_loslow_cm_error_mv=2.6763, start_loslow_dm_mv=0.000206211, start_loslow_settle_us=0.636149, start_hislow_cm_error_mv=2.645, start_hislow_dm_mv=0.00541811, start_hislow_settle_us=0.718012 | ota_start_lofast met: 9.2215 mV (at most 20) at ff_hot_low_supply, ota_start_hifast met: 9.2858 mV (at most 20) at ff_hot_low_supply, ota_start_loslow met: 2.6763 mV (at most 20) at ff_hot_low_supply, ota_start_hislow met: 2.645 mV (at most 20) at ff_hot_low_supply |
| ota_start_ss_rc_low | ss_rc_low | within | cm_end=9.019221e-01, dm_end=8.270236e-07, settle=3.747043e-07, start_lofast_cm_error_mv=6.7503, start_lofast_dm_mv=0.00415573, start_lofast_settle_us=0.412747, start_hifast_cm_error_mv=6.7841, start_hifast_dm_mv=0.00333415, start_hifast_settle_us=0.242892, start_loslow_cm_error_mv=1.8859, start_loslow_dm_mv=0.00806871, start_loslow_settle_us=0.486658, start_hislow_cm_error_mv=1.9221, start_hislow_dm_mv=0.000827024, start_hislow_settle_us=0.374704 | ota_start_lofast met: 6.7503 mV (at most 20) at ss_rc_low, ota_start_hifast met: 6.7841 mV (at most 20) at ss_rc_low, ota_start_loslow met: 1.8859 mV (at most 20) at ss_rc_low, ota_start_hislow met: 1.9221 mV (at most 20) at ss_rc_low |
| ota_start_ff_rc_high | ff_rc_high | within | cm_end=9.028719e-01, dm_end=-2.470176e-06, settle=9.355445e-07, start_lofast_cm_error_mv=10.0929, start_lofast_dm_mv=0.00534862, start_lofast_settle_us=0.716532, start_hifast_cm_error_mv=10.1, start_hifast_dm_mv=0.00242364, start_hifast_settle_us=0.446556, start_loslow_cm_error_mv=2.8584, start_loslow_dm_mv=0.00262186, start_loslow_settle_us=0.747898, start_hislow_cm_error_mv=2.8719, start_hislow_dm_mv=0.00247018, start_hislow_settle_us=0.935544 | ota_start_lofast met: 10.0929 mV (at most 20) at ff_rc_high, ota_start_hifast met: 10.1 mV (at most 20) at ff_rc_high, ota_start_loslow met: 2.8584 mV (at most 20) at ff_rc_high, ota_start_hislow met: 2.8719 mV (at most 20) at ff_rc_high |
| stability_int1_ss_cold | ss_cold | within | fdm=6.960720e+06, phdm=-1.084709e+02, a0=6.069380e+01, fcm=2.183736e+06, phcm=-1.102972e+02, pm_dm_fast_deg=82.5662, pm_cm_fast_deg=77.8072, gbw_fast_mhz=30.2215, cm_bw_fast_mhz=4.14643, a0_fast_db=65.7761, out_cm_fast_v=0.906037, pm_fast_deg=77.8072, a0_db=65.7761, pm_dm_slow_deg=71.5291, pm_cm_slow_deg=69.7028, gbw_slow_mhz=6.96072, cm_bw_slow_mhz=2.18374, a0_slow_db=60.6938, out_cm_slow_v=0.901832, pm_slow_deg=69.7028, pm_deg=69.7028 | pm_int1_fast_margin met on the schematic: 77.8072 deg (at least 60) at ss_cold, pm_int1_slow_margin met on the schematic: 69.7028 deg (at least 60) at ss_cold, pm_int1_fast met on the schematic: 77.8072 deg (at least 55) at ss_cold, pm_int1_slow met on the schematic: 69.7028 deg (at least 55) at ss_cold |
| stability_int1_ff_hot_low_supply | ff_hot_low_supply | within | fdm=6.785914e+06, phdm=-1.137969e+02, a0=5.819513e+01, fcm=2.044622e+06, phcm=-1.132565e+02, pm_dm_fast_deg=81.8394, pm_cm_fast_deg=75.9134, gbw_fast_mhz=28.9608, cm_bw_fast_mhz=3.72818, a0_fast_db=63.2059, out_cm_fast_v=0.910319, pm_fast_deg=75.9134, a0_db=63.2059, pm_dm_slow_deg=66.2031, pm_cm_slow_deg=66.7435, gbw_slow_mhz=6.78591, cm_bw_slow_mhz=2.04462, a0_slow_db=58.1951, out_cm_slow_v=0.902828, pm_slow_deg=66.2031, pm_deg=66.2031 | pm_int1_fast_margin met on the schematic: 75.9134 deg (at least 60) at ff_hot_low_supply, pm_int1_slow_margin met on the schematic: 66.2031 deg (at least 60) at ff_hot_low_supply, pm_int1_fast met on the schematic: 75.9134 deg (at least 55) at ff_hot_low_supply, pm_int1_slow met on the schematic: 66.2031 deg (at least 55) at ff_hot_low_supply |
| stability_int1_ss_rc_low | ss_rc_low | within | fdm=9.659182e+06, phdm=-1.113544e+02, a0=6.099486e+01, fcm=2.951201e+06, phcm=-1.121444e+02, pm_dm_fast_deg=74.8623, pm_cm_fast_deg=76.6067, gbw_fast_mhz=38.492, cm_bw_fast_mhz=5.4268, a0_fast_db=65.8401, out_cm_fast_v=0.907672, pm_fast_deg=74.8623, a0_db=65.8401, pm_dm_slow_deg=68.6456, pm_cm_slow_deg=67.8556, gbw_slow_mhz=9.65918, cm_bw_slow_mhz=2.9512, a0_slow_db=60.9949, out_cm_slow_v=0.902017, pm_slow_deg=67.8556, pm_deg=67.8556 | pm_int1_fast_margin met on the schematic: 74.8623 deg (at least 60) at ss_rc_low, pm_int1_slow_margin met on the schematic: 67.8556 deg (at least 60) at ss_rc_low, pm_int1_fast met on the schematic: 74.8623 deg (at least 55) at ss_rc_low, pm_int1_slow met on the schematic: 67.8556 deg (at least 55) at ss_rc_low |
| stability_int1_ff_rc_high | ff_rc_high | within | fdm=5.253883e+06, phdm=-1.108782e+02, a0=5.819637e+01, fcm=1.600003e+06, phcm=-1.114091e+02, pm_dm_fast_deg=88.0962, pm_cm_fast_deg=77.2263, gbw_fast_mhz=24.3903, cm_bw_fast_mhz=2.98306, a0_fast_db=63.7042, out_cm_fast_v=0.90897, pm_fast_deg=77.2263, a0_db=63.7042, pm_dm_slow_deg=69.1218, pm_cm_slow_deg=68.5909, gbw_slow_mhz=5.25388, cm_bw_slow_mhz=1.6, a0_slow_db=58.1964, out_cm_slow_v=0.902728, pm_slow_deg=68.5909, pm_deg=68.5909 | pm_int1_fast_margin met on the schematic: 77.2263 deg (at least 60) at ff_rc_high, pm_int1_slow_margin met on the schematic: 68.5909 deg (at least 60) at ff_rc_high, pm_int1_fast met on the schematic: 77.2263 deg (at least 55) at ff_rc_high, pm_int1_slow met on the schematic: 68.5909 deg (at least 55) at ff_rc_high |
| stability_int2_ss_cold | ss_cold | within | fdm=7.713711e+06, phdm=-1.069105e+02, a0=6.728704e+01, fcm=2.280138e+06, phcm=-1.095808e+02, pm_dm_fast_deg=82.3393, pm_cm_fast_deg=78.6215, gbw_fast_mhz=32.9184, cm_bw_fast_mhz=4.22911, a0_fast_db=69.5733, out_cm_fast_v=0.906038, pm_fast_deg=78.6215, a0_db=69.5733, pm_dm_slow_deg=73.0895, pm_cm_slow_deg=70.4192, gbw_slow_mhz=7.71371, cm_bw_slow_mhz=2.28014, a0_slow_db=67.287, out_cm_slow_v=0.901827, pm_slow_deg=70.4192 | pm_int2_fast_margin met on the schematic: 78.6215 deg (at least 60) at ss_cold, pm_int2_slow_margin met on the schematic: 70.4192 deg (at least 60) at ss_cold, pm_int2_fast met on the schematic: 78.6215 deg (at least 55) at ss_cold, pm_int2_slow met on the schematic: 70.4192 deg (at least 55) at ss_cold |
| stability_int2_ff_hot_low_supply | ff_hot_low_supply | within | fdm=7.576838e+06, phdm=-1.125730e+02, a0=6.527494e+01, fcm=2.149684e+06, phcm=-1.126643e+02, pm_dm_fast_deg=79.4364, pm_cm_fast_deg=76.7925, gbw_fast_mhz=32.9084, cm_bw_fast_mhz=3.81411, a0_fast_db=67.2053, out_cm_fast_v=0.910325, pm_fast_deg=76.7925, a0_db=67.2053, pm_dm_slow_deg=67.427, pm_cm_slow_deg=67.3357, gbw_slow_mhz=7.57684, cm_bw_slow_mhz=2.14968, a0_slow_db=65.2749, out_cm_slow_v=0.90281, pm_slow_deg=67.3357 | pm_int2_fast_margin met on the schematic: 76.7925 deg (at least 60) at ff_hot_low_supply, pm_int2_slow_margin met on the schematic: 67.3357 deg (at least 60) at ff_hot_low_supply, pm_int2_fast met on the schematic: 76.7925 deg (at least 55) at ff_hot_low_supply, pm_int2_slow met on the schematic: 67.3357 deg (at least 55) at ff_hot_low_supply |
| stability_int2_ss_rc_low | ss_rc_low | within | fdm=1.073565e+07, phdm=-1.099824e+02, a0=6.755203e+01, fcm=3.080047e+06, phcm=-1.113727e+02, pm_dm_fast_deg=75.4059, pm_cm_fast_deg=77.5017, gbw_fast_mhz=42.1016, cm_bw_fast_mhz=5.53337, a0_fast_db=69.6578, out_cm_fast_v=0.907674, pm_fast_deg=75.4059, a0_db=69.6578, pm_dm_slow_deg=70.0176, pm_cm_slow_deg=68.6273, gbw_slow_mhz=10.7356, cm_bw_slow_mhz=3.08005, a0_slow_db=67.552, out_cm_slow_v=0.902013, pm_slow_deg=68.6273 | pm_int2_fast_margin met on the schematic: 75.4059 deg (at least 60) at ss_rc_low, pm_int2_slow_margin met on the schematic: 68.6273 deg (at least 60) at ss_rc_low, pm_int2_fast met on the schematic: 75.4059 deg (at least 55) at ss_rc_low, pm_int2_slow met on the schematic: 68.6273 deg (at least 55) at ss_rc_low |
| stability_int2_ff_rc_high | ff_rc_high | within | fdm=5.831859e+06, phdm=-1.094677e+02, a0=6.536834e+01, fcm=1.682770e+06, phcm=-1.108640e+02, pm_dm_fast_deg=85.174, pm_cm_fast_deg=78.0483, gbw_fast_mhz=27.6956, cm_bw_fast_mhz=3.04941, a0_fast_db=67.8722, out_cm_fast_v=0.908974, pm_fast_deg=78.0483, a0_db=67.8722, pm_dm_slow_deg=70.5323, pm_cm_slow_deg=69.136, gbw_slow_mhz=5.83186, cm_bw_slow_mhz=1.68277, a0_slow_db=65.3683, out_cm_slow_v=0.902707, pm_slow_deg=69.136 | pm_int2_fast_margin met on the schematic: 78.0483 deg (at least 60) at ff_rc_high, pm_int2_slow_margin met on the schematic: 69.136 deg (at least 60) at ff_rc_high, pm_int2_fast met on the schematic: 78.0483 deg (at least 55) at ff_rc_high, pm_int2_slow met on the schematic: 69.136 deg (at least 55) at ff_rc_high |
| comparator_ss_cold | ss_cold | within | supply=1.700000e+00, clock_edge=1.084219e-06, dac_edge=1.094651e-06, dac_edge_n=1.094611e-06, latch_edge=1.084805e-06, dp_edge=1.094539e-06, dn_edge=1.094563e-06, dac_rise=7.124887e-11, dac_fall=4.967618e-11, supply_current=-7.421923e-06, refp_current=-5.084216e-06, edge_10u_ns=1.0411400000e+01, edge_1m_ns=1.0411550000e+01, edge_100m_ns=1.0414100000e+01, edge_300m_ns=1.0413200000e+01, edge_mean_ts=1.0662464000e-01, edge_spread_ps=2.7000000000e+00, decision_1m_ns=1.0401000000e+00, edge_rise_fall_ps=3.7600000000e+01, dp_dn_skew_ps=2.4100000000e+01, dac_skew_ps=4.0100000000e+01, dac_slope_ns=7.1248870000e-02, idd_fast_ua=7.4219230000e+00, irefp_fast_ua=5.0842160000e+00 | dac_edge_time met on the schematic: 0.1066246 (at least 0.07, at most 0.13) at ss_cold, dac_edge_spread met on the schematic: 2.7 ps (at most 20) at ss_cold, comparator_decision met on the schematic: 1.0401 ns (at most 3) at ss_cold |
| comparator_ff_hot_low_supply | ff_hot_low_supply | within | supply=1.700000e+00, clock_edge=1.084219e-06, dac_edge=1.094019e-06, dac_edge_n=1.093975e-06, latch_edge=1.084640e-06, dp_edge=1.093939e-06, dn_edge=1.093956e-06, dac_rise=4.885446e-11, dac_fall=4.467401e-11, supply_current=-8.395529e-06, refp_current=-4.672296e-06, edge_10u_ns=9.7762500000e+00, edge_1m_ns=9.7787000000e+00, edge_100m_ns=9.7787000000e+00, edge_300m_ns=9.7785000000e+00, edge_mean_ts=1.0012710400e-01, edge_spread_ps=2.4500000001e+00, decision_1m_ns=5.7120000000e-01, edge_rise_fall_ps=4.3000000000e+01, dp_dn_skew_ps=1.7500000000e+01, dac_skew_ps=4.4000000000e+01, dac_slope_ns=4.8854460000e-02, idd_fast_ua=8.3955290000e+00, irefp_fast_ua=4.6722960000e+00 | dac_edge_time met on the schematic: 0.1001271 (at least 0.07, at most 0.13) at ff_hot_low_supply, dac_edge_spread met on the schematic: 2.45 ps (at most 20) at ff_hot_low_supply, comparator_decision met on the schematic: 0.5712 ns (at most 3) at ff_hot_low_supply |
| comparator_ss_rc_low | ss_rc_low | within | supply=1.700000e+00, clock_edge=1.084219e-06, dac_edge=1.093143e-06, dac_edge_n=1.093103e-06, latch_edge=1.084805e-06, dp_edge=1.093031e-06, dn_edge=1.093055e-06, dac_rise=7.093544e-11, dac_fall=4.950645e-11, supply_current=-7.263749e-06, refp_current=-5.718526e-06, edge_10u_ns=8.9010500000e+00, edge_1m_ns=8.9013500000e+00, edge_100m_ns=8.9028000000e+00, edge_300m_ns=8.9046000000e+00, edge_mean_ts=9.1161088000e-02, edge_spread_ps=3.5499999999e+00, decision_1m_ns=1.0406000000e+00, edge_rise_fall_ps=3.8800000000e+01, dp_dn_skew_ps=2.4000000000e+01, dac_skew_ps=4.0000000000e+01, dac_slope_ns=7.0935440000e-02, idd_fast_ua=7.2637490000e+00, irefp_fast_ua=5.7185260000e+00 | dac_edge_time met on the schematic: 0.09116109 (at least 0.07, at most 0.13) at ss_rc_low, dac_edge_spread met on the schematic: 3.55 ps (at most 20) at ss_rc_low, comparator_decision met on the schematic: 1.0406 ns (at most 3) at ss_rc_low |
| comparator_ff_rc_high | ff_rc_high | within | supply=1.900000e+00, clock_edge=1.084219e-06, dac_edge=1.094949e-06, dac_edge_n=1.094928e-06, latch_edge=1.084584e-06, dp_edge=1.094891e-06, dn_edge=1.094903e-06, dac_rise=4.771133e-11, dac_fall=3.483721e-11, supply_current=-1.031840e-05, refp_current=-4.322278e-06, edge_10u_ns=1.0719400000e+01, edge_1m_ns=1.0719550000e+01, edge_100m_ns=1.0720250000e+01, edge_300m_ns=1.0720250000e+01, edge_mean_ts=1.0977139200e-01, edge_spread_ps=8.5000000007e-01, decision_1m_ns=5.0140000000e-01, edge_rise_fall_ps=2.0200000000e+01, dp_dn_skew_ps=1.2400000000e+01, dac_skew_ps=2.1000000000e+01, dac_slope_ns=4.7711330000e-02, idd_fast_ua=1.0318400000e+01, irefp_fast_ua=4.3222780000e+00 | dac_edge_time met on the schematic: 0.1097714 (at least 0.07, at most 0.13) at ff_rc_high, dac_edge_spread met on the schematic: 0.85 ps (at most 20) at ff_rc_high, comparator_decision met on the schematic: 0.5014 ns (at most 3) at ff_rc_high |
| comparator_slow_ss_cold | ss_cold | within | supply=1.700000e+00, clock_edge=1.963125e-06, dac_edge=2.000470e-06, supply_current=-3.727009e-06, edge_slow_mean_ts=9.5554240000e-02, edge_slow_spread_ps=4.1500000000e+01, idd_slow_ua=3.7270090000e+00 | dac_edge_time_slow met on the schematic: 0.09555424 (at least 0.07, at most 0.13) at ss_cold |
| comparator_slow_ff_hot_low_supply | ff_hot_low_supply | within | supply=1.700000e+00, clock_edge=1.963125e-06, dac_edge=2.002474e-06, supply_current=-4.465162e-06, edge_slow_mean_ts=1.0068320000e-01, edge_slow_spread_ps=3.9500000000e+01, idd_slow_ua=4.4651620000e+00 | dac_edge_time_slow met on the schematic: 0.1006832 (at least 0.07, at most 0.13) at ff_hot_low_supply |
| comparator_slow_ss_rc_low | ss_rc_low | within | supply=1.700000e+00, clock_edge=1.963125e-06, dac_edge=1.993902e-06, supply_current=-3.597019e-06, edge_slow_mean_ts=7.8721472000e-02, edge_slow_spread_ps=5.9700000000e+01, idd_slow_ua=3.5970190000e+00 | dac_edge_time_slow met on the schematic: 0.07872147 (at least 0.07, at most 0.13) at ss_rc_low |
| comparator_slow_ff_rc_high | ff_rc_high | within | supply=1.900000e+00, clock_edge=1.963125e-06, dac_edge=2.007891e-06, supply_current=-6.115175e-06, edge_slow_mean_ts=1.1457081600e-01, edge_slow_spread_ps=2.4100000000e+01, idd_slow_ua=6.1151750000e+00 | dac_edge_time_slow met on the schematic: 0.1145708 (at least 0.07, at most 0.13) at ff_rc_high |
| dac_ron_ss_cold | ss_cold | within | ron1_ohm=2.1589318815e+02, ron2_ohm=5.3891625461e+02 | dac_ron_int1 met on the schematic: 215.8932 ohm (at most 256) at ss_cold, dac_ron_int2 met on the schematic: 538.9163 ohm (at most 600) at ss_cold |
| dac_ron_ff_hot_low_supply | ff_hot_low_supply | within | ron1_ohm=1.9073188309e+02, ron2_ohm=4.8192135645e+02 | dac_ron_int1 met on the schematic: 190.7319 ohm (at most 256) at ff_hot_low_supply, dac_ron_int2 met on the schematic: 481.9214 ohm (at most 600) at ff_hot_low_supply |
| dac_ron_ss_rc_low | ss_rc_low | within | ron1_ohm=2.1589318815e+02, ron2_ohm=5.3891625461e+02 | dac_ron_int1 met on the schematic: 215.8932 ohm (at most 256) at ss_rc_low, dac_ron_int2 met on the schematic: 538.9163 ohm (at most 600) at ss_rc_low |
| dac_ron_ff_rc_high | ff_rc_high | within | ron1_ohm=1.4943730090e+02, ron2_ohm=3.7652314359e+02 | dac_ron_int1 met on the schematic: 149.4373 ohm (at most 256) at ff_rc_high, dac_ron_int2 met on the schematic: 376.5231 ohm (at most 600) at ff_rc_high |
| vcm_ss_cold | ss_cold | within | vmid=8.994575e-01, iref=-2.068876e-06, irefoff=4.000134e-13, irefnoff=-5.000028e-13, vcm_error_mv=-0.5425, ref_current_ua=2.06888, off_current_na=0.000900016 | vcm_accuracy met on the schematic: -0.5425 mV (at least -5, at most 5) at ss_cold |
| vcm_ff_hot_low_supply | ff_hot_low_supply | within | vmid=9.003568e-01, iref=-1.891786e-06, irefoff=1.529971e-12, irefnoff=-1.031314e-12, vcm_error_mv=0.3568, ref_current_ua=1.89179, off_current_na=0.00256128 | vcm_accuracy met on the schematic: 0.3568 mV (at least -5, at most 5) at ff_hot_low_supply |
| vcm_ss_rc_low | ss_rc_low | within | vmid=8.993636e-01, iref=-2.422490e-06, irefoff=4.000134e-13, irefnoff=-5.000028e-13, vcm_error_mv=-0.6364, ref_current_ua=2.42249, off_current_na=0.000900016 | vcm_accuracy met on the schematic: -0.6364 mV (at least -5, at most 5) at ss_rc_low |
| vcm_ff_rc_high | ff_rc_high | within | vmid=8.999147e-01, iref=-1.664550e-06, irefoff=1.841971e-12, irefnoff=-1.031314e-12, vcm_error_mv=-0.0853, ref_current_ua=1.66455, off_current_na=0.00287329 | vcm_accuracy met on the schematic: -0.0853 mV (at least -5, at most 5) at ff_rc_high |
| noise_ss_cold | ss_cold | within | offset_mv=3.1942589240e-02, noise_uv=2.5949589899e+01 | noise_corners met on the schematic: 25.94959 uV (at most 38) at ss_cold, noise_fast met on the schematic: 25.94959 uV (at most 60) at ss_cold |
| noise_ff_hot_low_supply | ff_hot_low_supply | within | offset_mv=2.9424329023e-02, noise_uv=3.2909295281e+01 | noise_corners met on the schematic: 32.9093 uV (at most 38) at ff_hot_low_supply, noise_fast met on the schematic: 32.9093 uV (at most 60) at ff_hot_low_supply |
| noise_ss_rc_low | ss_rc_low | within | offset_mv=4.2962752362e-02, noise_uv=2.4143802575e+01 | noise_corners met on the schematic: 24.1438 uV (at most 38) at ss_rc_low, noise_fast met on the schematic: 24.1438 uV (at most 60) at ss_rc_low |
| noise_ff_rc_high | ff_rc_high | within | offset_mv=1.8663417352e-02, noise_uv=3.4944459130e+01 | noise_corners met on the schematic: 34.94446 uV (at most 38) at ff_rc_high, noise_fast met on the schematic: 34.94446 uV (at most 60) at ff_rc_high |
