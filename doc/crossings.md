# Recorded runs outside CI

scripts/crossings.py generated this file from the runs of build/crossings/crossings.toml, a configuration it writes with the [spice], [library] and [[cell]] tables of signoff/sapct.toml. The runs record the design of commit 935f7b6. Each case is one `signoff sim`, and its records are in build/signoff/crossings.sim.CASE. Run `make crossings` to record them again.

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
| wakeup_phase0 | tt | within | x1_hi=3.575861e-01, x1_lo=-5.922455e-02, x2_hi=1.440238e-01, x2_lo=-7.352004e-02, peak_v=3.5758610000e-01, t_ready=2.786362e-06, x1_start=-6.267833e-04, x2_start=-2.980855e-05, start_state_mv=6.2678330000e-01, enable_s=1e-6, wake_time_us=0.3672, cm_error_mv=0.253, mean_error_pct=0.702, vcm_settled_v=0.89976, vcm_error_mv=0.123, ready_time_us=1.7875, ready_cm_error_mv=2.501, dac_edge_mean_ts=0.09828, dac_edge_spread_ps=3.673, dac_edge_skew_ps=2.663 | dac_edge_wake_spread met on the schematic: 3.673 ps (at most 10) at tt, wake_start_state met on the schematic: 0.6267833 mV (at most 20) at tt, wake_vcm_hold met on the schematic: 0.123 mV (at most 5) at tt, wake_ready_cm met on the schematic: 2.501 mV (at most 20) at tt, wake_time met on the schematic: 0.3672 us (at most 4) at tt, wake_cm_error met on the schematic: 0.253 mV (at most 20) at tt, wake_peak met on the schematic: 0.3575861 V (at most 0.64) at tt, wake_mean_error met on the schematic: 0.702 % (at most 2) at tt |
| wakeup_phase1 | tt | within | x1_hi=3.574314e-01, x1_lo=-5.748334e-02, x2_hi=1.449742e-01, x2_lo=-6.993435e-02, peak_v=3.5743140000e-01, t_ready=2.810671e-06, x1_start=-6.266278e-04, x2_start=1.143185e-05, start_state_mv=6.2662780000e-01, enable_s=1.02441e-6, wake_time_us=0.4404, cm_error_mv=0.245, mean_error_pct=0.080, vcm_settled_v=0.89976, vcm_error_mv=0.118, ready_time_us=1.7881, ready_cm_error_mv=1.852, dac_edge_mean_ts=0.09828, dac_edge_spread_ps=3.575, dac_edge_skew_ps=1.245 | dac_edge_wake_spread met on the schematic: 3.575 ps (at most 10) at tt, wake_start_state met on the schematic: 0.6266278 mV (at most 20) at tt, wake_vcm_hold met on the schematic: 0.118 mV (at most 5) at tt, wake_ready_cm met on the schematic: 1.852 mV (at most 20) at tt, wake_time met on the schematic: 0.4404 us (at most 4) at tt, wake_cm_error met on the schematic: 0.245 mV (at most 20) at tt, wake_peak met on the schematic: 0.3574314 V (at most 0.64) at tt, wake_mean_error met on the schematic: 0.08 % (at most 2) at tt |
| wakeup_phase2 | tt | within | x1_hi=3.225268e-01, x1_lo=-3.716682e-02, x2_hi=1.172116e-01, x2_lo=-6.554302e-02, peak_v=3.2252680000e-01, t_ready=2.835913e-06, x1_start=-6.575536e-04, x2_start=-2.686613e-05, start_state_mv=6.5755360000e-01, enable_s=1.04883e-6, wake_time_us=0.4160, cm_error_mv=0.250, mean_error_pct=0.080, vcm_settled_v=0.89976, vcm_error_mv=0.120, ready_time_us=1.7887, ready_cm_error_mv=2.014, dac_edge_mean_ts=0.09827, dac_edge_spread_ps=4.157, dac_edge_skew_ps=1.406 | dac_edge_wake_spread met on the schematic: 4.157 ps (at most 10) at tt, wake_start_state met on the schematic: 0.6575536 mV (at most 20) at tt, wake_vcm_hold met on the schematic: 0.12 mV (at most 5) at tt, wake_ready_cm met on the schematic: 2.014 mV (at most 20) at tt, wake_time met on the schematic: 0.416 us (at most 4) at tt, wake_cm_error met on the schematic: 0.25 mV (at most 20) at tt, wake_peak met on the schematic: 0.3225268 V (at most 0.64) at tt, wake_mean_error met on the schematic: 0.08 % (at most 2) at tt |
| wakeup_phase3 | tt | within | x1_hi=3.547751e-01, x1_lo=-6.444945e-02, x2_hi=1.395409e-01, x2_lo=-7.600682e-02, peak_v=3.5477510000e-01, t_ready=2.859218e-06, x1_start=-6.723286e-04, x2_start=-1.822353e-05, start_state_mv=6.7232860000e-01, enable_s=1.07324e-6, wake_time_us=0.3916, cm_error_mv=0.237, mean_error_pct=0.080, vcm_settled_v=0.89976, vcm_error_mv=0.173, ready_time_us=1.7843, ready_cm_error_mv=3.477, dac_edge_mean_ts=0.09828, dac_edge_spread_ps=3.743, dac_edge_skew_ps=1.973 | dac_edge_wake_spread met on the schematic: 3.743 ps (at most 10) at tt, wake_start_state met on the schematic: 0.6723286 mV (at most 20) at tt, wake_vcm_hold met on the schematic: 0.173 mV (at most 5) at tt, wake_ready_cm met on the schematic: 3.477 mV (at most 20) at tt, wake_time met on the schematic: 0.3916 us (at most 4) at tt, wake_cm_error met on the schematic: 0.237 mV (at most 20) at tt, wake_peak met on the schematic: 0.3547751 V (at most 0.64) at tt, wake_mean_error met on the schematic: 0.08 % (at most 2) at tt |
| wakeup_full_scale | tt | not judged | x1_hi=4.447715e-01, x1_lo=-3.116674e-02, x2_hi=1.616733e+00, x2_lo=-3.959168e-02, peak_v=1.6167330000e+00, t_ready=2.785932e-06, x1_start=-6.081700e-04, x2_start=-2.978902e-05, start_state_mv=6.0817000000e-01, enable_s=1e-6, wake_time_us=0.3672, cm_error_mv=2.673, mean_error_pct=1.484, vcm_settled_v=0.89978, vcm_error_mv=0.160, ready_time_us=1.7875, ready_cm_error_mv=2.812, dac_edge_mean_ts=0.09829, dac_edge_spread_ps=1.780, dac_edge_skew_ps=-2.034 | listed, not judged: the wake-up rows are stated at a -6 dBFS DC input, and a full-scale DC input lies beyond the largest DC input that converts (the Overload page, DC input) |
| wakeup_from_ground | tt | within | x1_hi=3.572518e-01, x1_lo=-6.303568e-02, x2_hi=1.415432e-01, x2_lo=-7.519044e-02, peak_v=3.5725180000e-01, t_ready=2.787358e-06, x1_start=-6.472617e-04, x2_start=-2.152316e-05, start_state_mv=6.4726170000e-01, enable_s=1e-6, wake_time_us=0.4648, cm_error_mv=0.253, mean_error_pct=0.080, vcm_settled_v=0.89976, vcm_error_mv=0.159, ready_time_us=1.7875, ready_cm_error_mv=3.672, dac_edge_mean_ts=0.09827, dac_edge_spread_ps=3.363, dac_edge_skew_ps=2.567 | dac_edge_wake_spread met on the schematic: 3.363 ps (at most 10) at tt, wake_start_state met on the schematic: 0.6472617 mV (at most 20) at tt, wake_vcm_hold met on the schematic: 0.159 mV (at most 5) at tt, wake_ready_cm met on the schematic: 3.672 mV (at most 20) at tt, wake_time met on the schematic: 0.4648 us (at most 4) at tt, wake_cm_error met on the schematic: 0.253 mV (at most 20) at tt, wake_peak met on the schematic: 0.3572518 V (at most 0.64) at tt, wake_mean_error met on the schematic: 0.08 % (at most 2) at tt |
| wakeup_from_supply | tt | within | x1_hi=3.578882e-01, x1_lo=-5.880380e-02, x2_hi=1.444567e-01, x2_lo=-7.078898e-02, peak_v=3.5788820000e-01, t_ready=2.786472e-06, x1_start=-6.289629e-04, x2_start=-2.985640e-05, start_state_mv=6.2896290000e-01, enable_s=1e-6, wake_time_us=0.4648, cm_error_mv=0.239, mean_error_pct=0.080, vcm_settled_v=0.89976, vcm_error_mv=0.136, ready_time_us=1.7875, ready_cm_error_mv=2.688, dac_edge_mean_ts=0.09828, dac_edge_spread_ps=3.886, dac_edge_skew_ps=2.183 | dac_edge_wake_spread met on the schematic: 3.886 ps (at most 10) at tt, wake_start_state met on the schematic: 0.6289629 mV (at most 20) at tt, wake_vcm_hold met on the schematic: 0.136 mV (at most 5) at tt, wake_ready_cm met on the schematic: 2.688 mV (at most 20) at tt, wake_time met on the schematic: 0.4648 us (at most 4) at tt, wake_cm_error met on the schematic: 0.239 mV (at most 20) at tt, wake_peak met on the schematic: 0.3578882 V (at most 0.64) at tt, wake_mean_error met on the schematic: 0.08 % (at most 2) at tt |
| swing_fast_ss_cold | ss_cold | within | t_ready=1.914498e-06, x1_hi=3.556341e-01, x1_lo=-3.553854e-01, x2_hi=1.331955e-01, x2_lo=-1.351806e-01, x1_peak_v=3.5563410000e-01, x2_peak_v=1.3518060000e-01, window_start_s=8.1645E-06, tone_gain=1.00805, dac_edge_mean_ts=0.10687, dac_edge_spread_ps=6.490, dac_edge_skew_ps=-1.161 | dac_edge_swing_spread met on the schematic: 6.49 ps (at most 10) at ss_cold, swing_fast_int1 met on the schematic: 0.3556341 V (at most 0.64) at ss_cold, swing_fast_int2 met on the schematic: 0.1351806 V (at most 0.64) at ss_cold, tone_gain met on the schematic: 1.00805 (at least 0.97, at most 1.03) at ss_cold |
| swing_fast_ff_hot_low_supply | ff_hot_low_supply | within | t_ready=1.832558e-06, x1_hi=3.055822e-01, x1_lo=-3.137624e-01, x2_hi=1.046850e-01, x2_lo=-1.077187e-01, x1_peak_v=3.1376240000e-01, x2_peak_v=1.0771870000e-01, window_start_s=8.08256E-06, tone_gain=0.99646, dac_edge_mean_ts=0.10114, dac_edge_spread_ps=4.722, dac_edge_skew_ps=1.275 | dac_edge_swing_spread met on the schematic: 4.722 ps (at most 10) at ff_hot_low_supply, swing_fast_int1 met on the schematic: 0.3137624 V (at most 0.64) at ff_hot_low_supply, swing_fast_int2 met on the schematic: 0.1077187 V (at most 0.64) at ff_hot_low_supply, tone_gain met on the schematic: 0.99646 (at least 0.97, at most 1.03) at ff_hot_low_supply |
| swing_fast_ss_rc_low | ss_rc_low | within | t_ready=1.509277e-06, x1_hi=4.356898e-01, x1_lo=-4.049175e-01, x2_hi=2.346023e-01, x2_lo=-1.830997e-01, x1_peak_v=4.3568980000e-01, x2_peak_v=2.3460230000e-01, window_start_s=7.75928E-06, tone_gain=1.01541, dac_edge_mean_ts=0.09097, dac_edge_spread_ps=5.034, dac_edge_skew_ps=4.012 | dac_edge_swing_spread met on the schematic: 5.034 ps (at most 10) at ss_rc_low, swing_fast_int1 met on the schematic: 0.4356898 V (at most 0.64) at ss_rc_low, swing_fast_int2 met on the schematic: 0.2346023 V (at most 0.64) at ss_rc_low, tone_gain met on the schematic: 1.01541 (at least 0.97, at most 1.03) at ss_rc_low |
| swing_fast_ff_rc_high | ff_rc_high | within | t_ready=2.536000e-06, x1_hi=2.959903e-01, x1_lo=-2.870360e-01, x2_hi=7.841121e-02, x2_lo=-8.362198e-02, x1_peak_v=2.9599030000e-01, x2_peak_v=8.3621980000e-02, window_start_s=8.786E-06, tone_gain=0.99920, dac_edge_mean_ts=0.11167, dac_edge_spread_ps=2.961, dac_edge_skew_ps=-2.214 | dac_edge_swing_spread met on the schematic: 2.961 ps (at most 10) at ff_rc_high, swing_fast_int1 met on the schematic: 0.2959903 V (at most 0.64) at ff_rc_high, swing_fast_int2 met on the schematic: 0.08362198 V (at most 0.64) at ff_rc_high, tone_gain met on the schematic: 0.9992 (at least 0.97, at most 1.03) at ff_rc_high |
| wakeup_ss_cold | ss_cold | within | x1_hi=3.225592e-01, x1_lo=-6.177404e-02, x2_hi=1.246959e-01, x2_lo=-7.696487e-02, peak_v=3.2255920000e-01, t_ready=2.714112e-06, x1_start=-8.223584e-04, x2_start=-6.822650e-05, start_state_mv=8.2235840000e-01, enable_s=1e-6, wake_time_us=0.3672, cm_error_mv=0.223, mean_error_pct=0.078, vcm_settled_v=0.89945, vcm_error_mv=0.325, ready_time_us=1.7125, ready_cm_error_mv=1.951, dac_edge_mean_ts=0.10688, dac_edge_spread_ps=5.779, dac_edge_skew_ps=-2.511 | dac_edge_wake_spread met on the schematic: 5.779 ps (at most 10) at ss_cold, wake_start_state met on the schematic: 0.8223584 mV (at most 20) at ss_cold, wake_vcm_hold met on the schematic: 0.325 mV (at most 5) at ss_cold, wake_ready_cm met on the schematic: 1.951 mV (at most 20) at ss_cold, wake_time met on the schematic: 0.3672 us (at most 4) at ss_cold, wake_cm_error met on the schematic: 0.223 mV (at most 20) at ss_cold, wake_peak met on the schematic: 0.3225592 V (at most 0.64) at ss_cold, wake_mean_error met on the schematic: 0.078 % (at most 2) at ss_cold |
| wakeup_ff_hot_low_supply | ff_hot_low_supply | within | x1_hi=3.140030e-01, x1_lo=-2.993973e-02, x2_hi=1.112946e-01, x2_lo=-6.167533e-02, peak_v=3.1400300000e-01, t_ready=2.632930e-06, x1_start=-6.844105e-04, x2_start=-3.406982e-05, start_state_mv=6.8441050000e-01, enable_s=1e-6, wake_time_us=0.4648, cm_error_mv=0.242, mean_error_pct=0.081, vcm_settled_v=0.90035, vcm_error_mv=0.161, ready_time_us=1.6325, ready_cm_error_mv=1.752, dac_edge_mean_ts=0.10114, dac_edge_spread_ps=5.306, dac_edge_skew_ps=0.018 | dac_edge_wake_spread met on the schematic: 5.306 ps (at most 10) at ff_hot_low_supply, wake_start_state met on the schematic: 0.6844105 mV (at most 20) at ff_hot_low_supply, wake_vcm_hold met on the schematic: 0.161 mV (at most 5) at ff_hot_low_supply, wake_ready_cm met on the schematic: 1.752 mV (at most 20) at ff_hot_low_supply, wake_time met on the schematic: 0.4648 us (at most 4) at ff_hot_low_supply, wake_cm_error met on the schematic: 0.242 mV (at most 20) at ff_hot_low_supply, wake_peak met on the schematic: 0.314003 V (at most 0.64) at ff_hot_low_supply, wake_mean_error met on the schematic: 0.081 % (at most 2) at ff_hot_low_supply |
| wakeup_ss_rc_low | ss_rc_low | within | x1_hi=4.353424e-01, x1_lo=-1.354233e-01, x2_hi=2.062525e-01, x2_lo=-1.251613e-01, peak_v=4.3534240000e-01, t_ready=2.309161e-06, x1_start=-5.676259e-04, x2_start=4.555865e-05, start_state_mv=5.6762590000e-01, enable_s=1e-6, wake_time_us=0.2695, cm_error_mv=0.200, mean_error_pct=0.071, vcm_settled_v=0.89936, vcm_error_mv=0.348, ready_time_us=1.3075, ready_cm_error_mv=1.935, dac_edge_mean_ts=0.09098, dac_edge_spread_ps=6.335, dac_edge_skew_ps=4.474 | dac_edge_wake_spread met on the schematic: 6.335 ps (at most 10) at ss_rc_low, wake_start_state met on the schematic: 0.5676259 mV (at most 20) at ss_rc_low, wake_vcm_hold met on the schematic: 0.348 mV (at most 5) at ss_rc_low, wake_ready_cm met on the schematic: 1.935 mV (at most 20) at ss_rc_low, wake_time met on the schematic: 0.2695 us (at most 4) at ss_rc_low, wake_cm_error met on the schematic: 0.2 mV (at most 20) at ss_rc_low, wake_peak met on the schematic: 0.4353424 V (at most 0.64) at ss_rc_low, wake_mean_error met on the schematic: 0.071 % (at most 2) at ss_rc_low |
| wakeup_ff_rc_high | ff_rc_high | within | x1_hi=2.618177e-01, x1_lo=-2.362612e-02, x2_hi=7.856991e-02, x2_lo=-4.643721e-02, peak_v=2.6181770000e-01, t_ready=3.335237e-06, x1_start=-6.632648e-04, x2_start=-6.198709e-05, start_state_mv=6.6326480000e-01, enable_s=1e-6, wake_time_us=0.5625, cm_error_mv=0.269, mean_error_pct=0.086, vcm_settled_v=0.89991, vcm_error_mv=0.153, ready_time_us=2.3373, ready_cm_error_mv=1.712, dac_edge_mean_ts=0.11166, dac_edge_spread_ps=3.030, dac_edge_skew_ps=-2.527 | dac_edge_wake_spread met on the schematic: 3.03 ps (at most 10) at ff_rc_high, wake_start_state met on the schematic: 0.6632648 mV (at most 20) at ff_rc_high, wake_vcm_hold met on the schematic: 0.153 mV (at most 5) at ff_rc_high, wake_ready_cm met on the schematic: 1.712 mV (at most 20) at ff_rc_high, wake_time met on the schematic: 0.5625 us (at most 4) at ff_rc_high, wake_cm_error met on the schematic: 0.269 mV (at most 20) at ff_rc_high, wake_peak met on the schematic: 0.2618177 V (at most 0.64) at ff_rc_high, wake_mean_error met on the schematic: 0.086 % (at most 2) at ff_rc_high |
| startup_ss_cold | ss_cold | within | vfinal=1.699974e+00, ifast=8.503085e-06, iout2=8.503085e-06, isupply=-2.591958e-05, ioff=-3.990430e-11, islow=2.129596e-06, tsettle=1.266224e-06, tready=2.713910e-06, treadyslow=2.738366e-06, readyoff=1.151930e-09, start_time_us=0.266224, ready_time_us=1.71391, ready_margin_us=1.44769, ready_slow_us=1.73837, ready_off_v=1.15193E-09, ib_fast_ua=8.50309, ib_slow_ua=2.1296, ib_match_pct=0, bias_current_ua=8.91341, off_current_ua=3.99043E-05, iramp=8.505847e-06, iramplong=8.505847e-06, ramp_ratio=1.00032, ramp_1ms_ratio=1.00032 | ready_time met on the schematic: 1.71391 us (at most 3) at ss_cold, ready_time_slow met on the schematic: 1.73837 us (at most 3) at ss_cold, ready_after_bias met on the schematic: 1.44769 us (at least 0.3) at ss_cold, bias_ramp_start_1ms met on the schematic: 1.00032 (at least 0.95, at most 1.05) at ss_cold, bias_start_time met on the schematic: 0.266224 us (at most 2) at ss_cold, bias_ramp_start met on the schematic: 1.00032 (at least 0.95, at most 1.05) at ss_cold |
| startup_ff_hot_low_supply | ff_hot_low_supply | within | vfinal=1.699967e+00, ifast=1.093704e-05, iout2=1.093704e-05, isupply=-3.332834e-05, ioff=-1.768134e-09, islow=2.739070e-06, tsettle=1.273915e-06, tready=2.632585e-06, treadyslow=2.658216e-06, readyoff=2.872109e-09, start_time_us=0.273915, ready_time_us=1.63258, ready_margin_us=1.35867, ready_slow_us=1.65822, ready_off_v=2.87211E-09, ib_fast_ua=10.937, ib_slow_ua=2.73907, ib_match_pct=0, bias_current_ua=11.4543, off_current_ua=0.00176813, iramp=1.095774e-05, iramplong=1.095775e-05, ramp_ratio=1.00189, ramp_1ms_ratio=1.00189 | ready_time met on the schematic: 1.63258 us (at most 3) at ff_hot_low_supply, ready_time_slow met on the schematic: 1.65822 us (at most 3) at ff_hot_low_supply, ready_after_bias met on the schematic: 1.35867 us (at least 0.3) at ff_hot_low_supply, bias_ramp_start_1ms met on the schematic: 1.00189 (at least 0.95, at most 1.05) at ff_hot_low_supply, bias_start_time met on the schematic: 0.273915 us (at most 2) at ff_hot_low_supply, bias_ramp_start met on the schematic: 1.00189 (at least 0.95, at most 1.05) at ff_hot_low_supply |
| startup_ss_rc_low | ss_rc_low | within | vfinal=1.699967e+00, ifast=1.099082e-05, iout2=1.099082e-05, isupply=-3.338852e-05, ioff=-3.990508e-11, islow=2.749617e-06, tsettle=1.233363e-06, tready=2.309062e-06, treadyslow=2.325311e-06, readyoff=1.151930e-09, start_time_us=0.233363, ready_time_us=1.30906, ready_margin_us=1.0757, ready_slow_us=1.32531, ready_off_v=1.15193E-09, ib_fast_ua=10.9908, ib_slow_ua=2.74962, ib_match_pct=0, bias_current_ua=11.4069, off_current_ua=3.99051E-05, iramp=1.098732e-05, iramplong=1.098732e-05, ramp_ratio=0.999682, ramp_1ms_ratio=0.999682 | ready_time met on the schematic: 1.30906 us (at most 3) at ss_rc_low, ready_time_slow met on the schematic: 1.32531 us (at most 3) at ss_rc_low, ready_after_bias met on the schematic: 1.0757 us (at least 0.3) at ss_rc_low, bias_ramp_start_1ms met on the schematic: 0.999682 (at least 0.95, at most 1.05) at ss_rc_low, bias_start_time met on the schematic: 0.233363 us (at most 2) at ss_rc_low, bias_ramp_start met on the schematic: 0.999682 (at least 0.95, at most 1.05) at ss_rc_low |
| startup_ff_rc_high | ff_rc_high | within | vfinal=1.899972e+00, ifast=9.107771e-06, iout2=9.107771e-06, isupply=-2.806630e-05, ioff=-2.221497e-09, islow=2.277304e-06, tsettle=1.294581e-06, tready=3.333776e-06, treadyslow=3.374278e-06, readyoff=2.962796e-09, start_time_us=0.294581, ready_time_us=2.33378, ready_margin_us=2.03919, ready_slow_us=2.37428, ready_off_v=2.9628E-09, ib_fast_ua=9.10777, ib_slow_ua=2.2773, ib_match_pct=0, bias_current_ua=9.85076, off_current_ua=0.0022215, iramp=9.101160e-06, iramplong=9.101164e-06, ramp_ratio=0.999274, ramp_1ms_ratio=0.999275 | ready_time met on the schematic: 2.33378 us (at most 3) at ff_rc_high, ready_time_slow met on the schematic: 2.37428 us (at most 3) at ff_rc_high, ready_after_bias met on the schematic: 2.03919 us (at least 0.3) at ff_rc_high, bias_ramp_start_1ms met on the schematic: 0.999275 (at least 0.95, at most 1.05) at ff_rc_high, bias_start_time met on the schematic: 0.294581 us (at most 2) at ff_rc_high, bias_ramp_start met on the schematic: 0.999274 (at least 0.95, at most 1.05) at ff_rc_high |
| ota_ac_ss_cold | ss_cold | not judged | a0_db=66.3395, ugf=5.861620e+07, phase_ugf=-1.143763e+02, gbw_mhz=58.6162, pm_deg=65.6237 | none |
| ota_ac_ff_hot_low_supply | ff_hot_low_supply | not judged | a0_db=62.8776, ugf=3.231075e+07, phase_ugf=-1.095024e+02, gbw_mhz=32.3107, pm_deg=70.4976 | none |
| ota_ac_ss_rc_low | ss_rc_low | not judged | a0_db=66.24, ugf=4.943259e+07, phase_ugf=-1.115258e+02, gbw_mhz=49.4326, pm_deg=68.4742 | none |
| ota_ac_ff_rc_high | ff_rc_high | not judged | a0_db=63.3819, ugf=3.658274e+07, phase_ugf=-1.079014e+02, gbw_mhz=36.5827, pm_deg=72.0986 | none |
| ota_start_ss_cold | ss_cold | within | cm_end=9.020001e-01, dm_end=-6.550942e-07, settle=5.845378e-07, start_lofast_cm_error_mv=7.4771, start_lofast_dm_mv=0.00299318, start_lofast_settle_us=0.528199, start_hifast_cm_error_mv=7.4069, start_hifast_dm_mv=0.00536697, start_hifast_settle_us=0.260551, start_loslow_cm_error_mv=2.0163, start_loslow_dm_mv=0.000600652, start_loslow_settle_us=0.565019, start_hislow_cm_error_mv=2.0001, start_hislow_dm_mv=0.000655094, start_hislow_settle_us=0.584538 | ota_start_lofast met: 7.4771 mV (at most 20) at ss_cold, ota_start_hifast met: 7.4069 mV (at most 20) at ss_cold, ota_start_loslow met: 2.0163 mV (at most 20) at ss_cold, ota_start_hislow met: 2.0001 mV (at most 20) at ss_cold |
| ota_start_ff_hot_low_supply | ff_hot_low_supply | within | cm_end=9.026450e-01, dm_end=-5.418110e-06, settle=7.180120e-07, start_lofast_cm_error_mv=9.2215, start_lofast_dm_mv=0.000989281, start_lofast_settle_us=0.569553, start_hifast_cm_error_mv=9.2858, start_hifast_dm_mv=0.00134426, start_hifast_settle_us=0.314841, start_loslow_cm_error_mv=2.6763, start_loslow_dm_mv=0.000206211, start_loslow_settle_us=0.636149, start_hislow_cm_error_mv=2.645, start_hislow_dm_mv=0.00541811, start_hislow_settle_us=0.718012 | ota_start_lofast met: 9.2215 mV (at most 20) at ff_hot_low_supply, ota_start_hifast met: 9.2858 mV (at most 20) at ff_hot_low_supply, ota_start_loslow met: 2.6763 mV (at most 20) at ff_hot_low_supply, ota_start_hislow met: 2.645 mV (at most 20) at ff_hot_low_supply |
| ota_start_ss_rc_low | ss_rc_low | within | cm_end=9.019221e-01, dm_end=8.270236e-07, settle=3.747043e-07, start_lofast_cm_error_mv=6.7503, start_lofast_dm_mv=0.00415573, start_lofast_settle_us=0.412747, start_hifast_cm_error_mv=6.7841, start_hifast_dm_mv=0.00333415, start_hifast_settle_us=0.242892, start_loslow_cm_error_mv=1.8859, start_loslow_dm_mv=0.00806871, start_loslow_settle_us=0.486658, start_hislow_cm_error_mv=1.9221, start_hislow_dm_mv=0.000827024, start_hislow_settle_us=0.374704 | ota_start_lofast met: 6.7503 mV (at most 20) at ss_rc_low, ota_start_hifast met: 6.7841 mV (at most 20) at ss_rc_low, ota_start_loslow met: 1.8859 mV (at most 20) at ss_rc_low, ota_start_hislow met: 1.9221 mV (at most 20) at ss_rc_low |
| ota_start_ff_rc_high | ff_rc_high | within | cm_end=9.028719e-01, dm_end=-2.470176e-06, settle=9.355445e-07, start_lofast_cm_error_mv=10.0929, start_lofast_dm_mv=0.00534862, start_lofast_settle_us=0.716532, start_hifast_cm_error_mv=10.1, start_hifast_dm_mv=0.00242364, start_hifast_settle_us=0.446556, start_loslow_cm_error_mv=2.8584, start_loslow_dm_mv=0.00262186, start_loslow_settle_us=0.747898, start_hislow_cm_error_mv=2.8719, start_hislow_dm_mv=0.00247018, start_hislow_settle_us=0.935544 | ota_start_lofast met: 10.0929 mV (at most 20) at ff_rc_high, ota_start_hifast met: 10.1 mV (at most 20) at ff_rc_high, ota_start_loslow met: 2.8584 mV (at most 20) at ff_rc_high, ota_start_hislow met: 2.8719 mV (at most 20) at ff_rc_high |
| stability_int1_ss_cold | ss_cold | within | fdm=6.960721e+06, phdm=-1.084709e+02, a0=6.069380e+01, fcm=2.183736e+06, phcm=-1.102972e+02, pm_dm_fast_deg=82.5662, pm_cm_fast_deg=77.8072, gbw_fast_mhz=30.2215, cm_bw_fast_mhz=4.14643, a0_fast_db=65.7761, out_cm_fast_v=0.906037, pm_fast_deg=77.8072, a0_db=65.7761, pm_dm_slow_deg=71.5291, pm_cm_slow_deg=69.7028, gbw_slow_mhz=6.96072, cm_bw_slow_mhz=2.18374, a0_slow_db=60.6938, out_cm_slow_v=0.901832, pm_slow_deg=69.7028, pm_deg=69.7028 | pm_int1_fast_margin met on the schematic: 77.8072 deg (at least 60) at ss_cold, pm_int1_slow_margin met on the schematic: 69.7028 deg (at least 60) at ss_cold, pm_int1_fast met on the schematic: 77.8072 deg (at least 55) at ss_cold, pm_int1_slow met on the schematic: 69.7028 deg (at least 55) at ss_cold |
| stability_int1_ff_hot_low_supply | ff_hot_low_supply | within | fdm=6.785914e+06, phdm=-1.137969e+02, a0=5.819513e+01, fcm=2.044621e+06, phcm=-1.132564e+02, pm_dm_fast_deg=81.8394, pm_cm_fast_deg=75.9134, gbw_fast_mhz=28.9608, cm_bw_fast_mhz=3.72818, a0_fast_db=63.2059, out_cm_fast_v=0.910319, pm_fast_deg=75.9134, a0_db=63.2059, pm_dm_slow_deg=66.2031, pm_cm_slow_deg=66.7436, gbw_slow_mhz=6.78591, cm_bw_slow_mhz=2.04462, a0_slow_db=58.1951, out_cm_slow_v=0.902828, pm_slow_deg=66.2031, pm_deg=66.2031 | pm_int1_fast_margin met on the schematic: 75.9134 deg (at least 60) at ff_hot_low_supply, pm_int1_slow_margin met on the schematic: 66.2031 deg (at least 60) at ff_hot_low_supply, pm_int1_fast met on the schematic: 75.9134 deg (at least 55) at ff_hot_low_supply, pm_int1_slow met on the schematic: 66.2031 deg (at least 55) at ff_hot_low_supply |
| stability_int1_ss_rc_low | ss_rc_low | within | fdm=9.659182e+06, phdm=-1.113544e+02, a0=6.099486e+01, fcm=2.951201e+06, phcm=-1.121444e+02, pm_dm_fast_deg=74.8623, pm_cm_fast_deg=76.6067, gbw_fast_mhz=38.492, cm_bw_fast_mhz=5.4268, a0_fast_db=65.8401, out_cm_fast_v=0.907672, pm_fast_deg=74.8623, a0_db=65.8401, pm_dm_slow_deg=68.6456, pm_cm_slow_deg=67.8556, gbw_slow_mhz=9.65918, cm_bw_slow_mhz=2.9512, a0_slow_db=60.9949, out_cm_slow_v=0.902017, pm_slow_deg=67.8556, pm_deg=67.8556 | pm_int1_fast_margin met on the schematic: 74.8623 deg (at least 60) at ss_rc_low, pm_int1_slow_margin met on the schematic: 67.8556 deg (at least 60) at ss_rc_low, pm_int1_fast met on the schematic: 74.8623 deg (at least 55) at ss_rc_low, pm_int1_slow met on the schematic: 67.8556 deg (at least 55) at ss_rc_low |
| stability_int1_ff_rc_high | ff_rc_high | within | fdm=5.253884e+06, phdm=-1.108782e+02, a0=5.819637e+01, fcm=1.600003e+06, phcm=-1.114091e+02, pm_dm_fast_deg=88.0962, pm_cm_fast_deg=77.2263, gbw_fast_mhz=24.3903, cm_bw_fast_mhz=2.98306, a0_fast_db=63.7042, out_cm_fast_v=0.90897, pm_fast_deg=77.2263, a0_db=63.7042, pm_dm_slow_deg=69.1218, pm_cm_slow_deg=68.5909, gbw_slow_mhz=5.25388, cm_bw_slow_mhz=1.6, a0_slow_db=58.1964, out_cm_slow_v=0.902728, pm_slow_deg=68.5909, pm_deg=68.5909 | pm_int1_fast_margin met on the schematic: 77.2263 deg (at least 60) at ff_rc_high, pm_int1_slow_margin met on the schematic: 68.5909 deg (at least 60) at ff_rc_high, pm_int1_fast met on the schematic: 77.2263 deg (at least 55) at ff_rc_high, pm_int1_slow met on the schematic: 68.5909 deg (at least 55) at ff_rc_high |
| stability_int2_ss_cold | ss_cold | within | fdm=7.713711e+06, phdm=-1.069105e+02, a0=6.728704e+01, fcm=2.280138e+06, phcm=-1.095808e+02, pm_dm_fast_deg=82.3393, pm_cm_fast_deg=78.6215, gbw_fast_mhz=32.9184, cm_bw_fast_mhz=4.22911, a0_fast_db=69.5733, out_cm_fast_v=0.906038, pm_fast_deg=78.6215, a0_db=69.5733, pm_dm_slow_deg=73.0895, pm_cm_slow_deg=70.4192, gbw_slow_mhz=7.71371, cm_bw_slow_mhz=2.28014, a0_slow_db=67.287, out_cm_slow_v=0.901827, pm_slow_deg=70.4192 | pm_int2_fast_margin met on the schematic: 78.6215 deg (at least 60) at ss_cold, pm_int2_slow_margin met on the schematic: 70.4192 deg (at least 60) at ss_cold, pm_int2_fast met on the schematic: 78.6215 deg (at least 55) at ss_cold, pm_int2_slow met on the schematic: 70.4192 deg (at least 55) at ss_cold |
| stability_int2_ff_hot_low_supply | ff_hot_low_supply | within | fdm=7.576838e+06, phdm=-1.125730e+02, a0=6.527494e+01, fcm=2.149684e+06, phcm=-1.126643e+02, pm_dm_fast_deg=79.4364, pm_cm_fast_deg=76.7926, gbw_fast_mhz=32.9084, cm_bw_fast_mhz=3.81411, a0_fast_db=67.2053, out_cm_fast_v=0.910325, pm_fast_deg=76.7926, a0_db=67.2053, pm_dm_slow_deg=67.427, pm_cm_slow_deg=67.3357, gbw_slow_mhz=7.57684, cm_bw_slow_mhz=2.14968, a0_slow_db=65.2749, out_cm_slow_v=0.90281, pm_slow_deg=67.3357 | pm_int2_fast_margin met on the schematic: 76.7926 deg (at least 60) at ff_hot_low_supply, pm_int2_slow_margin met on the schematic: 67.3357 deg (at least 60) at ff_hot_low_supply, pm_int2_fast met on the schematic: 76.7926 deg (at least 55) at ff_hot_low_supply, pm_int2_slow met on the schematic: 67.3357 deg (at least 55) at ff_hot_low_supply |
| stability_int2_ss_rc_low | ss_rc_low | within | fdm=1.073565e+07, phdm=-1.099824e+02, a0=6.755203e+01, fcm=3.080046e+06, phcm=-1.113727e+02, pm_dm_fast_deg=75.4059, pm_cm_fast_deg=77.5017, gbw_fast_mhz=42.1016, cm_bw_fast_mhz=5.53337, a0_fast_db=69.6578, out_cm_fast_v=0.907674, pm_fast_deg=75.4059, a0_db=69.6578, pm_dm_slow_deg=70.0176, pm_cm_slow_deg=68.6273, gbw_slow_mhz=10.7356, cm_bw_slow_mhz=3.08005, a0_slow_db=67.552, out_cm_slow_v=0.902013, pm_slow_deg=68.6273 | pm_int2_fast_margin met on the schematic: 75.4059 deg (at least 60) at ss_rc_low, pm_int2_slow_margin met on the schematic: 68.6273 deg (at least 60) at ss_rc_low, pm_int2_fast met on the schematic: 75.4059 deg (at least 55) at ss_rc_low, pm_int2_slow met on the schematic: 68.6273 deg (at least 55) at ss_rc_low |
| stability_int2_ff_rc_high | ff_rc_high | within | fdm=5.831860e+06, phdm=-1.094677e+02, a0=6.536834e+01, fcm=1.682769e+06, phcm=-1.108640e+02, pm_dm_fast_deg=85.174, pm_cm_fast_deg=78.0483, gbw_fast_mhz=27.6956, cm_bw_fast_mhz=3.04941, a0_fast_db=67.8722, out_cm_fast_v=0.908974, pm_fast_deg=78.0483, a0_db=67.8722, pm_dm_slow_deg=70.5323, pm_cm_slow_deg=69.136, gbw_slow_mhz=5.83186, cm_bw_slow_mhz=1.68277, a0_slow_db=65.3683, out_cm_slow_v=0.902707, pm_slow_deg=69.136 | pm_int2_fast_margin met on the schematic: 78.0483 deg (at least 60) at ff_rc_high, pm_int2_slow_margin met on the schematic: 69.136 deg (at least 60) at ff_rc_high, pm_int2_fast met on the schematic: 78.0483 deg (at least 55) at ff_rc_high, pm_int2_slow met on the schematic: 69.136 deg (at least 55) at ff_rc_high |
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
| noise_ss_cold | ss_cold | within | offset_mv=3.1942749264e-02, noise_uv=2.5949296951e+01 | noise_corners met on the schematic: 25.9493 uV (at most 38) at ss_cold, noise_fast met on the schematic: 25.9493 uV (at most 60) at ss_cold |
| noise_ff_hot_low_supply | ff_hot_low_supply | within | offset_mv=2.9424327748e-02, noise_uv=3.2909295281e+01 | noise_corners met on the schematic: 32.9093 uV (at most 38) at ff_hot_low_supply, noise_fast met on the schematic: 32.9093 uV (at most 60) at ff_hot_low_supply |
| noise_ss_rc_low | ss_rc_low | within | offset_mv=4.2958862419e-02, noise_uv=2.4143636014e+01 | noise_corners met on the schematic: 24.14364 uV (at most 38) at ss_rc_low, noise_fast met on the schematic: 24.14364 uV (at most 60) at ss_rc_low |
| noise_ff_rc_high | ff_rc_high | within | offset_mv=1.8663419060e-02, noise_uv=3.4944459130e+01 | noise_corners met on the schematic: 34.94446 uV (at most 38) at ff_rc_high, noise_fast met on the schematic: 34.94446 uV (at most 60) at ff_rc_high |
