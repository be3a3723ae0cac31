Comparator and DAC edge timing in both modes, and comparator offset

.param period=97.65625n fastpin={vdd} steps=0 search=1 first_step=60m trip=0

* supplies and references
Vdd vdd 0 {vdd}
Vrefp refp_source 0 1.3
Vrefn refn_source 0 0.5
Rrefp refp_source refp 5
Rrefn refn_source refn 5
Vsum summing 0 0.9

* control pins
Ven en_source 0 {vdd}
Vready ready_source 0 {vdd}
Vfast fast_source 0 {fastpin}
Ren en_source en 1k
Rready ready_source ready 1k
Rfast fast_source fast 1k

* clock, rising edges at 10 ns + k Ts
Vclk clk_source 0 pulse(0 {vdd} 9.95n 100p 100p {period/2 - 100p} {period})
Rclk clk_source clk 50

* input difference, changed at 0.75 Ts after each sampling edge: -10 mV, then +1 mV, -1 mV,
* +100 mV and -100 mV for rising and falling decisions
Vtrip drive shifted dc {trip}
Vstep shifted track pwl(0 {-10m*steps}
+ {10n + 0.75*period} {-10m*steps} {11n + 0.75*period} {1m*steps}
+ {10n + 1.75*period} {1m*steps} {11n + 1.75*period} {-1m*steps}
+ {10n + 2.75*period} {-1m*steps} {11n + 2.75*period} {100m*steps}
+ {10n + 3.75*period} {100m*steps} {11n + 3.75*period} {-100m*steps})

* binary search for the offset
* A behavioural current moves the tracking capacitor against each decision, between 0.3 and
* 0.7 Ts after the sampling edge, by a step that halves every cycle.
Vgate gate 0 pulse(0 1 {10n + 0.3*period} 1n 1n {0.4*period - 1n} {period})
Ctrack track 0 1p
Rtrack track 0 1e12
Btrack 0 track I = {-search * 1p * first_step / (0.4*period)} * v(gate) * exp(-0.693147 * (time - 10n) / {period}) * tanh(20 * (v(dp) - v(dn)))

* balanced drive from a 0.9 V common mode through 2 kohm
Vcm cm 0 0.9
Ehalfp inp_source cm drive 0 0.5
Ehalfn inn_source cm drive 0 -0.5
Rinp inp_source inp 2k
Rinn inn_source inn 2k

* device under test
Xcomparator vdd 0 inp inn clk en ready fast bs dp dn comparator
Xdac vdd 0 refp refn en dp dn o1p o1n o2p o2n dac
Cbs bs 0 50f

* DAC resistors to the summing nodes held at the common mode
.subckt strips a b sub length=84
XR1 a n1 sub sky130_fd_pr__res_high_po w=0.69 l={length}
XR2 n1 n2 sub sky130_fd_pr__res_high_po w=0.69 l={length}
XR3 n2 n3 sub sky130_fd_pr__res_high_po w=0.69 l={length}
XR4 n3 b sub sky130_fd_pr__res_high_po w=0.69 l={length}
.ends strips
XR1p o1p summing 0 strips length=84
XR1n o1n summing 0 strips length=84
XR2p o2p summing 0 strips length=165
XR2n o2n summing 0 strips length=165

.control
* search for the offset in fast mode over 18 decisions, about +-84 mV
* Keep the step at 20 ps or below, because coarser steps let the StrongARM resolve small
* inputs the wrong way in the ff corner. The offset is the input difference at which the
* decision changes, read after the last step of 0.5 uV.
save v(track) v(dp) v(dn)
tran 20p 1.86u 0 20p
meas tran offset find v(track) at=1.855u
let comparator_offset_v = offset
print comparator_offset_v

* step the input about the offset instead
alterparam trip = $&offset
alterparam steps=1
alterparam search=0
reset

foreach slow 0 1
  if $slow = 1
    alterparam period=390.625n
    alterparam fastpin=0
    reset
    set mode = slow
    set period = 390.625e-9
    set stop = 1.885e-6
  else
    set mode = fast
    set period = 97.65625e-9
    set stop = 0.479e-6
  end
  save v(vdd) v(clk) v(dp) v(dn)
  tran 20p $stop 0 20p
  let period = $period
  meas tran supply find v(vdd) at=1n
  let half = supply / 2

  * time the DAC edge after cycles 1 to 4
  let edges = vector(4) * 0
  let k = 1
  while k < 5
    let start = 10e-9 + k * period - 5e-9
    let clock_edge = 0
    let dac_edge = 0
    meas tran clock_edge when v(clk)=$&half rise=1 td=$&start
    meas tran dac_edge when v(dp)=v(dn) cross=1 td=$&start
    let edges[k - 1] = (dac_edge - clock_edge) / period
    let edge_now = edges[k - 1]
    echo "blocks: $mode cycle $&k DAC edge $&edge_now Ts"
    let k = k + 1
  end
  let edge_ts = mean(edges)
  echo "edge_{$mode}_ts = $&edge_ts"
end
.endc
.end
