# Recorded runs outside CI

scripts/crossings.py generated this file from the runs of build/crossings/crossings.toml, a configuration it writes with the [spice], [library] and [[cell]] tables of signoff/sapct.toml. The runs record the design of commit 903b007. Each case is one `signoff sim`, and its records are in build/signoff/crossings.sim.CASE. Run `make crossings` to record them again.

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
| wakeup_phase0 | tt | within | x1_hi=3.599327e-01, x1_lo=-5.331583e-02, x2_hi=1.577808e-01, x2_lo=-6.202376e-02, peak_v=3.5993270000e-01, t_ready=1.832658e-06, x1_start=-1.270866e-02, x2_start=-1.253035e-02, start_state_mv=1.2708660000e+01, enable_s=1e-6, wake_time_us=0.4648, cm_error_mv=0.743, mean_error_pct=0.861, vcm_settled_v=0.89976, vcm_error_mv=0.545, ready_time_us=0.8326, ready_cm_error_mv=6.811, convert_time_us=0.8555, dac_edge_mean_ts=0.09960, dac_edge_spread_ps=3.222, dac_edge_skew_ps=34.954 | dac_edge_wake_spread met: 3.222 ps (at most 10) at tt, wake_start_state met: 12.70866 mV (at most 20) at tt, convert_time met: 0.8555 us (at most 1.2) at tt, wake_vcm_hold met: 0.545 mV (at most 5) at tt, wake_ready_cm met: 6.811 mV (at most 20) at tt, wake_time met: 0.4648 us (at most 4) at tt, wake_cm_error met: 0.743 mV (at most 20) at tt, wake_peak met: 0.3599327 V (at most 0.64) at tt, wake_mean_error met: 0.861 % (at most 2) at tt |
| wakeup_phase1 | tt | within | x1_hi=3.172955e-01, x1_lo=-3.953103e-02, x2_hi=1.233606e-01, x2_lo=-5.722843e-02, peak_v=3.1729550000e-01, t_ready=1.857073e-06, x1_start=-1.258145e-02, x2_start=-1.265091e-02, start_state_mv=1.2650910000e+01, enable_s=1.02441e-6, wake_time_us=0.5381, cm_error_mv=0.718, mean_error_pct=0.861, vcm_settled_v=0.89976, vcm_error_mv=0.551, ready_time_us=0.8331, ready_cm_error_mv=6.011, convert_time_us=0.9287, dac_edge_mean_ts=0.09960, dac_edge_spread_ps=2.741, dac_edge_skew_ps=33.531 | dac_edge_wake_spread met: 2.741 ps (at most 10) at tt, wake_start_state met: 12.65091 mV (at most 20) at tt, convert_time met: 0.9287 us (at most 1.2) at tt, wake_vcm_hold met: 0.551 mV (at most 5) at tt, wake_ready_cm met: 6.011 mV (at most 20) at tt, wake_time met: 0.5381 us (at most 4) at tt, wake_cm_error met: 0.718 mV (at most 20) at tt, wake_peak met: 0.3172955 V (at most 0.64) at tt, wake_mean_error met: 0.861 % (at most 2) at tt |
| wakeup_phase2 | tt | within | x1_hi=2.817267e-01, x1_lo=-3.956755e-02, x2_hi=1.125622e-01, x2_lo=-5.405801e-02, peak_v=2.8172670000e-01, t_ready=1.881505e-06, x1_start=-1.265671e-02, x2_start=-1.250074e-02, start_state_mv=1.2656710000e+01, enable_s=1.04883e-6, wake_time_us=0.5137, cm_error_mv=0.489, mean_error_pct=0.080, vcm_settled_v=0.89976, vcm_error_mv=0.679, ready_time_us=0.8337, ready_cm_error_mv=4.781, convert_time_us=0.9043, dac_edge_mean_ts=0.09960, dac_edge_spread_ps=2.734, dac_edge_skew_ps=33.330 | dac_edge_wake_spread met: 2.734 ps (at most 10) at tt, wake_start_state met: 12.65671 mV (at most 20) at tt, convert_time met: 0.9043 us (at most 1.2) at tt, wake_vcm_hold met: 0.679 mV (at most 5) at tt, wake_ready_cm met: 4.781 mV (at most 20) at tt, wake_time met: 0.5137 us (at most 4) at tt, wake_cm_error met: 0.489 mV (at most 20) at tt, wake_peak met: 0.2817267 V (at most 0.64) at tt, wake_mean_error met: 0.08 % (at most 2) at tt |
| wakeup_phase3 | tt | within | x1_hi=3.555986e-01, x1_lo=-6.316236e-02, x2_hi=1.533664e-01, x2_lo=-6.492983e-02, peak_v=3.5559860000e-01, t_ready=1.905881e-06, x1_start=-1.252965e-02, x2_start=-1.259847e-02, start_state_mv=1.2598470000e+01, enable_s=1.07324e-6, wake_time_us=0.4893, cm_error_mv=0.895, mean_error_pct=0.080, vcm_settled_v=0.89976, vcm_error_mv=0.657, ready_time_us=0.8337, ready_cm_error_mv=5.259, convert_time_us=0.8799, dac_edge_mean_ts=0.09960, dac_edge_spread_ps=3.071, dac_edge_skew_ps=33.992 | dac_edge_wake_spread met: 3.071 ps (at most 10) at tt, wake_start_state met: 12.59847 mV (at most 20) at tt, convert_time met: 0.8799 us (at most 1.2) at tt, wake_vcm_hold met: 0.657 mV (at most 5) at tt, wake_ready_cm met: 5.259 mV (at most 20) at tt, wake_time met: 0.4893 us (at most 4) at tt, wake_cm_error met: 0.895 mV (at most 20) at tt, wake_peak met: 0.3555986 V (at most 0.64) at tt, wake_mean_error met: 0.08 % (at most 2) at tt |
| wakeup_full_scale | tt | not judged | x1_hi=3.976693e-01, x1_lo=-4.393206e-02, x2_hi=1.245756e+00, x2_lo=-2.751203e-02, peak_v=1.2457560000e+00, t_ready=1.832659e-06, x1_start=-1.270775e-02, x2_start=-1.252569e-02, start_state_mv=1.2707750000e+01, enable_s=1e-6, wake_time_us=0.4648, cm_error_mv=0.956, mean_error_pct=1.484, vcm_settled_v=0.89975, vcm_error_mv=0.479, ready_time_us=0.8326, ready_cm_error_mv=7.184 | listed, not judged: the wake-up rows are stated at a -6 dBFS DC input, and a full-scale DC input lies beyond the largest DC input that converts (the Overload page, DC input) |
| wakeup_from_ground | tt | within | x1_hi=3.598519e-01, x1_lo=-5.331188e-02, x2_hi=1.567670e-01, x2_lo=-6.283765e-02, peak_v=3.5985190000e-01, t_ready=1.832722e-06, x1_start=-1.267475e-02, x2_start=-1.253797e-02, start_state_mv=1.2674750000e+01, enable_s=1e-6, wake_time_us=0.5625, cm_error_mv=0.711, mean_error_pct=0.861, vcm_settled_v=0.89976, vcm_error_mv=0.544, ready_time_us=0.8326, ready_cm_error_mv=13.833, convert_time_us=0.8555, dac_edge_mean_ts=0.09960, dac_edge_spread_ps=2.936, dac_edge_skew_ps=33.970 | dac_edge_wake_spread met: 2.936 ps (at most 10) at tt, wake_start_state met: 12.67475 mV (at most 20) at tt, convert_time met: 0.8555 us (at most 1.2) at tt, wake_vcm_hold met: 0.544 mV (at most 5) at tt, wake_ready_cm met: 13.833 mV (at most 20) at tt, wake_time met: 0.5625 us (at most 4) at tt, wake_cm_error met: 0.711 mV (at most 20) at tt, wake_peak met: 0.3598519 V (at most 0.64) at tt, wake_mean_error met: 0.861 % (at most 2) at tt |
| wakeup_from_supply | tt | within | x1_hi=3.598361e-01, x1_lo=-5.325384e-02, x2_hi=1.566488e-01, x2_lo=-6.301271e-02, peak_v=3.5983610000e-01, t_ready=1.832670e-06, x1_start=-1.269324e-02, x2_start=-1.252287e-02, start_state_mv=1.2693240000e+01, enable_s=1e-6, wake_time_us=0.5625, cm_error_mv=0.753, mean_error_pct=0.080, vcm_settled_v=0.89976, vcm_error_mv=0.540, ready_time_us=0.8326, ready_cm_error_mv=6.258, convert_time_us=0.8555, dac_edge_mean_ts=0.09960, dac_edge_spread_ps=2.969, dac_edge_skew_ps=33.684 | dac_edge_wake_spread met: 2.969 ps (at most 10) at tt, wake_start_state met: 12.69324 mV (at most 20) at tt, convert_time met: 0.8555 us (at most 1.2) at tt, wake_vcm_hold met: 0.54 mV (at most 5) at tt, wake_ready_cm met: 6.258 mV (at most 20) at tt, wake_time met: 0.5625 us (at most 4) at tt, wake_cm_error met: 0.753 mV (at most 20) at tt, wake_peak met: 0.3598361 V (at most 0.64) at tt, wake_mean_error met: 0.08 % (at most 2) at tt |
| swing_fast_ss_cold | ss_cold | within | t_ready=1.036852e-06, x1_hi=3.474220e-01, x1_lo=-3.196394e-01, x2_hi=1.409394e-01, x2_lo=-1.205573e-01, x1_peak_v=3.4742200000e-01, x2_peak_v=1.4093940000e-01, window_start_s=7.28685E-06, tone_gain=1.00041, dac_edge_mean_ts=0.12083, dac_edge_spread_ps=4.854, dac_edge_skew_ps=46.299 | dac_edge_swing_spread met: 4.854 ps (at most 10) at ss_cold, swing_fast_int1 met: 0.347422 V (at most 0.64) at ss_cold, swing_fast_int2 met: 0.1409394 V (at most 0.64) at ss_cold, tone_gain met: 1.00041 (at least 0.97, at most 1.03) at ss_cold |
| swing_fast_ff_hot_low_supply | ff_hot_low_supply | within | t_ready=1.100335e-06, x1_hi=3.041503e-01, x1_lo=-3.416878e-01, x2_hi=1.209803e-01, x2_lo=-1.162901e-01, x1_peak_v=3.4168780000e-01, x2_peak_v=1.2098030000e-01, window_start_s=7.35034E-06, tone_gain=1.00022, dac_edge_mean_ts=0.09787, dac_edge_spread_ps=3.846, dac_edge_skew_ps=27.826 | dac_edge_swing_spread met: 3.846 ps (at most 10) at ff_hot_low_supply, swing_fast_int1 met: 0.3416878 V (at most 0.64) at ff_hot_low_supply, swing_fast_int2 met: 0.1209803 V (at most 0.64) at ff_hot_low_supply, tone_gain met: 1.00022 (at least 0.97, at most 1.03) at ff_hot_low_supply |
| swing_fast_ss_rc_low | ss_rc_low | within | t_ready=8.568376e-07, x1_hi=4.994981e-01, x1_lo=-4.270690e-01, x2_hi=3.623869e-01, x2_lo=-2.244706e-01, x1_peak_v=4.9949810000e-01, x2_peak_v=3.6238690000e-01, window_start_s=7.10684E-06, tone_gain=1.00033, dac_edge_mean_ts=0.11048, dac_edge_spread_ps=4.803, dac_edge_skew_ps=48.275 | dac_edge_swing_spread met: 4.803 ps (at most 10) at ss_rc_low, swing_fast_int1 met: 0.4994981 V (at most 0.64) at ss_rc_low, swing_fast_int2 met: 0.3623869 V (at most 0.64) at ss_rc_low, tone_gain met: 1.00033 (at least 0.97, at most 1.03) at ss_rc_low |
| swing_fast_ff_rc_high | ff_rc_high | within | t_ready=1.317081e-06, x1_hi=2.835822e-01, x1_lo=-2.879976e-01, x2_hi=8.619508e-02, x2_lo=-7.159132e-02, x1_peak_v=2.8799760000e-01, x2_peak_v=8.6195080000e-02, window_start_s=7.56708E-06, tone_gain=0.99921, dac_edge_mean_ts=0.09790, dac_edge_spread_ps=3.922, dac_edge_skew_ps=31.484 | dac_edge_swing_spread met: 3.922 ps (at most 10) at ff_rc_high, swing_fast_int1 met: 0.2879976 V (at most 0.64) at ff_rc_high, swing_fast_int2 met: 0.08619508 V (at most 0.64) at ff_rc_high, tone_gain met: 0.99921 (at least 0.97, at most 1.03) at ff_rc_high |
| wakeup_ss_cold | ss_cold | within | x1_hi=3.274858e-01, x1_lo=-5.909015e-02, x2_hi=1.331332e-01, x2_lo=-6.706879e-02, peak_v=3.2748580000e-01, t_ready=1.836875e-06, x1_start=-1.204991e-02, x2_start=-1.166317e-02, start_state_mv=1.2049910000e+01, enable_s=1e-6, wake_time_us=0.4648, cm_error_mv=0.907, mean_error_pct=0.078, vcm_settled_v=0.89944, vcm_error_mv=0.523, ready_time_us=0.8374, ready_cm_error_mv=10.385, convert_time_us=0.8555, dac_edge_mean_ts=0.12083, dac_edge_spread_ps=4.769, dac_edge_skew_ps=45.461 | dac_edge_wake_spread met: 4.769 ps (at most 10) at ss_cold, wake_start_state met: 12.04991 mV (at most 20) at ss_cold, convert_time met: 0.8555 us (at most 1.2) at ss_cold, wake_vcm_hold met: 0.523 mV (at most 5) at ss_cold, wake_ready_cm met: 10.385 mV (at most 20) at ss_cold, wake_time met: 0.4648 us (at most 4) at ss_cold, wake_cm_error met: 0.907 mV (at most 20) at ss_cold, wake_peak met: 0.3274858 V (at most 0.64) at ss_cold, wake_mean_error met: 0.078 % (at most 2) at ss_cold |
| wakeup_ff_hot_low_supply | ff_hot_low_supply | within | x1_hi=3.456599e-01, x1_lo=-5.118767e-02, x2_hi=1.444770e-01, x2_lo=-5.908553e-02, peak_v=3.4565990000e-01, t_ready=1.900404e-06, x1_start=-1.271675e-02, x2_start=-1.219006e-02, start_state_mv=1.2716750000e+01, enable_s=1e-6, wake_time_us=0.5625, cm_error_mv=0.765, mean_error_pct=0.082, vcm_settled_v=0.90035, vcm_error_mv=0.569, ready_time_us=0.9009, ready_cm_error_mv=7.081, convert_time_us=0.9531, dac_edge_mean_ts=0.09787, dac_edge_spread_ps=3.860, dac_edge_skew_ps=31.707 | dac_edge_wake_spread met: 3.86 ps (at most 10) at ff_hot_low_supply, wake_start_state met: 12.71675 mV (at most 20) at ff_hot_low_supply, convert_time met: 0.9531 us (at most 1.2) at ff_hot_low_supply, wake_vcm_hold met: 0.569 mV (at most 5) at ff_hot_low_supply, wake_ready_cm met: 7.081 mV (at most 20) at ff_hot_low_supply, wake_time met: 0.5625 us (at most 4) at ff_hot_low_supply, wake_cm_error met: 0.765 mV (at most 20) at ff_hot_low_supply, wake_peak met: 0.3456599 V (at most 0.64) at ff_hot_low_supply, wake_mean_error met: 0.082 % (at most 2) at ff_hot_low_supply |
| wakeup_ss_rc_low | ss_rc_low | within | x1_hi=4.387854e-01, x1_lo=-1.313565e-01, x2_hi=2.409288e-01, x2_lo=-1.170147e-01, peak_v=4.3878540000e-01, t_ready=1.656814e-06, x1_start=-1.155978e-02, x2_start=-1.118628e-02, start_state_mv=1.1559780000e+01, enable_s=1e-6, wake_time_us=0.4648, cm_error_mv=0.932, mean_error_pct=0.071, vcm_settled_v=0.89935, vcm_error_mv=0.657, ready_time_us=0.6574, ready_cm_error_mv=10.029, convert_time_us=0.6602, dac_edge_mean_ts=0.11048, dac_edge_spread_ps=4.608, dac_edge_skew_ps=45.283 | dac_edge_wake_spread met: 4.608 ps (at most 10) at ss_rc_low, wake_start_state met: 11.55978 mV (at most 20) at ss_rc_low, convert_time met: 0.6602 us (at most 1.2) at ss_rc_low, wake_vcm_hold met: 0.657 mV (at most 5) at ss_rc_low, wake_ready_cm met: 10.029 mV (at most 20) at ss_rc_low, wake_time met: 0.4648 us (at most 4) at ss_rc_low, wake_cm_error met: 0.932 mV (at most 20) at ss_rc_low, wake_peak met: 0.4387854 V (at most 0.64) at ss_rc_low, wake_mean_error met: 0.071 % (at most 2) at ss_rc_low |
| wakeup_ff_rc_high | ff_rc_high | within | x1_hi=2.497444e-01, x1_lo=-4.495827e-02, x2_hi=8.748881e-02, x2_lo=-3.014200e-02, peak_v=2.4974440000e-01, t_ready=2.117086e-06, x1_start=-1.285147e-02, x2_start=-1.230240e-02, start_state_mv=1.2851470000e+01, enable_s=1e-6, wake_time_us=0.7578, cm_error_mv=0.532, mean_error_pct=0.086, vcm_settled_v=0.89990, vcm_error_mv=0.607, ready_time_us=1.1175, ready_cm_error_mv=5.924, convert_time_us=1.1484, dac_edge_mean_ts=0.09791, dac_edge_spread_ps=3.752, dac_edge_skew_ps=30.977 | dac_edge_wake_spread met: 3.752 ps (at most 10) at ff_rc_high, wake_start_state met: 12.85147 mV (at most 20) at ff_rc_high, convert_time met: 1.1484 us (at most 1.2) at ff_rc_high, wake_vcm_hold met: 0.607 mV (at most 5) at ff_rc_high, wake_ready_cm met: 5.924 mV (at most 20) at ff_rc_high, wake_time met: 0.7578 us (at most 4) at ff_rc_high, wake_cm_error met: 0.532 mV (at most 20) at ff_rc_high, wake_peak met: 0.2497444 V (at most 0.64) at ff_rc_high, wake_mean_error met: 0.086 % (at most 2) at ff_rc_high |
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
| comparator_ss_cold | ss_cold | within | trip_v=5.599292e-03, comparator_trip_mv=5.5992920000e+00, supply=1.700000e+00, clock_edge=1.084219e-06, dac_edge=1.095855e-06, dac_edge_n=1.095682e-06, latch_edge=1.085753e-06, dp_edge=1.095589e-06, dn_edge=1.095730e-06, dac_rise=7.829257e-11, dac_fall=6.590465e-11, supply_current=-1.703020e-05, refp_current=-5.319565e-06, edge_10u_ns=1.1593700000e+01, edge_1m_ns=1.1593900000e+01, edge_100m_ns=1.1594200000e+01, edge_300m_ns=1.1594550000e+01, edge_mean_ts=1.1872345600e-01, edge_spread_ps=8.5000000009e-01, decision_1m_ns=2.5230000000e+00, edge_rise_fall_ps=8.2900000000e+01, dp_dn_skew_ps=1.4100000000e+02, dac_skew_ps=1.7370000000e+02, dac_slope_ns=7.8292570000e-02, idd_fast_ua=1.7030200000e+01, irefp_fast_ua=5.3195650000e+00 | dac_edge_time met: 0.1187235 (at least 0.07, at most 0.13) at ss_cold, dac_edge_spread met: 0.85 ps (at most 20) at ss_cold, comparator_decision met: 2.523 ns (at most 3) at ss_cold |
| comparator_ff_hot_low_supply | ff_hot_low_supply | within | trip_v=7.996341e-03, comparator_trip_mv=7.9963410000e+00, supply=1.700000e+00, clock_edge=1.084219e-06, dac_edge=1.093644e-06, dac_edge_n=1.093491e-06, latch_edge=1.085358e-06, dp_edge=1.093436e-06, dn_edge=1.093564e-06, dac_rise=4.504708e-11, dac_fall=5.555525e-11, supply_current=-1.795234e-05, refp_current=-4.879911e-06, edge_10u_ns=9.3789500000e+00, edge_1m_ns=9.3786000000e+00, edge_100m_ns=9.3788000000e+00, edge_300m_ns=9.3795000000e+00, edge_mean_ts=9.6040576000e-02, edge_spread_ps=8.9999999993e-01, decision_1m_ns=1.5015000000e+00, edge_rise_fall_ps=9.1300000000e+01, dp_dn_skew_ps=1.2800000000e+02, dac_skew_ps=1.5380000000e+02, dac_slope_ns=5.5555250000e-02, idd_fast_ua=1.7952340000e+01, irefp_fast_ua=4.8799110000e+00 | dac_edge_time met: 0.09604058 (at least 0.07, at most 0.13) at ff_hot_low_supply, dac_edge_spread met: 0.9 ps (at most 20) at ff_hot_low_supply, comparator_decision met: 1.5015 ns (at most 3) at ff_hot_low_supply |
| comparator_ss_rc_low | ss_rc_low | within | trip_v=5.599292e-03, comparator_trip_mv=5.5992920000e+00, supply=1.700000e+00, clock_edge=1.084219e-06, dac_edge=1.094851e-06, dac_edge_n=1.094677e-06, latch_edge=1.085753e-06, dp_edge=1.094585e-06, dn_edge=1.094726e-06, dac_rise=7.781171e-11, dac_fall=6.559063e-11, supply_current=-1.687774e-05, refp_current=-5.956245e-06, edge_10u_ns=1.0588950000e+01, edge_1m_ns=1.0589750000e+01, edge_100m_ns=1.0590150000e+01, edge_300m_ns=1.0590250000e+01, edge_mean_ts=1.0843929600e-01, edge_spread_ps=1.3000000001e+00, decision_1m_ns=2.5230000000e+00, edge_rise_fall_ps=8.3500000000e+01, dp_dn_skew_ps=1.4100000000e+02, dac_skew_ps=1.7400000000e+02, dac_slope_ns=7.7811710000e-02, idd_fast_ua=1.6877740000e+01, irefp_fast_ua=5.9562450000e+00 | dac_edge_time met: 0.1084393 (at least 0.07, at most 0.13) at ss_rc_low, dac_edge_spread met: 1.3 ps (at most 20) at ss_rc_low, comparator_decision met: 2.523 ns (at most 3) at ss_rc_low |
| comparator_ff_rc_high | ff_rc_high | within | trip_v=7.762398e-03, comparator_trip_mv=7.7623980000e+00, supply=1.900000e+00, clock_edge=1.084219e-06, dac_edge=1.093635e-06, dac_edge_n=1.093529e-06, latch_edge=1.085192e-06, dp_edge=1.093475e-06, dn_edge=1.093578e-06, dac_rise=4.956812e-11, dac_fall=4.289116e-11, supply_current=-2.084318e-05, refp_current=-4.526068e-06, edge_10u_ns=9.3888500000e+00, edge_1m_ns=9.3890000000e+00, edge_100m_ns=9.3897500000e+00, edge_300m_ns=9.3898000000e+00, edge_mean_ts=9.6146944000e-02, edge_spread_ps=9.4999999987e-01, decision_1m_ns=1.2988000000e+00, edge_rise_fall_ps=5.2400000000e+01, dp_dn_skew_ps=1.0320000000e+02, dac_skew_ps=1.0600000000e+02, dac_slope_ns=4.9568120000e-02, idd_fast_ua=2.0843180000e+01, irefp_fast_ua=4.5260680000e+00 | dac_edge_time met: 0.09614694 (at least 0.07, at most 0.13) at ff_rc_high, dac_edge_spread met: 0.95 ps (at most 20) at ff_rc_high, comparator_decision met: 1.2988 ns (at most 3) at ff_rc_high |
| comparator_slow_ss_cold | ss_cold | within | trip_v=5.598748e-03, comparator_trip_mv=5.5987480000e+00, supply=1.700000e+00, clock_edge=1.963126e-06, dac_edge=2.001171e-06, supply_current=-8.349361e-06, edge_slow_mean_ts=9.7285696000e-02, edge_slow_spread_ps=8.4100000000e+01, idd_slow_ua=8.3493610000e+00 | dac_edge_time_slow met: 0.0972857 (at least 0.07, at most 0.13) at ss_cold |
| comparator_slow_ff_hot_low_supply | ff_hot_low_supply | within | trip_v=7.995034e-03, comparator_trip_mv=7.9950340000e+00, supply=1.699974e+00, clock_edge=1.963126e-06, dac_edge=2.002099e-06, supply_current=-9.113338e-06, edge_slow_mean_ts=9.9658944000e-02, edge_slow_spread_ps=9.0900000000e+01, idd_slow_ua=9.1133380000e+00 | dac_edge_time_slow met: 0.09965894 (at least 0.07, at most 0.13) at ff_hot_low_supply |
| comparator_slow_ss_rc_low | ss_rc_low | within | trip_v=5.600046e-03, comparator_trip_mv=5.6000460000e+00, supply=1.700000e+00, clock_edge=1.963126e-06, dac_edge=1.995260e-06, supply_current=-8.079987e-06, edge_slow_mean_ts=8.2158720000e-02, edge_slow_spread_ps=8.1000000000e+01, idd_slow_ua=8.0799870000e+00 | dac_edge_time_slow met: 0.08215872 (at least 0.07, at most 0.13) at ss_rc_low |
| comparator_slow_ff_rc_high | ff_rc_high | within | trip_v=7.759496e-03, comparator_trip_mv=7.7594960000e+00, supply=1.900000e+00, clock_edge=1.963126e-06, dac_edge=2.006934e-06, supply_current=-1.135492e-05, edge_slow_mean_ts=1.1209036800e-01, edge_slow_spread_ps=4.6000000000e+01, idd_slow_ua=1.1354920000e+01 | dac_edge_time_slow met: 0.1120904 (at least 0.07, at most 0.13) at ff_rc_high |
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
