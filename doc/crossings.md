# Recorded runs outside CI

scripts/crossings.py generated this file from the runs of build/crossings/crossings.toml, a configuration it writes with the [spice] and [library] tables of signoff/sapct.toml. Each case is one `signoff sim`, and its records are in build/signoff/crossings.sim.CASE. Run `make crossings` to record them again.

Each block's shortest bench, and the whole loop's swing_fast and wakeup, ran once at each corner below, none of which the locked three cross. The wakeup bench also ran at tt with enable at four clock phases, with a full-scale DC input, and with the integrator nodes starting at 0 V and at vdd.

| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| ss_cold | ss | 1.7 | -40 | nominal | nominal |
| ff_hot_low_supply | ff | 1.7 | 85 | nominal | nominal |
| ss_rc_low | ss | 1.7 | -40 | low | low |
| ff_rc_high | ff | 1.9 | 85 | high | high |

The figures are as the run printed them, and a failed run shows its reason in their place. The last column judges each figure that a row of signoff/sapct.toml or signoff/sapct.limits.toml names against that row's limits.

| Case | Corner | Status | Figures | Rows |
|---|---|---|---|---|
| wakeup_phase0 | tt | within | x1_hi=2.842139e-01, x1_lo=-2.200598e-02, x2_hi=1.078744e-01, x2_lo=-6.171347e-02, peak_v=2.8421390000e-01, t_ready=2.785366e-06, x1_start=-9.122872e-05, x2_start=-6.291262e-05, start_state_mv=9.1228720000e-02, enable_s=1e-6, wake_time_us=1.9297, cm_error_mv=0.238, mean_error_pct=0.087, dac_edge_mean_ts=0.09825, dac_edge_spread_ps=4.237, dac_edge_skew_ps=-0.548 | dac_edge_wake_spread within, dac_edge_wake_spread_mismatch within, wake_start_state within, wake_time within, wake_cm_error within, wake_peak within, wake_mean_error within, wake_mean_error_mismatch within |
| wakeup_phase1 | tt | within | x1_hi=2.957788e-01, x1_lo=-5.850064e-02, x2_hi=1.128158e-01, x2_lo=-7.123512e-02, peak_v=2.9577880000e-01, t_ready=2.810933e-06, x1_start=5.988870e-06, x2_start=4.028362e-08, start_state_mv=5.9888700000e-03, enable_s=1.02441e-6, wake_time_us=2.0029, cm_error_mv=0.250, mean_error_pct=0.087, dac_edge_mean_ts=0.09825, dac_edge_spread_ps=3.733, dac_edge_skew_ps=0.518 | dac_edge_wake_spread within, dac_edge_wake_spread_mismatch within, wake_start_state within, wake_time within, wake_cm_error within, wake_peak within, wake_mean_error within, wake_mean_error_mismatch within |
| wakeup_phase2 | tt | within | x1_hi=3.138194e-01, x1_lo=-4.514368e-02, x2_hi=1.189074e-01, x2_lo=-6.672144e-02, peak_v=3.1381940000e-01, t_ready=2.835965e-06, x1_start=-3.316926e-05, x2_start=2.560139e-05, start_state_mv=3.3169260000e-02, enable_s=1.04883e-6, wake_time_us=1.9785, cm_error_mv=0.254, mean_error_pct=0.087, dac_edge_mean_ts=0.09825, dac_edge_spread_ps=4.483, dac_edge_skew_ps=0.037 | dac_edge_wake_spread within, dac_edge_wake_spread_mismatch within, wake_start_state within, wake_time within, wake_cm_error within, wake_peak within, wake_mean_error within, wake_mean_error_mismatch within |
| wakeup_phase3 | tt | within | x1_hi=3.197556e-01, x1_lo=-2.938705e-02, x2_hi=1.190562e-01, x2_lo=-6.378383e-02, peak_v=3.1975560000e-01, t_ready=2.859196e-06, x1_start=-1.335727e-05, x2_start=-2.620391e-05, start_state_mv=2.6203910000e-02, enable_s=1.07324e-6, wake_time_us=1.9541, cm_error_mv=0.253, mean_error_pct=0.087, dac_edge_mean_ts=0.09825, dac_edge_spread_ps=4.388, dac_edge_skew_ps=1.819 | dac_edge_wake_spread within, dac_edge_wake_spread_mismatch within, wake_start_state within, wake_time within, wake_cm_error within, wake_peak within, wake_mean_error within, wake_mean_error_mismatch within |
| wakeup_full_scale | tt | outside | x1_hi=4.330526e-01, x1_lo=-3.095239e-02, x2_hi=1.489922e+00, x2_lo=-2.544123e-02, peak_v=1.4899220000e+00, t_ready=2.786077e-06, x1_start=-2.079240e-05, x2_start=-1.313932e-06, start_state_mv=2.0792400000e-02, enable_s=1e-6, wake_time_us=1.9297, cm_error_mv=0.836, mean_error_pct=1.500, dac_edge_mean_ts=0.09830, dac_edge_spread_ps=1.752, dac_edge_skew_ps=6.547 | dac_edge_wake_spread within, dac_edge_wake_spread_mismatch within, wake_start_state within, wake_time within, wake_cm_error within, wake_peak outside (1.4899220000e+00 against max 0.64), wake_mean_error within, wake_mean_error_mismatch within |
| wakeup_from_ground | tt | within | x1_hi=2.802076e-01, x1_lo=-2.210540e-02, x2_hi=1.087906e-01, x2_lo=-5.965097e-02, peak_v=2.8020760000e-01, t_ready=2.786422e-06, x1_start=-6.150372e-07, x2_start=1.347588e-06, start_state_mv=1.3475880000e-03, enable_s=1e-6, wake_time_us=1.9297, cm_error_mv=0.232, mean_error_pct=0.087, dac_edge_mean_ts=0.09825, dac_edge_spread_ps=4.521, dac_edge_skew_ps=-1.110 | dac_edge_wake_spread within, dac_edge_wake_spread_mismatch within, wake_start_state within, wake_time within, wake_cm_error within, wake_peak within, wake_mean_error within, wake_mean_error_mismatch within |
| wakeup_from_supply | tt | within | x1_hi=2.846179e-01, x1_lo=-2.196627e-02, x2_hi=1.065076e-01, x2_lo=-6.282603e-02, peak_v=2.8461790000e-01, t_ready=2.786188e-06, x1_start=-7.216744e-05, x2_start=5.731252e-05, start_state_mv=7.2167440000e-02, enable_s=1e-6, wake_time_us=1.9297, cm_error_mv=0.229, mean_error_pct=0.087, dac_edge_mean_ts=0.09825, dac_edge_spread_ps=3.800, dac_edge_skew_ps=-0.185 | dac_edge_wake_spread within, dac_edge_wake_spread_mismatch within, wake_start_state within, wake_time within, wake_cm_error within, wake_peak within, wake_mean_error within, wake_mean_error_mismatch within |
| swing_fast_ss_cold | ss_cold | within | t_ready=1.914439e-06, x1_hi=3.216824e-01, x1_lo=-3.753155e-01, x2_hi=1.204598e-01, x2_lo=-1.582003e-01, x1_peak_v=3.7531550000e-01, x2_peak_v=1.5820030000e-01, window_start_s=8.16444E-06, tone_gain=0.99385, dac_edge_mean_ts=0.10682, dac_edge_spread_ps=6.193, dac_edge_skew_ps=-0.849 | dac_edge_swing_spread within, swing_fast_int1 within, swing_fast_int2 within, tone_gain within |
| swing_fast_ff_hot_low_supply | ff_hot_low_supply | within | t_ready=1.833938e-06, x1_hi=3.216007e-01, x1_lo=-3.283336e-01, x2_hi=1.074778e-01, x2_lo=-1.147413e-01, x1_peak_v=3.2833360000e-01, x2_peak_v=1.1474130000e-01, window_start_s=8.08394E-06, tone_gain=0.99650, dac_edge_mean_ts=0.10109, dac_edge_spread_ps=4.814, dac_edge_skew_ps=-1.779 | dac_edge_swing_spread within, swing_fast_int1 within, swing_fast_int2 within, tone_gain within |
| swing_fast_ss_rc_low | ss_rc_low | within | t_ready=1.508447e-06, x1_hi=4.234743e-01, x1_lo=-4.814682e-01, x2_hi=2.065528e-01, x2_lo=-2.888081e-01, x1_peak_v=4.8146820000e-01, x2_peak_v=2.8880810000e-01, window_start_s=7.75845E-06, tone_gain=0.99335, dac_edge_mean_ts=0.09091, dac_edge_spread_ps=6.134, dac_edge_skew_ps=0.412 | dac_edge_swing_spread within, swing_fast_int1 within, swing_fast_int2 within, tone_gain within |
| swing_fast_ff_rc_high | ff_rc_high | within | t_ready=2.534833e-06, x1_hi=2.839174e-01, x1_lo=-3.026171e-01, x2_hi=8.351603e-02, x2_lo=-9.077458e-02, x1_peak_v=3.0261710000e-01, x2_peak_v=9.0774580000e-02, window_start_s=8.78483E-06, tone_gain=0.99813, dac_edge_mean_ts=0.11164, dac_edge_spread_ps=2.835, dac_edge_skew_ps=-2.210 | dac_edge_swing_spread within, swing_fast_int1 within, swing_fast_int2 within, tone_gain within |
| wakeup_ss_cold | ss_cold | within | x1_hi=3.265002e-01, x1_lo=-5.852408e-02, x2_hi=1.311196e-01, x2_lo=-7.520689e-02, peak_v=3.2650020000e-01, t_ready=2.713308e-06, x1_start=-3.429597e-06, x2_start=-1.137632e-06, start_state_mv=3.4295970000e-03, enable_s=1e-6, wake_time_us=1.0508, cm_error_mv=0.223, mean_error_pct=0.086, dac_edge_mean_ts=0.10684, dac_edge_spread_ps=6.314, dac_edge_skew_ps=1.870 | dac_edge_wake_spread within, dac_edge_wake_spread_mismatch within, wake_start_state within, wake_time within, wake_cm_error within, wake_peak within, wake_mean_error within, wake_mean_error_mismatch within |
| wakeup_ff_hot_low_supply | ff_hot_low_supply | within | x1_hi=3.116734e-01, x1_lo=-3.947808e-02, x2_hi=1.141360e-01, x2_lo=-6.132677e-02, peak_v=3.1167340000e-01, t_ready=2.633066e-06, x1_start=-1.843970e-05, x2_start=-7.402601e-06, start_state_mv=1.8439700000e-02, enable_s=1e-6, wake_time_us=1.8320, cm_error_mv=0.244, mean_error_pct=0.089, dac_edge_mean_ts=0.10108, dac_edge_spread_ps=3.830, dac_edge_skew_ps=-4.984 | dac_edge_wake_spread within, dac_edge_wake_spread_mismatch within, wake_start_state within, wake_time within, wake_cm_error within, wake_peak within, wake_mean_error within, wake_mean_error_mismatch within |
| wakeup_ss_rc_low | ss_rc_low | within | x1_hi=4.433808e-01, x1_lo=-1.317161e-01, x2_hi=2.332209e-01, x2_lo=-1.228771e-01, peak_v=4.4338080000e-01, t_ready=2.308166e-06, x1_start=-6.474886e-06, x2_start=-1.949748e-06, start_state_mv=6.4748860000e-03, enable_s=1e-6, wake_time_us=0.8555, cm_error_mv=0.206, mean_error_pct=0.081, dac_edge_mean_ts=0.09091, dac_edge_spread_ps=5.413, dac_edge_skew_ps=2.961 | dac_edge_wake_spread within, dac_edge_wake_spread_mismatch within, wake_start_state within, wake_time within, wake_cm_error within, wake_peak within, wake_mean_error within, wake_mean_error_mismatch within |
| wakeup_ff_rc_high | ff_rc_high | within | x1_hi=2.631273e-01, x1_lo=-2.285541e-02, x2_hi=8.438992e-02, x2_lo=-4.562729e-02, peak_v=2.6312730000e-01, t_ready=3.334081e-06, x1_start=-1.486517e-06, x2_start=-2.982620e-06, start_state_mv=2.9826200000e-03, enable_s=1e-6, wake_time_us=2.6133, cm_error_mv=0.287, mean_error_pct=0.093, dac_edge_mean_ts=0.11163, dac_edge_spread_ps=3.033, dac_edge_skew_ps=-1.648 | dac_edge_wake_spread within, dac_edge_wake_spread_mismatch within, wake_start_state within, wake_time within, wake_cm_error within, wake_peak within, wake_mean_error within, wake_mean_error_mismatch within |
| startup_ss_cold | ss_cold | within | vfinal=1.699974e+00, ifast=8.503085e-06, iout2=8.503085e-06, isupply=-2.591958e-05, ioff=-3.990430e-11, islow=2.129596e-06, tsettle=1.266224e-06, tready=2.713910e-06, treadyslow=2.738366e-06, readyoff=1.151930e-09, start_time_us=0.266224, ready_time_us=1.71391, ready_margin_us=1.44769, ready_slow_us=1.73837, ready_off_v=1.15193E-09, ib_fast_ua=8.50309, ib_slow_ua=2.1296, ib_match_pct=0, bias_current_ua=8.91341, off_current_ua=3.99043E-05, iramp=8.505847e-06, iramplong=8.505847e-06, ramp_ratio=1.00032, ramp_1ms_ratio=1.00032 | ready_time within, ready_time_slow within, ready_after_bias within, bias_ramp_start_1ms within, bias_start_time within, bias_ramp_start within |
| startup_ff_hot_low_supply | ff_hot_low_supply | within | vfinal=1.699967e+00, ifast=1.093704e-05, iout2=1.093704e-05, isupply=-3.332834e-05, ioff=-1.768134e-09, islow=2.739070e-06, tsettle=1.273915e-06, tready=2.632585e-06, treadyslow=2.658216e-06, readyoff=2.872109e-09, start_time_us=0.273915, ready_time_us=1.63258, ready_margin_us=1.35867, ready_slow_us=1.65822, ready_off_v=2.87211E-09, ib_fast_ua=10.937, ib_slow_ua=2.73907, ib_match_pct=0, bias_current_ua=11.4543, off_current_ua=0.00176813, iramp=1.095774e-05, iramplong=1.095775e-05, ramp_ratio=1.00189, ramp_1ms_ratio=1.00189 | ready_time within, ready_time_slow within, ready_after_bias within, bias_ramp_start_1ms within, bias_start_time within, bias_ramp_start within |
| startup_ss_rc_low | ss_rc_low | within | vfinal=1.699967e+00, ifast=1.099082e-05, iout2=1.099082e-05, isupply=-3.338852e-05, ioff=-3.990508e-11, islow=2.749617e-06, tsettle=1.233363e-06, tready=2.309062e-06, treadyslow=2.325311e-06, readyoff=1.151930e-09, start_time_us=0.233363, ready_time_us=1.30906, ready_margin_us=1.0757, ready_slow_us=1.32531, ready_off_v=1.15193E-09, ib_fast_ua=10.9908, ib_slow_ua=2.74962, ib_match_pct=0, bias_current_ua=11.4069, off_current_ua=3.99051E-05, iramp=1.098732e-05, iramplong=1.098732e-05, ramp_ratio=0.999682, ramp_1ms_ratio=0.999682 | ready_time within, ready_time_slow within, ready_after_bias within, bias_ramp_start_1ms within, bias_start_time within, bias_ramp_start within |
| startup_ff_rc_high | ff_rc_high | within | vfinal=1.899972e+00, ifast=9.107771e-06, iout2=9.107771e-06, isupply=-2.806630e-05, ioff=-2.221497e-09, islow=2.277304e-06, tsettle=1.294581e-06, tready=3.333776e-06, treadyslow=3.374278e-06, readyoff=2.962796e-09, start_time_us=0.294581, ready_time_us=2.33378, ready_margin_us=2.03919, ready_slow_us=2.37428, ready_off_v=2.9628E-09, ib_fast_ua=9.10777, ib_slow_ua=2.2773, ib_match_pct=0, bias_current_ua=9.85076, off_current_ua=0.0022215, iramp=9.101160e-06, iramplong=9.101164e-06, ramp_ratio=0.999274, ramp_1ms_ratio=0.999275 | ready_time within, ready_time_slow within, ready_after_bias within, bias_ramp_start_1ms within, bias_start_time within, bias_ramp_start within |
| ota_ac_ss_cold | ss_cold | not judged | a0_db=30.9506, ugf=1.217050e+08, phase_ugf=-2.861542e+02, gbw_mhz=121.705, pm_deg=-106.154 | none |
| ota_ac_ff_hot_low_supply | ff_hot_low_supply | not judged | a0_db=64.503, ugf=1.112365e+08, phase_ugf=-1.491340e+02, gbw_mhz=111.237, pm_deg=30.866 | none |
| ota_ac_ss_rc_low | ss_rc_low | not judged | a0_db=30.6958, ugf=1.238338e+08, phase_ugf=-2.839029e+02, gbw_mhz=123.834, pm_deg=-103.903 | none |
| ota_ac_ff_rc_high | ff_rc_high | not judged | a0_db=65.8125, ugf=1.811451e+08, phase_ugf=-1.558395e+02, gbw_mhz=181.145, pm_deg=24.1605 | none |
| ota_start_ss_cold | ss_cold | within | cm_end=9.017250e-01, dm_end=-1.276756e-14, settle=2.956475e-07, start_lofast_cm_error_mv=8.4518, start_lofast_dm_mv=1.11022E-13, start_lofast_settle_us=0.202619, start_hifast_cm_error_mv=8.4434, start_hifast_dm_mv=1.11022E-13, start_hifast_settle_us=0.138147, start_loslow_cm_error_mv=1.6931, start_loslow_dm_mv=6.07292E-11, start_loslow_settle_us=0.218153, start_hislow_cm_error_mv=1.725, start_hislow_dm_mv=1.27676E-11, start_hislow_settle_us=0.295648 | ota_start_lofast within, ota_start_hifast within, ota_start_loslow within, ota_start_hislow within |
| ota_start_ff_hot_low_supply | ff_hot_low_supply | within | cm_end=8.997273e-01, dm_end=-2.349232e-13, settle=2.563390e-07, start_lofast_cm_error_mv=6.2814, start_lofast_dm_mv=4.44089E-13, start_lofast_settle_us=0.190432, start_hifast_cm_error_mv=6.2889, start_hifast_dm_mv=3.27516E-11, start_hifast_settle_us=0.181149, start_loslow_cm_error_mv=0.2126, start_loslow_dm_mv=1.49436E-10, start_loslow_settle_us=0.259186, start_hislow_cm_error_mv=0.2727, start_hislow_dm_mv=2.34923E-10, start_hislow_settle_us=0.256339 | ota_start_lofast within, ota_start_hifast within, ota_start_loslow within, ota_start_hislow within |
| ota_start_ss_rc_low | ss_rc_low | within | cm_end=9.017355e-01, dm_end=-8.471002e-14, settle=3.189680e-07, start_lofast_cm_error_mv=8.466, start_lofast_dm_mv=1.11022E-13, start_lofast_settle_us=0.157287, start_hifast_cm_error_mv=8.4721, start_hifast_dm_mv=7.77156E-13, start_hifast_settle_us=0.079701, start_loslow_cm_error_mv=1.7011, start_loslow_dm_mv=6.32827E-11, start_loslow_settle_us=0.206637, start_hislow_cm_error_mv=1.7355, start_hislow_dm_mv=8.471E-11, start_hislow_settle_us=0.318968 | ota_start_lofast within, ota_start_hifast within, ota_start_loslow within, ota_start_hislow within |
| ota_start_ff_rc_high | ff_rc_high | within | cm_end=9.004452e-01, dm_end=7.771561e-16, settle=4.679524e-07, start_lofast_cm_error_mv=6.9765, start_lofast_dm_mv=1.30118E-10, start_lofast_settle_us=0.233433, start_hifast_cm_error_mv=6.9719, start_hifast_dm_mv=1.15463E-11, start_hifast_settle_us=0.249528, start_loslow_cm_error_mv=0.4699, start_loslow_dm_mv=5.81757E-11, start_loslow_settle_us=0.301009, start_hislow_cm_error_mv=0.4452, start_hislow_dm_mv=7.77156E-13, start_hislow_settle_us=0.467952 | ota_start_lofast within, ota_start_hifast within, ota_start_loslow within, ota_start_hislow within |
| stability_int1_ss_cold | ss_cold | within | fdm=1.356127e+07, phdm=-1.046728e+02, a0=5.567442e+01, fcm=6.440778e+06, phcm=-1.149446e+02, pm_dm_fast_deg=87.6152, pm_cm_fast_deg=76.3716, gbw_fast_mhz=54.9466, cm_bw_fast_mhz=16.7142, a0_fast_db=61.2899, out_cm_fast_v=0.906508, pm_fast_deg=76.3716, a0_db=61.2899, pm_dm_slow_deg=75.3272, pm_cm_slow_deg=65.0554, gbw_slow_mhz=13.5613, cm_bw_slow_mhz=6.44078, a0_slow_db=55.6744, out_cm_slow_v=0.90155, pm_slow_deg=65.0554 | pm_int1_fast within, pm_int1_slow within |
| stability_int1_ff_hot_low_supply | ff_hot_low_supply | within | fdm=1.318303e+07, phdm=-1.113225e+02, a0=5.300554e+01, fcm=6.017470e+06, phcm=-1.193473e+02, pm_dm_fast_deg=86.4326, pm_cm_fast_deg=72.3952, gbw_fast_mhz=52.5807, cm_bw_fast_mhz=14.3963, a0_fast_db=58.7746, out_cm_fast_v=0.907867, pm_fast_deg=72.3952, a0_db=58.7746, pm_dm_slow_deg=68.6775, pm_cm_slow_deg=60.6527, gbw_slow_mhz=13.183, cm_bw_slow_mhz=6.01747, a0_slow_db=53.0055, out_cm_slow_v=0.89994, pm_slow_deg=60.6527 | pm_int1_fast within, pm_int1_slow within |
| stability_int1_ss_rc_low | ss_rc_low | within | fdm=1.910641e+07, phdm=-1.073209e+02, a0=5.612596e+01, fcm=8.718322e+06, phcm=-1.157500e+02, pm_dm_fast_deg=80.0315, pm_cm_fast_deg=76.4136, gbw_fast_mhz=71.2687, cm_bw_fast_mhz=20.876, a0_fast_db=61.3549, out_cm_fast_v=0.910127, pm_fast_deg=76.4136, a0_db=61.3549, pm_dm_slow_deg=72.6791, pm_cm_slow_deg=64.25, gbw_slow_mhz=19.1064, cm_bw_slow_mhz=8.71832, a0_slow_db=56.126, out_cm_slow_v=0.901869, pm_slow_deg=64.25 | pm_int1_fast within, pm_int1_slow within |
| stability_int1_ff_rc_high | ff_rc_high | within | fdm=1.005355e+07, phdm=-1.085759e+02, a0=5.274270e+01, fcm=4.732563e+06, phcm=-1.180588e+02, pm_dm_fast_deg=92.9326, pm_cm_fast_deg=73.3903, gbw_fast_mhz=43.0653, cm_bw_fast_mhz=12.0495, a0_fast_db=59.1247, out_cm_fast_v=0.905913, pm_fast_deg=73.3903, a0_db=59.1247, pm_dm_slow_deg=71.4241, pm_cm_slow_deg=61.9412, gbw_slow_mhz=10.0535, cm_bw_slow_mhz=4.73256, a0_slow_db=52.7427, out_cm_slow_v=0.900323, pm_slow_deg=61.9412 | pm_int1_fast within, pm_int1_slow within |
| stability_int2_ss_cold | ss_cold | within | fdm=1.384934e+07, phdm=-1.082935e+02, a0=6.213177e+01, fcm=6.640079e+06, phcm=-1.148633e+02, pm_dm_fast_deg=79.1142, pm_cm_fast_deg=76.8525, gbw_fast_mhz=49.998, cm_bw_fast_mhz=16.9622, a0_fast_db=65.0533, out_cm_fast_v=0.906511, pm_fast_deg=76.8525, a0_db=65.0533, pm_dm_slow_deg=71.7065, pm_cm_slow_deg=65.1367, gbw_slow_mhz=13.8493, cm_bw_slow_mhz=6.64008, a0_slow_db=62.1318, out_cm_slow_v=0.901544, pm_slow_deg=65.1367 | pm_int2_fast within, pm_int2_slow within |
| stability_int2_ff_hot_low_supply | ff_hot_low_supply | within | fdm=1.350786e+07, phdm=-1.156975e+02, a0=6.008428e+01, fcm=6.220919e+06, phcm=-1.194341e+02, pm_dm_fast_deg=76.1553, pm_cm_fast_deg=72.8216, gbw_fast_mhz=47.7824, cm_bw_fast_mhz=14.6361, a0_fast_db=62.8283, out_cm_fast_v=0.907872, pm_fast_deg=72.8216, a0_db=62.8283, pm_dm_slow_deg=64.3025, pm_cm_slow_deg=60.5659, gbw_slow_mhz=13.5079, cm_bw_slow_mhz=6.22092, a0_slow_db=60.0843, out_cm_slow_v=0.899923, pm_slow_deg=60.5659 | pm_int2_fast within, pm_int2_slow within |
| stability_int2_ss_rc_low | ss_rc_low | within | fdm=1.939021e+07, phdm=-1.119071e+02, a0=6.256749e+01, fcm=8.968141e+06, phcm=-1.157357e+02, pm_dm_fast_deg=71.7807, pm_cm_fast_deg=76.7691, gbw_fast_mhz=64.0881, cm_bw_fast_mhz=21.1714, a0_fast_db=65.1442, out_cm_fast_v=0.910132, pm_fast_deg=71.7807, a0_db=65.1442, pm_dm_slow_deg=68.0929, pm_cm_slow_deg=64.2643, gbw_slow_mhz=19.3902, cm_bw_slow_mhz=8.96814, a0_slow_db=62.5675, out_cm_slow_v=0.901864, pm_slow_deg=64.2643 | pm_int2_fast within, pm_int2_slow within |
| stability_int2_ff_rc_high | ff_rc_high | within | fdm=1.035257e+07, phdm=-1.122297e+02, a0=5.989669e+01, fcm=4.895641e+06, phcm=-1.180558e+02, pm_dm_fast_deg=82.5181, pm_cm_fast_deg=73.9541, gbw_fast_mhz=39.4761, cm_bw_fast_mhz=12.2467, a0_fast_db=63.3265, out_cm_fast_v=0.905916, pm_fast_deg=73.9541, a0_db=63.3265, pm_dm_slow_deg=67.7703, pm_cm_slow_deg=61.9442, gbw_slow_mhz=10.3526, cm_bw_slow_mhz=4.89564, a0_slow_db=59.8967, out_cm_slow_v=0.900306, pm_slow_deg=61.9442 | pm_int2_fast within, pm_int2_slow within |
| comparator_ss_cold | ss_cold | within | supply=1.700000e+00, clock_edge=1.084219e-06, dac_edge=1.094641e-06, dac_edge_n=1.094606e-06, latch_edge=1.084805e-06, dp_edge=1.094536e-06, dn_edge=1.094557e-06, dac_rise=7.176505e-11, dac_fall=4.921799e-11, supply_current=-7.149346e-06, refp_current=-4.959241e-06, edge_10u_ns=1.0403150000e+01, edge_1m_ns=1.0403300000e+01, edge_100m_ns=1.0405750000e+01, edge_300m_ns=1.0405600000e+01, edge_mean_ts=1.0654156800e-01, edge_spread_ps=2.6000000000e+00, decision_1m_ns=1.0401000000e+00, edge_rise_fall_ps=3.2800000000e+01, dp_dn_skew_ps=2.1300000000e+01, dac_skew_ps=3.5700000000e+01, dac_slope_ns=7.1765050000e-02, idd_fast_ua=7.1493460000e+00, irefp_fast_ua=4.9592410000e+00 | dac_edge_time within, dac_edge_spread within, comparator_decision within |
| comparator_ff_hot_low_supply | ff_hot_low_supply | within | supply=1.700000e+00, clock_edge=1.084219e-06, dac_edge=1.094011e-06, dac_edge_n=1.093970e-06, latch_edge=1.084640e-06, dp_edge=1.093935e-06, dn_edge=1.093951e-06, dac_rise=4.764834e-11, dac_fall=4.426940e-11, supply_current=-8.075346e-06, refp_current=-4.561762e-06, edge_10u_ns=9.7698000000e+00, edge_1m_ns=9.7722000000e+00, edge_100m_ns=9.7722000000e+00, edge_300m_ns=9.7719500000e+00, edge_mean_ts=1.0006054400e-01, edge_spread_ps=2.4000000001e+00, decision_1m_ns=5.7120000000e-01, edge_rise_fall_ps=4.0200000000e+01, dp_dn_skew_ps=1.6000000000e+01, dac_skew_ps=4.1000000000e+01, dac_slope_ns=4.7648340000e-02, idd_fast_ua=8.0753460000e+00, irefp_fast_ua=4.5617620000e+00 | dac_edge_time within, dac_edge_spread within, comparator_decision within |
| comparator_ss_rc_low | ss_rc_low | within | supply=1.700000e+00, clock_edge=1.084219e-06, dac_edge=1.093132e-06, dac_edge_n=1.093097e-06, latch_edge=1.084805e-06, dp_edge=1.093028e-06, dn_edge=1.093048e-06, dac_rise=7.133802e-11, dac_fall=4.884073e-11, supply_current=-6.990041e-06, refp_current=-5.593905e-06, edge_10u_ns=8.8927500000e+00, edge_1m_ns=8.8929000000e+00, edge_100m_ns=8.8943500000e+00, edge_300m_ns=8.8958500000e+00, edge_mean_ts=9.1074176000e-02, edge_spread_ps=3.1000000000e+00, decision_1m_ns=1.0406000000e+00, edge_rise_fall_ps=3.4300000000e+01, dp_dn_skew_ps=2.0700000000e+01, dac_skew_ps=3.5000000000e+01, dac_slope_ns=7.1338020000e-02, idd_fast_ua=6.9900410000e+00, irefp_fast_ua=5.5939050000e+00 | dac_edge_time within, dac_edge_spread within, comparator_decision within |
| comparator_ff_rc_high | ff_rc_high | within | supply=1.900000e+00, clock_edge=1.084219e-06, dac_edge=1.094943e-06, dac_edge_n=1.094924e-06, latch_edge=1.084584e-06, dp_edge=1.094888e-06, dn_edge=1.094899e-06, dac_rise=4.698771e-11, dac_fall=3.409878e-11, supply_current=-9.966950e-06, refp_current=-4.207112e-06, edge_10u_ns=1.0713500000e+01, edge_1m_ns=1.0714800000e+01, edge_100m_ns=1.0714300000e+01, edge_300m_ns=1.0714750000e+01, edge_mean_ts=1.0971481600e-01, edge_spread_ps=1.3000000000e+00, decision_1m_ns=5.0140000000e-01, edge_rise_fall_ps=1.9400000000e+01, dp_dn_skew_ps=1.1400000000e+01, dac_skew_ps=1.9400000000e+01, dac_slope_ns=4.6987710000e-02, idd_fast_ua=9.9669500000e+00, irefp_fast_ua=4.2071120000e+00 | dac_edge_time within, dac_edge_spread within, comparator_decision within |
| comparator_slow_ss_cold | ss_cold | within | supply=1.700000e+00, clock_edge=1.963125e-06, dac_edge=2.000459e-06, supply_current=-3.659724e-06, edge_slow_mean_ts=9.5532608000e-02, edge_slow_spread_ps=3.6300000000e+01, idd_slow_ua=3.6597240000e+00 | dac_edge_time_slow within |
| comparator_slow_ff_hot_low_supply | ff_hot_low_supply | within | supply=1.700000e+00, clock_edge=1.963125e-06, dac_edge=2.002467e-06, supply_current=-4.386322e-06, edge_slow_mean_ts=1.0066649600e-01, edge_slow_spread_ps=3.7600000000e+01, idd_slow_ua=4.3863220000e+00 | dac_edge_time_slow within |
| comparator_slow_ss_rc_low | ss_rc_low | within | supply=1.700000e+00, clock_edge=1.963125e-06, dac_edge=1.993892e-06, supply_current=-3.529641e-06, edge_slow_mean_ts=7.8700352000e-02, edge_slow_spread_ps=5.5700000000e+01, idd_slow_ua=3.5296410000e+00 | dac_edge_time_slow within |
| comparator_slow_ff_rc_high | ff_rc_high | within | supply=1.900000e+00, clock_edge=1.963125e-06, dac_edge=2.007885e-06, supply_current=-6.028505e-06, edge_slow_mean_ts=1.1455366400e-01, edge_slow_spread_ps=2.3900000000e+01, idd_slow_ua=6.0285050000e+00 | dac_edge_time_slow within |
| dac_ron_ss_cold | ss_cold | within | ron1_ohm=2.6979709972e+02, ron2_ohm=5.3891625461e+02 | dac_ron_int1 within, dac_ron_int2 within |
| dac_ron_ff_hot_low_supply | ff_hot_low_supply | within | ron1_ohm=2.3840294319e+02, ron2_ohm=4.8192135645e+02 | dac_ron_int1 within, dac_ron_int2 within |
| dac_ron_ss_rc_low | ss_rc_low | within | ron1_ohm=2.6979709972e+02, ron2_ohm=5.3891625461e+02 | dac_ron_int1 within, dac_ron_int2 within |
| dac_ron_ff_rc_high | ff_rc_high | within | ron1_ohm=1.8681071223e+02, ron2_ohm=3.7652314359e+02 | dac_ron_int1 within, dac_ron_int2 within |
| vcm_ss_cold | ss_cold | within | vmid=8.994575e-01, iref=-2.068876e-06, irefoff=4.000134e-13, irefnoff=-5.000028e-13, vcm_error_mv=-0.5425, ref_current_ua=2.06888, off_current_na=0.000900016 | vcm_accuracy within |
| vcm_ff_hot_low_supply | ff_hot_low_supply | within | vmid=9.003568e-01, iref=-1.891786e-06, irefoff=1.529971e-12, irefnoff=-1.031314e-12, vcm_error_mv=0.3568, ref_current_ua=1.89179, off_current_na=0.00256128 | vcm_accuracy within |
| vcm_ss_rc_low | ss_rc_low | within | vmid=8.993636e-01, iref=-2.422490e-06, irefoff=4.000134e-13, irefnoff=-5.000028e-13, vcm_error_mv=-0.6364, ref_current_ua=2.42249, off_current_na=0.000900016 | vcm_accuracy within |
| vcm_ff_rc_high | ff_rc_high | within | vmid=8.999147e-01, iref=-1.664550e-06, irefoff=1.841971e-12, irefnoff=-1.031314e-12, vcm_error_mv=-0.0853, ref_current_ua=1.66455, off_current_na=0.00287329 | vcm_accuracy within |
| noise_ss_cold | ss_cold | within | offset_mv=5.8659873702e-01, noise_uv=2.7871071770e+01 | noise_fast within |
| noise_ff_hot_low_supply | ff_hot_low_supply | within | offset_mv=3.0222269458e-01, noise_uv=3.7222269862e+01 | noise_fast within |
| noise_ss_rc_low | ss_rc_low | within | offset_mv=7.4082090805e-01, noise_uv=2.5754027605e+01 | noise_fast within |
| noise_ff_rc_high | ff_rc_high | within | offset_mv=1.8257534453e-01, noise_uv=3.9989925160e+01 | noise_fast within |
