# Recorded runs outside CI

scripts/crossings.py generated this file from the runs of build/crossings/crossings.toml, a configuration it writes with the [spice], [library] and [[cell]] tables of signoff/sapct.toml. The runs record the design of commit ab620dc. Each case is one `signoff sim`, and its records are in build/signoff/crossings.sim.CASE. Run `make crossings` to record them again.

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
| wakeup_phase0 | tt | within | x1_hi=3.108651e-01, x1_lo=-5.348011e-02, x2_hi=1.299277e-01, x2_lo=-4.994219e-02, peak_v=3.1086510000e-01, t_ready=1.832664e-06, x1_start=-1.263196e-02, x2_start=-1.252077e-02, start_state_mv=1.2631960000e+01, enable_s=1e-6, wake_time_us=0.4648, cm_error_mv=0.601, mean_error_pct=0.080, vcm_settled_v=0.89975, vcm_error_mv=0.560, ready_time_us=0.8326, ready_cm_error_mv=6.756, convert_time_us=0.8555, dac_edge_mean_ts=0.09963, dac_edge_spread_ps=1.824, dac_edge_skew_ps=39.890 | dac_edge_wake_spread met: 1.824 ps (at most 10) at tt, wake_start_state met: 12.63196 mV (at most 20) at tt, convert_time met: 0.8555 us (at most 1.2) at tt, wake_vcm_hold met: 0.56 mV (at most 5) at tt, wake_ready_cm met: 6.756 mV (at most 20) at tt, wake_time met: 0.4648 us (at most 4) at tt, wake_cm_error met: 0.601 mV (at most 20) at tt, wake_peak met: 0.3108651 V (at most 0.64) at tt, wake_mean_error met: 0.08 % (at most 2) at tt |
| wakeup_phase1 | tt | within | x1_hi=3.167340e-01, x1_lo=-3.952886e-02, x2_hi=1.305424e-01, x2_lo=-5.068556e-02, peak_v=3.1673400000e-01, t_ready=1.857071e-06, x1_start=-1.256562e-02, x2_start=-1.268388e-02, start_state_mv=1.2683880000e+01, enable_s=1.02441e-6, wake_time_us=0.5381, cm_error_mv=0.540, mean_error_pct=0.080, vcm_settled_v=0.89976, vcm_error_mv=0.671, ready_time_us=0.8331, ready_cm_error_mv=5.934, convert_time_us=0.9287, dac_edge_mean_ts=0.09963, dac_edge_spread_ps=2.211, dac_edge_skew_ps=39.244 | dac_edge_wake_spread met: 2.211 ps (at most 10) at tt, wake_start_state met: 12.68388 mV (at most 20) at tt, convert_time met: 0.9287 us (at most 1.2) at tt, wake_vcm_hold met: 0.671 mV (at most 5) at tt, wake_ready_cm met: 5.934 mV (at most 20) at tt, wake_time met: 0.5381 us (at most 4) at tt, wake_cm_error met: 0.54 mV (at most 20) at tt, wake_peak met: 0.316734 V (at most 0.64) at tt, wake_mean_error met: 0.08 % (at most 2) at tt |
| wakeup_phase2 | tt | within | x1_hi=2.776850e-01, x1_lo=-3.954449e-02, x2_hi=1.193384e-01, x2_lo=-4.352297e-02, peak_v=2.7768500000e-01, t_ready=1.881511e-06, x1_start=-1.269416e-02, x2_start=-1.255749e-02, start_state_mv=1.2694160000e+01, enable_s=1.04883e-6, wake_time_us=0.5137, cm_error_mv=0.435, mean_error_pct=0.080, vcm_settled_v=0.89976, vcm_error_mv=0.675, ready_time_us=0.8337, ready_cm_error_mv=4.681, convert_time_us=0.9043, dac_edge_mean_ts=0.09963, dac_edge_spread_ps=2.030, dac_edge_skew_ps=39.845 | dac_edge_wake_spread met: 2.03 ps (at most 10) at tt, wake_start_state met: 12.69416 mV (at most 20) at tt, convert_time met: 0.9043 us (at most 1.2) at tt, wake_vcm_hold met: 0.675 mV (at most 5) at tt, wake_ready_cm met: 4.681 mV (at most 20) at tt, wake_time met: 0.5137 us (at most 4) at tt, wake_cm_error met: 0.435 mV (at most 20) at tt, wake_peak met: 0.277685 V (at most 0.64) at tt, wake_mean_error met: 0.08 % (at most 2) at tt |
| wakeup_phase3 | tt | within | x1_hi=3.544378e-01, x1_lo=-5.856662e-02, x2_hi=1.589806e-01, x2_lo=-5.608374e-02, peak_v=3.5443780000e-01, t_ready=1.905886e-06, x1_start=-1.260253e-02, x2_start=-1.264582e-02, start_state_mv=1.2645820000e+01, enable_s=1.07324e-6, wake_time_us=0.4893, cm_error_mv=0.507, mean_error_pct=0.080, vcm_settled_v=0.89976, vcm_error_mv=0.655, ready_time_us=0.8337, ready_cm_error_mv=5.364, convert_time_us=0.8799, dac_edge_mean_ts=0.09963, dac_edge_spread_ps=1.865, dac_edge_skew_ps=39.414 | dac_edge_wake_spread met: 1.865 ps (at most 10) at tt, wake_start_state met: 12.64582 mV (at most 20) at tt, convert_time met: 0.8799 us (at most 1.2) at tt, wake_vcm_hold met: 0.655 mV (at most 5) at tt, wake_ready_cm met: 5.364 mV (at most 20) at tt, wake_time met: 0.4893 us (at most 4) at tt, wake_cm_error met: 0.507 mV (at most 20) at tt, wake_peak met: 0.3544378 V (at most 0.64) at tt, wake_mean_error met: 0.08 % (at most 2) at tt |
| wakeup_full_scale | tt | not judged | x1_hi=3.977721e-01, x1_lo=-4.392300e-02, x2_hi=1.247630e+00, x2_lo=-1.619656e-02, peak_v=1.2476300000e+00, t_ready=1.832657e-06, x1_start=-1.269364e-02, x2_start=-1.251738e-02, start_state_mv=1.2693640000e+01, enable_s=1e-6, wake_time_us=0.4648, cm_error_mv=0.648, mean_error_pct=1.484, vcm_settled_v=0.89976, vcm_error_mv=0.394, ready_time_us=0.8326, ready_cm_error_mv=7.013 | listed, not judged: the wake-up rows are stated at a -6 dBFS DC input, and a full-scale DC input lies beyond the largest DC input that converts (the Overload page, DC input) |
| wakeup_from_ground | tt | within | x1_hi=3.070168e-01, x1_lo=-5.432824e-02, x2_hi=1.261434e-01, x2_lo=-5.347486e-02, peak_v=3.0701680000e-01, t_ready=1.832724e-06, x1_start=-1.268045e-02, x2_start=-1.255949e-02, start_state_mv=1.2680450000e+01, enable_s=1e-6, wake_time_us=0.5625, cm_error_mv=0.711, mean_error_pct=0.080, vcm_settled_v=0.89976, vcm_error_mv=0.566, ready_time_us=0.8326, ready_cm_error_mv=13.811, convert_time_us=0.8555, dac_edge_mean_ts=0.09963, dac_edge_spread_ps=1.623, dac_edge_skew_ps=39.776 | dac_edge_wake_spread met: 1.623 ps (at most 10) at tt, wake_start_state met: 12.68045 mV (at most 20) at tt, convert_time met: 0.8555 us (at most 1.2) at tt, wake_vcm_hold met: 0.566 mV (at most 5) at tt, wake_ready_cm met: 13.811 mV (at most 20) at tt, wake_time met: 0.5625 us (at most 4) at tt, wake_cm_error met: 0.711 mV (at most 20) at tt, wake_peak met: 0.3070168 V (at most 0.64) at tt, wake_mean_error met: 0.08 % (at most 2) at tt |
| wakeup_from_supply | tt | within | x1_hi=3.115724e-01, x1_lo=-5.347844e-02, x2_hi=1.296454e-01, x2_lo=-5.180502e-02, peak_v=3.1157240000e-01, t_ready=1.832673e-06, x1_start=-1.264790e-02, x2_start=-1.251403e-02, start_state_mv=1.2647900000e+01, enable_s=1e-6, wake_time_us=0.5625, cm_error_mv=0.578, mean_error_pct=0.080, vcm_settled_v=0.89976, vcm_error_mv=0.557, ready_time_us=0.8326, ready_cm_error_mv=6.099, convert_time_us=0.8555, dac_edge_mean_ts=0.09963, dac_edge_spread_ps=1.864, dac_edge_skew_ps=39.357 | dac_edge_wake_spread met: 1.864 ps (at most 10) at tt, wake_start_state met: 12.6479 mV (at most 20) at tt, convert_time met: 0.8555 us (at most 1.2) at tt, wake_vcm_hold met: 0.557 mV (at most 5) at tt, wake_ready_cm met: 6.099 mV (at most 20) at tt, wake_time met: 0.5625 us (at most 4) at tt, wake_cm_error met: 0.578 mV (at most 20) at tt, wake_peak met: 0.3115724 V (at most 0.64) at tt, wake_mean_error met: 0.08 % (at most 2) at tt |
| swing_fast_ss_cold | ss_cold | within | t_ready=1.036897e-06, x1_hi=3.544236e-01, x1_lo=-3.426631e-01, x2_hi=1.554232e-01, x2_lo=-1.134208e-01, x1_peak_v=3.5442360000e-01, x2_peak_v=1.5542320000e-01, window_start_s=7.2869E-06, tone_gain=1.00033, dac_edge_mean_ts=0.12082, dac_edge_spread_ps=4.466, dac_edge_skew_ps=51.415 | dac_edge_swing_spread met: 4.466 ps (at most 10) at ss_cold, swing_fast_int1 met: 0.3544236 V (at most 0.64) at ss_cold, swing_fast_int2 met: 0.1554232 V (at most 0.64) at ss_cold, tone_gain met: 1.00033 (at least 0.97, at most 1.03) at ss_cold |
| swing_fast_ff_hot_low_supply | ff_hot_low_supply | within | t_ready=1.100379e-06, x1_hi=2.980942e-01, x1_lo=-3.444400e-01, x2_hi=1.194537e-01, x2_lo=-1.149591e-01, x1_peak_v=3.4444000000e-01, x2_peak_v=1.1945370000e-01, window_start_s=7.35038E-06, tone_gain=0.99968, dac_edge_mean_ts=0.09792, dac_edge_spread_ps=2.727, dac_edge_skew_ps=32.267 | dac_edge_swing_spread met: 2.727 ps (at most 10) at ff_hot_low_supply, swing_fast_int1 met: 0.34444 V (at most 0.64) at ff_hot_low_supply, swing_fast_int2 met: 0.1194537 V (at most 0.64) at ff_hot_low_supply, tone_gain met: 0.99968 (at least 0.97, at most 1.03) at ff_hot_low_supply |
| swing_fast_ss_rc_low | ss_rc_low | within | t_ready=8.568300e-07, x1_hi=4.198714e-01, x1_lo=-4.383245e-01, x2_hi=2.327527e-01, x2_lo=-2.234299e-01, x1_peak_v=4.3832450000e-01, x2_peak_v=2.3275270000e-01, window_start_s=7.10683E-06, tone_gain=1.00013, dac_edge_mean_ts=0.11046, dac_edge_spread_ps=4.693, dac_edge_skew_ps=45.483 | dac_edge_swing_spread met: 4.693 ps (at most 10) at ss_rc_low, swing_fast_int1 met: 0.4383245 V (at most 0.64) at ss_rc_low, swing_fast_int2 met: 0.2327527 V (at most 0.64) at ss_rc_low, tone_gain met: 1.00013 (at least 0.97, at most 1.03) at ss_rc_low |
| swing_fast_ff_rc_high | ff_rc_high | within | t_ready=1.317070e-06, x1_hi=2.870249e-01, x1_lo=-2.790585e-01, x2_hi=1.036642e-01, x2_lo=-5.653831e-02, x1_peak_v=2.8702490000e-01, x2_peak_v=1.0366420000e-01, window_start_s=7.56707E-06, tone_gain=0.99915, dac_edge_mean_ts=0.09787, dac_edge_spread_ps=4.345, dac_edge_skew_ps=32.661 | dac_edge_swing_spread met: 4.345 ps (at most 10) at ff_rc_high, swing_fast_int1 met: 0.2870249 V (at most 0.64) at ff_rc_high, swing_fast_int2 met: 0.1036642 V (at most 0.64) at ff_rc_high, tone_gain met: 0.99915 (at least 0.97, at most 1.03) at ff_rc_high |
| wakeup_ss_cold | ss_cold | within | x1_hi=3.213261e-01, x1_lo=-5.990785e-02, x2_hi=1.327989e-01, x2_lo=-6.413987e-02, peak_v=3.2132610000e-01, t_ready=1.836810e-06, x1_start=-1.205341e-02, x2_start=-1.168336e-02, start_state_mv=1.2053410000e+01, enable_s=1e-6, wake_time_us=0.4648, cm_error_mv=0.874, mean_error_pct=0.078, vcm_settled_v=0.89945, vcm_error_mv=0.501, ready_time_us=0.8374, ready_cm_error_mv=10.360, convert_time_us=0.8555, dac_edge_mean_ts=0.12084, dac_edge_spread_ps=4.429, dac_edge_skew_ps=48.608 | dac_edge_wake_spread met: 4.429 ps (at most 10) at ss_cold, wake_start_state met: 12.05341 mV (at most 20) at ss_cold, convert_time met: 0.8555 us (at most 1.2) at ss_cold, wake_vcm_hold met: 0.501 mV (at most 5) at ss_cold, wake_ready_cm met: 10.36 mV (at most 20) at ss_cold, wake_time met: 0.4648 us (at most 4) at ss_cold, wake_cm_error met: 0.874 mV (at most 20) at ss_cold, wake_peak met: 0.3213261 V (at most 0.64) at ss_cold, wake_mean_error met: 0.078 % (at most 2) at ss_cold |
| wakeup_ff_hot_low_supply | ff_hot_low_supply | within | x1_hi=3.458551e-01, x1_lo=-5.182702e-02, x2_hi=1.558621e-01, x2_lo=-4.799218e-02, peak_v=3.4585510000e-01, t_ready=1.900424e-06, x1_start=-1.274502e-02, x2_start=-1.216296e-02, start_state_mv=1.2745020000e+01, enable_s=1e-6, wake_time_us=0.5625, cm_error_mv=0.534, mean_error_pct=0.082, vcm_settled_v=0.90035, vcm_error_mv=0.611, ready_time_us=0.9009, ready_cm_error_mv=6.914, convert_time_us=0.9531, dac_edge_mean_ts=0.09792, dac_edge_spread_ps=2.601, dac_edge_skew_ps=32.234 | dac_edge_wake_spread met: 2.601 ps (at most 10) at ff_hot_low_supply, wake_start_state met: 12.74502 mV (at most 20) at ff_hot_low_supply, convert_time met: 0.9531 us (at most 1.2) at ff_hot_low_supply, wake_vcm_hold met: 0.611 mV (at most 5) at ff_hot_low_supply, wake_ready_cm met: 6.914 mV (at most 20) at ff_hot_low_supply, wake_time met: 0.5625 us (at most 4) at ff_hot_low_supply, wake_cm_error met: 0.534 mV (at most 20) at ff_hot_low_supply, wake_peak met: 0.3458551 V (at most 0.64) at ff_hot_low_supply, wake_mean_error met: 0.082 % (at most 2) at ff_hot_low_supply |
| wakeup_ss_rc_low | ss_rc_low | within | x1_hi=4.377669e-01, x1_lo=-1.324597e-01, x2_hi=2.403533e-01, x2_lo=-1.101137e-01, peak_v=4.3776690000e-01, t_ready=1.656820e-06, x1_start=-1.158508e-02, x2_start=-1.114344e-02, start_state_mv=1.1585080000e+01, enable_s=1e-6, wake_time_us=0.4648, cm_error_mv=0.829, mean_error_pct=0.071, vcm_settled_v=0.89935, vcm_error_mv=0.644, ready_time_us=0.6574, ready_cm_error_mv=9.942, convert_time_us=0.6602, dac_edge_mean_ts=0.11046, dac_edge_spread_ps=5.222, dac_edge_skew_ps=43.454 | dac_edge_wake_spread met: 5.222 ps (at most 10) at ss_rc_low, wake_start_state met: 11.58508 mV (at most 20) at ss_rc_low, convert_time met: 0.6602 us (at most 1.2) at ss_rc_low, wake_vcm_hold met: 0.644 mV (at most 5) at ss_rc_low, wake_ready_cm met: 9.942 mV (at most 20) at ss_rc_low, wake_time met: 0.4648 us (at most 4) at ss_rc_low, wake_cm_error met: 0.829 mV (at most 20) at ss_rc_low, wake_peak met: 0.4377669 V (at most 0.64) at ss_rc_low, wake_mean_error met: 0.071 % (at most 2) at ss_rc_low |
| wakeup_ff_rc_high | ff_rc_high | within | x1_hi=2.504967e-01, x1_lo=-4.494763e-02, x2_hi=9.903124e-02, x2_lo=-1.988244e-02, peak_v=2.5049670000e-01, t_ready=2.117088e-06, x1_start=-1.282289e-02, x2_start=-1.232072e-02, start_state_mv=1.2822890000e+01, enable_s=1e-6, wake_time_us=0.7578, cm_error_mv=0.683, mean_error_pct=0.695, vcm_settled_v=0.89991, vcm_error_mv=0.541, ready_time_us=1.1175, ready_cm_error_mv=5.753, convert_time_us=1.1484, dac_edge_mean_ts=0.09787, dac_edge_spread_ps=4.074, dac_edge_skew_ps=32.745 | dac_edge_wake_spread met: 4.074 ps (at most 10) at ff_rc_high, wake_start_state met: 12.82289 mV (at most 20) at ff_rc_high, convert_time met: 1.1484 us (at most 1.2) at ff_rc_high, wake_vcm_hold met: 0.541 mV (at most 5) at ff_rc_high, wake_ready_cm met: 5.753 mV (at most 20) at ff_rc_high, wake_time met: 0.7578 us (at most 4) at ff_rc_high, wake_cm_error met: 0.683 mV (at most 20) at ff_rc_high, wake_peak met: 0.2504967 V (at most 0.64) at ff_rc_high, wake_mean_error met: 0.695 % (at most 2) at ff_rc_high |
| startup_ss_cold | ss_cold | within | vfinal=1.699974e+00, ifast=8.507152e-06, iout2=8.507171e-06, isupply=-2.593195e-05, ioff=1.562056e-09, islow=2.128276e-06, tsettle=1.333329e-06, tready=1.834782e-06, treadyslow=1.831945e-06, readyoff=1.265791e-09, start_time_us=0.333329, ready_time_us=0.834782, ready_margin_us=0.501453, ready_slow_us=0.831945, ready_off_v=1.26579E-09, ib_fast_ua=8.50715, ib_slow_ua=2.12828, ib_match_pct=0.000223341, bias_current_ua=8.91763, off_current_ua=-0.00156206, iramp=8.505847e-06, iramplong=8.505847e-06, ramp_ratio=0.999847, ramp_1ms_ratio=0.999847 | ready_time met: 0.834782 us (at most 3) at ss_cold, ready_time_slow met: 0.831945 us (at most 3) at ss_cold, ready_after_bias met: 0.501453 us (at least 0.3) at ss_cold, bias_ramp_start_1ms met: 0.999847 (at least 0.95, at most 1.05) at ss_cold, bias_start_time met: 0.333329 us (at most 2) at ss_cold, bias_ramp_start met: 0.999847 (at least 0.95, at most 1.05) at ss_cold |
| startup_ff_hot_low_supply | ff_hot_low_supply | within | vfinal=1.699967e+00, ifast=1.096079e-05, iout2=1.096117e-05, isupply=-3.340085e-05, ioff=-3.781820e-09, islow=2.742784e-06, tsettle=1.330913e-06, tready=1.898809e-06, treadyslow=1.895757e-06, readyoff=2.873052e-09, start_time_us=0.330913, ready_time_us=0.898809, ready_margin_us=0.567896, ready_slow_us=0.895757, ready_off_v=2.87305E-09, ib_fast_ua=10.9608, ib_slow_ua=2.74278, ib_match_pct=0.0034669, bias_current_ua=11.4789, off_current_ua=0.00378182, iramp=1.095775e-05, iramplong=1.095775e-05, ramp_ratio=0.999723, ramp_1ms_ratio=0.999723 | ready_time met: 0.898809 us (at most 3) at ff_hot_low_supply, ready_time_slow met: 0.895757 us (at most 3) at ff_hot_low_supply, ready_after_bias met: 0.567896 us (at least 0.3) at ff_hot_low_supply, bias_ramp_start_1ms met: 0.999723 (at least 0.95, at most 1.05) at ff_hot_low_supply, bias_start_time met: 0.330913 us (at most 2) at ff_hot_low_supply, bias_ramp_start met: 0.999723 (at least 0.95, at most 1.05) at ff_hot_low_supply |
| startup_ss_rc_low | ss_rc_low | within | vfinal=1.699967e+00, ifast=1.098599e-05, iout2=1.098587e-05, isupply=-3.337315e-05, ioff=9.751919e-11, islow=2.749340e-06, tsettle=1.296975e-06, tready=1.654772e-06, treadyslow=1.651880e-06, readyoff=1.261358e-09, start_time_us=0.296975, ready_time_us=0.654772, ready_margin_us=0.357797, ready_slow_us=0.65188, ready_off_v=1.26136E-09, ib_fast_ua=10.986, ib_slow_ua=2.74934, ib_match_pct=-0.0010923, bias_current_ua=11.4013, off_current_ua=-9.75192E-05, iramp=1.098732e-05, iramplong=1.098732e-05, ramp_ratio=1.00012, ramp_1ms_ratio=1.00012 | ready_time met: 0.654772 us (at most 3) at ss_rc_low, ready_time_slow met: 0.65188 us (at most 3) at ss_rc_low, ready_after_bias met: 0.357797 us (at least 0.3) at ss_rc_low, bias_ramp_start_1ms met: 1.00012 (at least 0.95, at most 1.05) at ss_rc_low, bias_start_time met: 0.296975 us (at most 2) at ss_rc_low, bias_ramp_start met: 1.00012 (at least 0.95, at most 1.05) at ss_rc_low |
| startup_ff_rc_high | ff_rc_high | within | vfinal=1.899972e+00, ifast=9.101488e-06, iout2=9.101486e-06, isupply=-2.805857e-05, ioff=-4.367676e-09, islow=2.276823e-06, tsettle=1.357652e-06, tready=2.115852e-06, treadyslow=2.113537e-06, readyoff=2.965767e-09, start_time_us=0.357652, ready_time_us=1.11585, ready_margin_us=0.7582, ready_slow_us=1.11354, ready_off_v=2.96577E-09, ib_fast_ua=9.10149, ib_slow_ua=2.27682, ib_match_pct=-2.19744E-05, bias_current_ua=9.8556, off_current_ua=0.00436768, iramp=9.101163e-06, iramplong=9.101164e-06, ramp_ratio=0.999964, ramp_1ms_ratio=0.999964 | ready_time met: 1.11585 us (at most 3) at ff_rc_high, ready_time_slow met: 1.11354 us (at most 3) at ff_rc_high, ready_after_bias met: 0.7582 us (at least 0.3) at ff_rc_high, bias_ramp_start_1ms met: 0.999964 (at least 0.95, at most 1.05) at ff_rc_high, bias_start_time met: 0.357652 us (at most 2) at ff_rc_high, bias_ramp_start met: 0.999964 (at least 0.95, at most 1.05) at ff_rc_high |
| ota_ac_ss_cold | ss_cold | not judged | a0_db=66.3398, ugf=6.585101e+07, phase_ugf=-1.185577e+02, gbw_mhz=65.851, pm_deg=61.4423 | none |
| ota_ac_ff_hot_low_supply | ff_hot_low_supply | not judged | a0_db=62.8762, ugf=3.538985e+07, phase_ugf=-1.066465e+02, gbw_mhz=35.3899, pm_deg=73.3535 | none |
| ota_ac_ss_rc_low | ss_rc_low | not judged | a0_db=66.2402, ugf=5.490577e+07, phase_ugf=-1.108374e+02, gbw_mhz=54.9058, pm_deg=69.1626 | none |
| ota_ac_ff_rc_high | ff_rc_high | not judged | a0_db=63.3814, ugf=4.137402e+07, phase_ugf=-1.096108e+02, gbw_mhz=41.374, pm_deg=70.3892 | none |
| ota_start_ss_cold | ss_cold | within | cm_end=9.020229e-01, dm_end=-1.953790e-07, settle=6.140207e-07, start_lofast_cm_error_mv=7.5135, start_lofast_dm_mv=0.00132047, start_lofast_settle_us=0.649493, start_hifast_cm_error_mv=7.4572, start_hifast_dm_mv=2.14035E-05, start_hifast_settle_us=0.101305, start_loslow_cm_error_mv=2.0054, start_loslow_dm_mv=6.49896E-05, start_loslow_settle_us=0.665348, start_hislow_cm_error_mv=2.0229, start_hislow_dm_mv=0.000195379, start_hislow_settle_us=0.614021 | ota_start_lofast met: 7.5135 mV (at most 20) at ss_cold, ota_start_hifast met: 7.4572 mV (at most 20) at ss_cold, ota_start_loslow met: 2.0054 mV (at most 20) at ss_cold, ota_start_hislow met: 2.0229 mV (at most 20) at ss_cold |
| ota_start_ff_hot_low_supply | ff_hot_low_supply | within | cm_end=9.026443e-01, dm_end=-7.238341e-06, settle=7.869206e-07, start_lofast_cm_error_mv=9.2526, start_lofast_dm_mv=0.00273618, start_lofast_settle_us=0.699891, start_hifast_cm_error_mv=9.2021, start_hifast_dm_mv=0.017522, start_hifast_settle_us=0.154451, start_loslow_cm_error_mv=2.5766, start_loslow_dm_mv=0.00299085, start_loslow_settle_us=0.746692, start_hislow_cm_error_mv=2.6443, start_hislow_dm_mv=0.00723834, start_hislow_settle_us=0.786921 | ota_start_lofast met: 9.2526 mV (at most 20) at ff_hot_low_supply, ota_start_hifast met: 9.2021 mV (at most 20) at ff_hot_low_supply, ota_start_loslow met: 2.5766 mV (at most 20) at ff_hot_low_supply, ota_start_hislow met: 2.6443 mV (at most 20) at ff_hot_low_supply |
| ota_start_ss_rc_low | ss_rc_low | within | cm_end=9.019072e-01, dm_end=-4.869999e-07, settle=5.513601e-07, start_lofast_cm_error_mv=6.7559, start_lofast_dm_mv=0.000780361, start_lofast_settle_us=0.506086, start_hifast_cm_error_mv=6.7918, start_hifast_dm_mv=0.000357919, start_hifast_settle_us=0.20586, start_loslow_cm_error_mv=1.9051, start_loslow_dm_mv=0.000284011, start_loslow_settle_us=0.535645, start_hislow_cm_error_mv=1.9072, start_hislow_dm_mv=0.000487, start_hislow_settle_us=0.55136 | ota_start_lofast met: 6.7559 mV (at most 20) at ss_rc_low, ota_start_hifast met: 6.7918 mV (at most 20) at ss_rc_low, ota_start_loslow met: 1.9051 mV (at most 20) at ss_rc_low, ota_start_hislow met: 1.9072 mV (at most 20) at ss_rc_low |
| ota_start_ff_rc_high | ff_rc_high | within | cm_end=9.028709e-01, dm_end=-4.688577e-07, settle=1.034559e-06, start_lofast_cm_error_mv=10.0884, start_lofast_dm_mv=0.000648477, start_lofast_settle_us=0.884647, start_hifast_cm_error_mv=10.0385, start_hifast_dm_mv=0.000523542, start_hifast_settle_us=0.467873, start_loslow_cm_error_mv=2.8722, start_loslow_dm_mv=0.00369274, start_loslow_settle_us=0.934925, start_hislow_cm_error_mv=2.8709, start_hislow_dm_mv=0.000468858, start_hislow_settle_us=1.03456 | ota_start_lofast met: 10.0884 mV (at most 20) at ff_rc_high, ota_start_hifast met: 10.0385 mV (at most 20) at ff_rc_high, ota_start_loslow met: 2.8722 mV (at most 20) at ff_rc_high, ota_start_hislow met: 2.8709 mV (at most 20) at ff_rc_high |
| stability_int1_ss_cold | ss_cold | within | fdm=6.435833e+06, phdm=-1.056099e+02, a0=6.069432e+01, fcm=2.005998e+06, phcm=-1.112697e+02, pm_dm_fast_deg=84.0288, pm_cm_fast_deg=77.7726, gbw_fast_mhz=33.3432, cm_bw_fast_mhz=3.83156, a0_fast_db=65.7781, out_cm_fast_v=0.906036, pm_fast_deg=77.7726, a0_db=65.7781, pm_dm_slow_deg=74.3901, pm_cm_slow_deg=68.7303, gbw_slow_mhz=6.43583, cm_bw_slow_mhz=2.006, a0_slow_db=60.6943, out_cm_slow_v=0.901832, pm_slow_deg=68.7303, pm_deg=68.7303 | pm_int1_fast_margin met: 77.7726 deg (at least 60) at ss_cold, pm_int1_slow_margin met: 68.7303 deg (at least 60) at ss_cold, pm_int1_fast met: 77.7726 deg (at least 55) at ss_cold, pm_int1_slow met: 68.7303 deg (at least 55) at ss_cold |
| stability_int1_ff_hot_low_supply | ff_hot_low_supply | within | fdm=6.258445e+06, phdm=-1.106550e+02, a0=5.819465e+01, fcm=1.878786e+06, phcm=-1.142674e+02, pm_dm_fast_deg=83.8604, pm_cm_fast_deg=75.7387, gbw_fast_mhz=31.2437, cm_bw_fast_mhz=3.4387, a0_fast_db=63.2065, out_cm_fast_v=0.910318, pm_fast_deg=75.7387, a0_db=63.2065, pm_dm_slow_deg=69.345, pm_cm_slow_deg=65.7326, gbw_slow_mhz=6.25845, cm_bw_slow_mhz=1.87879, a0_slow_db=58.1947, out_cm_slow_v=0.902829, pm_slow_deg=65.7326, pm_deg=65.7326 | pm_int1_fast_margin met: 75.7387 deg (at least 60) at ff_hot_low_supply, pm_int1_slow_margin met: 65.7326 deg (at least 60) at ff_hot_low_supply, pm_int1_fast met: 75.7387 deg (at least 55) at ff_hot_low_supply, pm_int1_slow met: 65.7326 deg (at least 55) at ff_hot_low_supply |
| stability_int1_ss_rc_low | ss_rc_low | within | fdm=8.972594e+06, phdm=-1.083051e+02, a0=6.099478e+01, fcm=2.724844e+06, phcm=-1.135416e+02, pm_dm_fast_deg=76.1077, pm_cm_fast_deg=76.0732, gbw_fast_mhz=42.0194, cm_bw_fast_mhz=5.02592, a0_fast_db=65.8398, out_cm_fast_v=0.907673, pm_fast_deg=76.0732, a0_db=65.8398, pm_dm_slow_deg=71.6949, pm_cm_slow_deg=66.4584, gbw_slow_mhz=8.97259, cm_bw_slow_mhz=2.72484, a0_slow_db=60.9948, out_cm_slow_v=0.902017, pm_slow_deg=66.4584, pm_deg=66.4584 | pm_int1_fast_margin met: 76.0732 deg (at least 60) at ss_rc_low, pm_int1_slow_margin met: 66.4584 deg (at least 60) at ss_rc_low, pm_int1_fast met: 76.0732 deg (at least 55) at ss_rc_low, pm_int1_slow met: 66.4584 deg (at least 55) at ss_rc_low |
| stability_int1_ff_rc_high | ff_rc_high | within | fdm=4.823974e+06, phdm=-1.078272e+02, a0=5.819466e+01, fcm=1.464162e+06, phcm=-1.120375e+02, pm_dm_fast_deg=89.7743, pm_cm_fast_deg=77.5035, gbw_fast_mhz=26.7304, cm_bw_fast_mhz=2.73956, a0_fast_db=63.7056, out_cm_fast_v=0.908965, pm_fast_deg=77.5035, a0_db=63.7056, pm_dm_slow_deg=72.1728, pm_cm_slow_deg=67.9625, gbw_slow_mhz=4.82397, cm_bw_slow_mhz=1.46416, a0_slow_db=58.1947, out_cm_slow_v=0.902729, pm_slow_deg=67.9625, pm_deg=67.9625 | pm_int1_fast_margin met: 77.5035 deg (at least 60) at ff_rc_high, pm_int1_slow_margin met: 67.9625 deg (at least 60) at ff_rc_high, pm_int1_fast met: 77.5035 deg (at least 55) at ff_rc_high, pm_int1_slow met: 67.9625 deg (at least 55) at ff_rc_high |
| stability_int2_ss_cold | ss_cold | within | fdm=6.796950e+06, phdm=-1.089169e+02, a0=6.728719e+01, fcm=2.095658e+06, phcm=-1.106915e+02, pm_dm_fast_deg=77.3876, pm_cm_fast_deg=78.5349, gbw_fast_mhz=27.6843, cm_bw_fast_mhz=3.8975, a0_fast_db=69.5749, out_cm_fast_v=0.906038, pm_fast_deg=77.3876, a0_db=69.5749, pm_dm_slow_deg=71.0831, pm_cm_slow_deg=69.3085, gbw_slow_mhz=6.79695, cm_bw_slow_mhz=2.09566, a0_slow_db=67.2872, out_cm_slow_v=0.901827, pm_slow_deg=69.3085 | pm_int2_fast_margin met: 77.3876 deg (at least 60) at ss_cold, pm_int2_slow_margin met: 69.3085 deg (at least 60) at ss_cold, pm_int2_fast met: 77.3876 deg (at least 55) at ss_cold, pm_int2_slow met: 69.3085 deg (at least 55) at ss_cold |
| stability_int2_ff_hot_low_supply | ff_hot_low_supply | within | fdm=6.611067e+06, phdm=-1.145989e+02, a0=6.527480e+01, fcm=1.968938e+06, phcm=-1.138075e+02, pm_dm_fast_deg=75.7549, pm_cm_fast_deg=76.556, gbw_fast_mhz=26.5723, cm_bw_fast_mhz=3.50794, a0_fast_db=67.2057, out_cm_fast_v=0.910324, pm_fast_deg=75.7549, a0_db=67.2057, pm_dm_slow_deg=65.4011, pm_cm_slow_deg=66.1925, gbw_slow_mhz=6.61107, cm_bw_slow_mhz=1.96894, a0_slow_db=65.2748, out_cm_slow_v=0.90281, pm_slow_deg=65.4011 | pm_int2_fast_margin met: 75.7549 deg (at least 60) at ff_hot_low_supply, pm_int2_slow_margin met: 65.4011 deg (at least 60) at ff_hot_low_supply, pm_int2_fast met: 75.7549 deg (at least 55) at ff_hot_low_supply, pm_int2_slow met: 65.4011 deg (at least 55) at ff_hot_low_supply |
| stability_int2_ss_rc_low | ss_rc_low | within | fdm=9.415191e+06, phdm=-1.124156e+02, a0=6.755119e+01, fcm=2.837442e+06, phcm=-1.128948e+02, pm_dm_fast_deg=70.4381, pm_cm_fast_deg=76.8963, gbw_fast_mhz=35.0897, cm_bw_fast_mhz=5.12003, a0_fast_db=69.6577, out_cm_fast_v=0.907674, pm_fast_deg=70.4381, a0_db=69.6577, pm_dm_slow_deg=67.5844, pm_cm_slow_deg=67.1052, gbw_slow_mhz=9.41519, cm_bw_slow_mhz=2.83744, a0_slow_db=67.5512, out_cm_slow_v=0.902013, pm_slow_deg=67.1052 | pm_int2_fast_margin met: 70.4381 deg (at least 60) at ss_rc_low, pm_int2_slow_margin met: 67.1052 deg (at least 60) at ss_rc_low, pm_int2_fast met: 70.4381 deg (at least 55) at ss_rc_low, pm_int2_slow met: 67.1052 deg (at least 55) at ss_rc_low |
| stability_int2_ff_rc_high | ff_rc_high | within | fdm=5.104893e+06, phdm=-1.111444e+02, a0=6.536900e+01, fcm=1.535661e+06, phcm=-1.116072e+02, pm_dm_fast_deg=81.3304, pm_cm_fast_deg=78.2612, gbw_fast_mhz=22.4325, cm_bw_fast_mhz=2.7939, a0_fast_db=67.8731, out_cm_fast_v=0.90897, pm_fast_deg=78.2612, a0_db=67.8731, pm_dm_slow_deg=68.8556, pm_cm_slow_deg=68.3928, gbw_slow_mhz=5.10489, cm_bw_slow_mhz=1.53566, a0_slow_db=65.369, out_cm_slow_v=0.902708, pm_slow_deg=68.3928 | pm_int2_fast_margin met: 78.2612 deg (at least 60) at ff_rc_high, pm_int2_slow_margin met: 68.3928 deg (at least 60) at ff_rc_high, pm_int2_fast met: 78.2612 deg (at least 55) at ff_rc_high, pm_int2_slow met: 68.3928 deg (at least 55) at ff_rc_high |
| comparator_ss_cold | ss_cold | within | trip_v=1.230798e-02, comparator_trip_mv=1.2307980000e+01, supply=1.700000e+00, clock_edge=1.084219e-06, dac_edge=1.095853e-06, dac_edge_n=1.095681e-06, latch_edge=1.085798e-06, dp_edge=1.095589e-06, dn_edge=1.095728e-06, dac_rise=7.747216e-11, dac_fall=6.560991e-11, supply_current=-1.681066e-05, refp_current=-5.321920e-06, edge_10u_ns=1.1592600000e+01, edge_1m_ns=1.1593000000e+01, edge_100m_ns=1.1593600000e+01, edge_300m_ns=1.1594400000e+01, edge_mean_ts=1.1871641600e-01, edge_spread_ps=1.8000000001e+00, decision_1m_ns=2.5716000000e+00, edge_rise_fall_ps=8.1800000000e+01, dp_dn_skew_ps=1.3930000000e+02, dac_skew_ps=1.7220000000e+02, dac_slope_ns=7.7472160000e-02, idd_fast_ua=1.6810660000e+01, irefp_fast_ua=5.3219200000e+00 | dac_edge_time met: 0.1187164 (at least 0.07, at most 0.13) at ss_cold, dac_edge_spread met: 1.8 ps (at most 20) at ss_cold, comparator_decision met: 2.5716 ns (at most 3) at ss_cold |
| comparator_ff_hot_low_supply | ff_hot_low_supply | within | trip_v=2.051289e-02, comparator_trip_mv=2.0512890000e+01, supply=1.700000e+00, clock_edge=1.084219e-06, dac_edge=1.093649e-06, dac_edge_n=1.093496e-06, latch_edge=1.085393e-06, dp_edge=1.093441e-06, dn_edge=1.093568e-06, dac_rise=4.415340e-11, dac_fall=5.617580e-11, supply_current=-1.777337e-05, refp_current=-4.878364e-06, edge_10u_ns=9.3815000000e+00, edge_1m_ns=9.3818000000e+00, edge_100m_ns=9.3832500000e+00, edge_300m_ns=9.3818500000e+00, edge_mean_ts=9.6072704000e-02, edge_spread_ps=1.7500000000e+00, decision_1m_ns=1.5383000000e+00, edge_rise_fall_ps=9.6300000000e+01, dp_dn_skew_ps=1.2700000000e+02, dac_skew_ps=1.5300000000e+02, dac_slope_ns=5.6175800000e-02, idd_fast_ua=1.7773370000e+01, irefp_fast_ua=4.8783640000e+00 | dac_edge_time met: 0.0960727 (at least 0.07, at most 0.13) at ff_hot_low_supply, dac_edge_spread met: 1.75 ps (at most 20) at ff_hot_low_supply, comparator_decision met: 1.5383 ns (at most 3) at ff_hot_low_supply |
| comparator_ss_rc_low | ss_rc_low | within | trip_v=1.230669e-02, comparator_trip_mv=1.2306690000e+01, supply=1.700000e+00, clock_edge=1.084219e-06, dac_edge=1.094848e-06, dac_edge_n=1.094676e-06, latch_edge=1.085798e-06, dp_edge=1.094584e-06, dn_edge=1.094723e-06, dac_rise=7.702381e-11, dac_fall=6.545775e-11, supply_current=-1.665790e-05, refp_current=-5.956582e-06, edge_10u_ns=1.0585350000e+01, edge_1m_ns=1.0586200000e+01, edge_100m_ns=1.0586650000e+01, edge_300m_ns=1.0587800000e+01, edge_mean_ts=1.0840576000e-01, edge_spread_ps=2.4500000000e+00, decision_1m_ns=2.5721000000e+00, edge_rise_fall_ps=8.2400000000e+01, dp_dn_skew_ps=1.3910000000e+02, dac_skew_ps=1.7210000000e+02, dac_slope_ns=7.7023810000e-02, idd_fast_ua=1.6657900000e+01, irefp_fast_ua=5.9565820000e+00 | dac_edge_time met: 0.1084058 (at least 0.07, at most 0.13) at ss_rc_low, dac_edge_spread met: 2.45 ps (at most 20) at ss_rc_low, comparator_decision met: 2.5721 ns (at most 3) at ss_rc_low |
| comparator_ff_rc_high | ff_rc_high | within | trip_v=2.037667e-02, comparator_trip_mv=2.0376670000e+01, supply=1.900000e+00, clock_edge=1.084219e-06, dac_edge=1.093636e-06, dac_edge_n=1.093532e-06, latch_edge=1.085220e-06, dp_edge=1.093478e-06, dn_edge=1.093580e-06, dac_rise=4.803521e-11, dac_fall=4.263976e-11, supply_current=-2.062338e-05, refp_current=-4.523302e-06, edge_10u_ns=9.3889500000e+00, edge_1m_ns=9.3894000000e+00, edge_100m_ns=9.3961000000e+00, edge_300m_ns=9.3898500000e+00, edge_mean_ts=9.6164608000e-02, edge_spread_ps=7.1500000000e+00, decision_1m_ns=1.3284000000e+00, edge_rise_fall_ps=5.4300000000e+01, dp_dn_skew_ps=1.0230000000e+02, dac_skew_ps=1.0460000000e+02, dac_slope_ns=4.8035210000e-02, idd_fast_ua=2.0623380000e+01, irefp_fast_ua=4.5233020000e+00 | dac_edge_time met: 0.09616461 (at least 0.07, at most 0.13) at ff_rc_high, dac_edge_spread met: 7.15 ps (at most 20) at ff_rc_high, comparator_decision met: 1.3284 ns (at most 3) at ff_rc_high |
| comparator_slow_ss_cold | ss_cold | within | trip_v=1.232690e-02, comparator_trip_mv=1.2326900000e+01, supply=1.700000e+00, clock_edge=1.963126e-06, dac_edge=2.001166e-06, supply_current=-8.297908e-06, edge_slow_mean_ts=9.7277120000e-02, edge_slow_spread_ps=8.3500000000e+01, idd_slow_ua=8.2979080000e+00 | dac_edge_time_slow met: 0.09727712 (at least 0.07, at most 0.13) at ss_cold |
| comparator_slow_ff_hot_low_supply | ff_hot_low_supply | outside | trip_v=2.047999e-02, comparator_trip_mv=2.0479990000e+01, supply=1.700000e+00, clock_edge=1.963126e-06, dac_edge=2.002100e-06, supply_current=-7.994300e-06, edge_slow_mean_ts=8.4960089600e-01, edge_slow_spread_ps=7.8125040000e+05, idd_slow_ua=7.9943000000e+00 | dac_edge_time_slow missed: 0.8496009 (at least 0.07, at most 0.13) at ff_hot_low_supply |
| comparator_slow_ss_rc_low | ss_rc_low | within | trip_v=1.232366e-02, comparator_trip_mv=1.2323660000e+01, supply=1.700000e+00, clock_edge=1.963126e-06, dac_edge=1.995258e-06, supply_current=-8.029317e-06, edge_slow_mean_ts=8.2152960000e-02, edge_slow_spread_ps=8.2000000000e+01, idd_slow_ua=8.0293170000e+00 | dac_edge_time_slow met: 0.08215296 (at least 0.07, at most 0.13) at ss_rc_low |
| comparator_slow_ff_rc_high | ff_rc_high | within | trip_v=2.037292e-02, comparator_trip_mv=2.0372920000e+01, supply=1.900000e+00, clock_edge=1.963126e-06, dac_edge=2.006934e-06, supply_current=-1.129564e-05, edge_slow_mean_ts=1.1209401600e-01, edge_slow_spread_ps=5.1000000000e+01, idd_slow_ua=1.1295640000e+01 | dac_edge_time_slow met: 0.112094 (at least 0.07, at most 0.13) at ff_rc_high |
| dac_ron_ss_cold | ss_cold | within | ron1_ohm=2.1501118372e+02, ron2_ohm=5.3618770826e+02 | dac_ron_int1 met: 215.0112 ohm (at most 256) at ss_cold, dac_ron_int2 met: 536.1877 ohm (at most 600) at ss_cold |
| dac_ron_ff_hot_low_supply | ff_hot_low_supply | within | ron1_ohm=1.8885498015e+02, ron2_ohm=4.8295410539e+02 | dac_ron_int1 met: 188.855 ohm (at most 256) at ff_hot_low_supply, dac_ron_int2 met: 482.9541 ohm (at most 600) at ff_hot_low_supply |
| dac_ron_ss_rc_low | ss_rc_low | within | ron1_ohm=2.1501118372e+02, ron2_ohm=5.3618770826e+02 | dac_ron_int1 met: 215.0112 ohm (at most 256) at ss_rc_low, dac_ron_int2 met: 536.1877 ohm (at most 600) at ss_rc_low |
| dac_ron_ff_rc_high | ff_rc_high | within | ron1_ohm=1.4606126437e+02, ron2_ohm=3.7091111475e+02 | dac_ron_int1 met: 146.0613 ohm (at most 256) at ff_rc_high, dac_ron_int2 met: 370.9111 ohm (at most 600) at ff_rc_high |
| vcm_ss_cold | ss_cold | within | vmid=8.994576e-01, iref=-2.068394e-06, irefoff=3.999856e-13, irefnoff=-5.000028e-13, vcm_error_mv=-0.5424, ref_current_ua=2.06839, off_current_na=0.000899988 | vcm_accuracy met: -0.5424 mV (at least -5, at most 5) at ss_cold |
| vcm_ff_hot_low_supply | ff_hot_low_supply | within | vmid=9.003571e-01, iref=-1.893167e-06, irefoff=1.528860e-12, irefnoff=-1.031307e-12, vcm_error_mv=0.3571, ref_current_ua=1.89317, off_current_na=0.00256017 | vcm_accuracy met: 0.3571 mV (at least -5, at most 5) at ff_hot_low_supply |
| vcm_ss_rc_low | ss_rc_low | within | vmid=8.993640e-01, iref=-2.420986e-06, irefoff=4.000134e-13, irefnoff=-4.999959e-13, vcm_error_mv=-0.636, ref_current_ua=2.42099, off_current_na=0.000900009 | vcm_accuracy met: -0.636 mV (at least -5, at most 5) at ss_rc_low |
| vcm_ff_rc_high | ff_rc_high | within | vmid=8.999146e-01, iref=-1.666038e-06, irefoff=1.841943e-12, irefnoff=-1.031307e-12, vcm_error_mv=-0.0854, ref_current_ua=1.66604, off_current_na=0.00287325 | vcm_accuracy met: -0.0854 mV (at least -5, at most 5) at ff_rc_high |
| noise_ss_cold | ss_cold | within | offset_mv=3.3147249382e-02, noise_uv=2.5948649488e+01 | noise_corners met: 25.94865 uV (at most 38) at ss_cold, noise_fast met: 25.94865 uV (at most 60) at ss_cold |
| noise_ff_hot_low_supply | ff_hot_low_supply | within | offset_mv=2.9203790881e-02, noise_uv=3.2909376177e+01 | noise_corners met: 32.90938 uV (at most 38) at ff_hot_low_supply, noise_fast met: 32.90938 uV (at most 60) at ff_hot_low_supply |
| noise_ss_rc_low | ss_rc_low | within | offset_mv=4.4580464367e-02, noise_uv=2.4143158566e+01 | noise_corners met: 24.14316 uV (at most 38) at ss_rc_low, noise_fast met: 24.14316 uV (at most 60) at ss_rc_low |
| noise_ff_rc_high | ff_rc_high | within | offset_mv=1.8404772773e-02, noise_uv=3.4943920388e+01 | noise_corners met: 34.94392 uV (at most 38) at ff_rc_high, noise_fast met: 34.94392 uV (at most 60) at ff_rc_high |
