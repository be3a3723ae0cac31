Comparator and DAC power-down leakage

* supplies and references
Vdd vdd 0 {vdd}
Vrefp refp 0 1.3
Vrefn refn 0 0.5
Vsum summing 0 0.9

* control pins, powered down
Ven en_source 0 0
Vready ready_source 0 0
Vfast fast_source 0 {vdd}
Ren en_source en 1k
Rready ready_source ready 1k
Rfast fast_source fast 1k

* clock keeps running at 10.24 MHz
Vclk clk_source 0 dc 0 PULSE(0 {vdd} 9.95n 100p 100p 48.728n 97.65625n)
Rclk clk_source clk 50

* inputs at the common mode, 1 mV apart
Vinp inp_source 0 0.9005
Vinn inn_source 0 0.8995
Rinp inp_source inp 2k
Rinn inn_source inn 2k

* device under test
Xcomparator vdd 0 inp inn clk en ready fast bs dp dn comparator
Xdac vdd 0 refp refn en dp dn o1p o1n o2p o2n dac
Cbs bs 0 50f

* DAC resistors
XR1p o1p summing 0 sky130_fd_pr__res_high_po w=0.69 l=340
XR1n o1n summing 0 sky130_fd_pr__res_high_po w=0.69 l=340
XR2p o2p summing 0 sky130_fd_pr__res_high_po w=0.69 l=664
XR2n o2n summing 0 sky130_fd_pr__res_high_po w=0.69 l=664

.control
save i(Vdd) i(Vrefp) i(Vrefn) v(vdd) v(xcomparator.clks)

* leakage with the clock pin held low, then high
* Taken from operating points, because an average of the transient current over whole clock
* periods carries a few nA of residue from the clock's displacement current with Gear integration.
op
let supply = v(vdd)
let idd_low = -i(Vdd)
let iref_low = abs(i(Vrefp)) + abs(i(Vrefn))
set idd_low = $&idd_low
set iref_low = $&iref_low
alter @vclk[dc] = $&supply
op
let idd_off_na = max(-i(Vdd), $idd_low) * 1e9
let iref_off_na = max(abs(i(Vrefp)) + abs(i(Vrefn)), $iref_low) * 1e9
print idd_off_na iref_off_na

* gated clock stays still while the pin toggles
tran 100p 2u 0 100p
meas tran clks_high max v(xcomparator.clks) from=1.0234u to=2u
meas tran clks_low min v(xcomparator.clks) from=1.0234u to=2u
let clock_swing_off_v = clks_high - clks_low
print clock_swing_off_v
.endc
.end
