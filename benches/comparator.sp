Comparator and DAC timing, fast mode

* supplies and references
* The supply has 1 ohm of source resistance, like the references. From an ideal source the
* solver stopped the slow-mode deck at a clock edge with bypass off, its current unconverged.
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vrefp refp_source 0 1.3
Vrefn refn_source 0 0.5
Rrefp refp_source refp 5
Rrefn refn_source refn 5
Vsum summing 0 0.9

* control pins
Ven en_source 0 {vdd}
Vready ready_source 0 {vdd}
Vfast fast_source 0 {vdd}
Ren en_source en 1k
Rready ready_source ready 1k
Rfast fast_source fast 1k

* clock, rising edges at 10 ns + k Ts
Vclk clk_source 0 PULSE(0 {vdd} 9.95n 100p 100p 48.728n 97.65625n)
Rclk clk_source clk 50

* input steps between sampling edges, about the trip point, from a 0.9 V common mode through 2 kohm
.param steps=0 search=1 trip=0 first_step=60m period=97.65625n
Vcm cm 0 0.9
Bdrive drive 0 V = {trip} + v(track)
Ecmp cmp cm drive 0 0.5
Ecmn cmn cm drive 0 -0.5

* binary search for the trip point
* A behavioural current moves the tracking capacitor against each decision, between 0.3 and
* 0.7 Ts after the sampling edge, by a step that halves every cycle.
Vgate gate 0 pulse(0 1 {10n + 0.3*period} 1n 1n {0.4*period - 1n} {period})
Ctrack track 0 1p
Rtrack track 0 1e12
Btrack 0 track I = {-search * 1p * first_step / (0.4*period)} * v(gate) * exp(-0.693147 * (time - 10n) / {period}) * tanh(20 * (v(dp) - v(dn)))
Vhalfp inp_source cmp PWL(0n {0.005*steps} 82.7422n {0.005*steps} 83.7422n {-0.005*steps} 180.398n {-0.005*steps} 181.398n {0.005*steps} 278.055n {0.005*steps} 279.055n {-0.005*steps} 375.711n {-0.005*steps} 376.711n {5e-06*steps} 473.367n {5e-06*steps} 474.367n {-5e-06*steps} 571.023n {-5e-06*steps} 572.023n {0.0005*steps} 668.68n {0.0005*steps} 669.68n {-0.0005*steps} 766.336n {-0.0005*steps} 767.336n {0.05*steps} 863.992n {0.05*steps} 864.992n {-0.05*steps} 961.648n {-0.05*steps} 962.648n {0.15*steps} 1059.3n {0.15*steps} 1060.3n {-0.15*steps})
Vhalfn cmn inn_source PWL(0n {0.005*steps} 82.7422n {0.005*steps} 83.7422n {-0.005*steps} 180.398n {-0.005*steps} 181.398n {0.005*steps} 278.055n {0.005*steps} 279.055n {-0.005*steps} 375.711n {-0.005*steps} 376.711n {5e-06*steps} 473.367n {5e-06*steps} 474.367n {-5e-06*steps} 571.023n {-5e-06*steps} 572.023n {0.0005*steps} 668.68n {0.0005*steps} 669.68n {-0.0005*steps} 766.336n {-0.0005*steps} 767.336n {0.05*steps} 863.992n {0.05*steps} 864.992n {-0.05*steps} 961.648n {-0.05*steps} 962.648n {0.15*steps} 1059.3n {0.15*steps} 1060.3n {-0.15*steps})
Rinp inp_source inp 2k
Rinn inn_source inn 2k

* device under test
Xcomparator vdd 0 inp inn clk en ready fast bs dp dn comparator
Xdac vdd 0 refp refn en dp dn o1p o1n o2p o2n dac
Cbs bs 0 50f

* first integrator DAC resistors, 160 kohm in four pieces
XR1p1 o1p o1p_1 0 sky130_fd_pr__res_high_po w=0.69 l=84
XR1p2 o1p_1 o1p_2 0 sky130_fd_pr__res_high_po w=0.69 l=84
XR1p3 o1p_2 o1p_3 0 sky130_fd_pr__res_high_po w=0.69 l=84
XR1p4 o1p_3 summing 0 sky130_fd_pr__res_high_po w=0.69 l=84
XR1n1 o1n o1n_1 0 sky130_fd_pr__res_high_po w=0.69 l=84
XR1n2 o1n_1 o1n_2 0 sky130_fd_pr__res_high_po w=0.69 l=84
XR1n3 o1n_2 o1n_3 0 sky130_fd_pr__res_high_po w=0.69 l=84
XR1n4 o1n_3 summing 0 sky130_fd_pr__res_high_po w=0.69 l=84

* second integrator DAC resistors, 313 kohm in four pieces
XR2p1 o2p o2p_1 0 sky130_fd_pr__res_high_po w=0.69 l=165
XR2p2 o2p_1 o2p_2 0 sky130_fd_pr__res_high_po w=0.69 l=165
XR2p3 o2p_2 o2p_3 0 sky130_fd_pr__res_high_po w=0.69 l=165
XR2p4 o2p_3 summing 0 sky130_fd_pr__res_high_po w=0.69 l=165
XR2n1 o2n o2n_1 0 sky130_fd_pr__res_high_po w=0.69 l=165
XR2n2 o2n_1 o2n_2 0 sky130_fd_pr__res_high_po w=0.69 l=165
XR2n3 o2n_2 o2n_3 0 sky130_fd_pr__res_high_po w=0.69 l=165
XR2n4 o2n_3 summing 0 sky130_fd_pr__res_high_po w=0.69 l=165

.control
* find the trip point over 18 decisions, about +-84 mV to 0.5 uV, so every overdrive is
* taken from the comparator's own threshold and not from zero
save v(track) v(dp) v(dn)
tran 20p 1.86u 0 20p
meas tran trip_v find v(track) at=1.855u
let comparator_trip_mv = trip_v * 1e3
print comparator_trip_mv
alterparam trip = $&trip_v
alterparam search = 0
alterparam steps = 1
reset

save v(vdd) v(clk) v(o1p) v(o1n) v(o2p) v(dp) v(dn) v(xcomparator.q) i(Vdd) i(Vrefp) i(Vrefn)
* Keep the step at 20 ps or below, because coarser steps let the StrongARM resolve 1 mV the
* wrong way in the ff corner.
tran 20p 1.19u 0 20p

* find the clock threshold
meas tran supply FIND v(vdd) AT=1n
let half = supply / 2
let period = 97.65625e-9

* time each decision and DAC edge from its clock edge
let edge = vector(12) * 0
let decision = vector(12) * 0
let skew = vector(12) * 0
let dac_skew = vector(12) * 0
let k = 4
while k < 12
  let start = 10e-9 + k * period - 5e-9
  * clear the results so that a missing edge gives an absurd figure, not the last one
  let clock_edge = 0
  let dac_edge = 0
  let dac_edge_n = 0
  let latch_edge = 0
  let dp_edge = 0
  let dn_edge = 0
  meas tran clock_edge WHEN v(clk)=$&half RISE=1 TD=$&start
  meas tran dac_edge WHEN v(o1p)=0.9 CROSS=1 TD=$&start
  meas tran dac_edge_n WHEN v(o1n)=0.9 CROSS=1 TD=$&start
  meas tran latch_edge WHEN v(xcomparator.q)=$&half CROSS=1 TD=$&start
  meas tran dp_edge WHEN v(dp)=$&half CROSS=1 TD=$&start
  meas tran dn_edge WHEN v(dn)=$&half CROSS=1 TD=$&start
  let edge[k] = dac_edge - clock_edge
  let decision[k] = latch_edge - clock_edge
  let skew[k] = abs(dp_edge - dn_edge)
  let dac_skew[k] = abs(dac_edge - dac_edge_n)
  let edge_now = edge[k] * 1e9
  let decision_now = decision[k] * 1e9
  let skew_now = skew[k] * 1e12
  let dac_skew_now = dac_skew[k] * 1e12
  echo "cycle $&k: DAC edge $&edge_now ns, decision $&decision_now ns, dp/dn skew $&skew_now ps, o1p/o1n skew $&dac_skew_now ps"
  let k = k + 1
end

* time the DAC output edges, 10% to 90%
let start = 10e-9 + 10 * period - 5e-9
meas tran dac_rise TRIG v(o1p) VAL=0.58 RISE=1 TD=$&start TARG v(o1p) VAL=1.22 RISE=1 TD=$&start
let start = 10e-9 + 11 * period - 5e-9
meas tran dac_fall TRIG v(o1p) VAL=1.22 FALL=1 TD=$&start TARG v(o1p) VAL=0.58 FALL=1 TD=$&start
let dac_slope_ns = max(dac_rise, dac_fall) * 1e9

* average the supply and reference currents over the measured cycles
meas tran supply_current AVG i(Vdd) FROM=395n TO=1.1656u
meas tran refp_current AVG i(Vrefp) FROM=395n TO=1.1656u
let idd_fast_ua = -supply_current * 1e6
let irefp_fast_ua = -refp_current * 1e6

* report
let edge_10u_ns = (edge[4] + edge[5]) / 2 * 1e9
let edge_1m_ns = (edge[6] + edge[7]) / 2 * 1e9
let edge_100m_ns = (edge[8] + edge[9]) / 2 * 1e9
let edge_300m_ns = (edge[10] + edge[11]) / 2 * 1e9
let means = vector(4)
let means[0] = edge_10u_ns
let means[1] = edge_1m_ns
let means[2] = edge_100m_ns
let means[3] = edge_300m_ns
let edge_mean_ts = mean(means) * 1e-9 / period
let edge_spread_ps = (vecmax(means) - vecmin(means)) * 1e3
let decision_1m_ns = max(decision[6], decision[7]) * 1e9
let rise_fall = vector(4)
let rise_fall[0] = abs(edge[4] - edge[5])
let rise_fall[1] = abs(edge[6] - edge[7])
let rise_fall[2] = abs(edge[8] - edge[9])
let rise_fall[3] = abs(edge[10] - edge[11])
let edge_rise_fall_ps = vecmax(rise_fall) * 1e12
let dp_dn_skew_ps = vecmax(skew) * 1e12
let dac_skew_ps = vecmax(dac_skew) * 1e12
print edge_10u_ns edge_1m_ns edge_100m_ns edge_300m_ns edge_mean_ts edge_spread_ps decision_1m_ns edge_rise_fall_ps dp_dn_skew_ps dac_skew_ps dac_slope_ns idd_fast_ua irefp_fast_ua
.endc
.end
