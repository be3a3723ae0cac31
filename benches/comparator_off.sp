Comparator and DAC power-down leakage
.option method=trap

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
Vclk clk_source 0 PULSE(0 {vdd} 9.95n 100p 100p 48.728n 97.65625n)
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
save i(Vdd) i(Vrefp) i(Vrefn)
tran 100p 2u 0 100p

* average over the last ten clock periods
meas tran supply_current AVG i(Vdd) FROM=1.0234u TO=2u
meas tran refp_current AVG i(Vrefp) FROM=1.0234u TO=2u
meas tran refn_current AVG i(Vrefn) FROM=1.0234u TO=2u
let idd_off_na = -supply_current * 1e9
let iref_off_na = (abs(refp_current) + abs(refn_current)) * 1e9
print idd_off_na iref_off_na
.endc
.end
