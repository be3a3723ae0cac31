Comparator and DAC timing, slow mode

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
Vfast fast_source 0 0
Ren en_source en 1k
Rready ready_source ready 1k
Rfast fast_source fast 1k

* clock, rising edges at 10 ns + k Ts
Vclk clk_source 0 PULSE(0 {vdd} 9.95n 100p 100p 195.2125n 390.625n)
Rclk clk_source clk 50

* input steps between sampling edges, about the trip point, from a 0.9 V common mode through 2 kohm
.param steps=0 search=1 trip=0 first_step=60m period=390.625n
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
Vhalfp inp_source cmp PWL(0n {0.005*steps} 302.469n {0.005*steps} 303.469n {-0.005*steps} 693.094n {-0.005*steps} 694.094n {5e-06*steps} 1083.72n {5e-06*steps} 1084.72n {-0.0005*steps} 1474.34n {-0.0005*steps} 1475.34n {0.05*steps} 1864.97n {0.05*steps} 1865.97n {-0.15*steps})
Vhalfn cmn inn_source PWL(0n {0.005*steps} 302.469n {0.005*steps} 303.469n {-0.005*steps} 693.094n {-0.005*steps} 694.094n {5e-06*steps} 1083.72n {5e-06*steps} 1084.72n {-0.0005*steps} 1474.34n {-0.0005*steps} 1475.34n {0.05*steps} 1864.97n {0.05*steps} 1865.97n {-0.15*steps})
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
tran 20p 7.05u 0 20p
meas tran trip_v find v(track) at=7.04u
let comparator_trip_mv = trip_v * 1e3
print comparator_trip_mv
alterparam trip = $&trip_v
alterparam search = 0
alterparam steps = 1
reset

save v(vdd) v(clk) v(o1p) v(o1n) i(Vdd)
* Keep the step at 20 ps or below, because coarser steps let the StrongARM resolve small
* inputs the wrong way in the ff corner.
tran 20p 2.4u 0 20p

* find the clock threshold
meas tran supply FIND v(vdd) AT=1n
let half = supply / 2
let period = 390.625e-9

* time each DAC edge from its clock edge
let edge = vector(6) * 0
let k = 2
while k < 6
  let start = 10e-9 + k * period - 5e-9
  * clear the results so that a missing edge gives an absurd figure, not the last one
  let clock_edge = 0
  let dac_edge = 0
  meas tran clock_edge WHEN v(clk)=$&half RISE=1 TD=$&start
  meas tran dac_edge WHEN v(o1p)=0.9 CROSS=1 TD=$&start
  let edge[k] = dac_edge - clock_edge
  let edge_now = edge[k] * 1e9
  echo "cycle $&k: DAC edge $&edge_now ns"
  let k = k + 1
end

* average the supply current over the measured cycles
meas tran supply_current AVG i(Vdd) FROM=786.25n TO=2.3488u
let idd_slow_ua = -supply_current * 1e6

* report
let edge_slow_mean_ts = mean(edge[2,5]) / period
let edge_slow_spread_ps = (vecmax(edge[2,5]) - vecmin(edge[2,5])) * 1e12
print edge_slow_mean_ts edge_slow_spread_ps idd_slow_ua
.endc
.end
