* Bias start-up, ready and supply ramp

* enable start, fast mode
Vsupa sa 0 pwl(0 0 100n {vdd})
Rsupa sa vdda 1
Vena ena0 0 pwl(0 0 1u 0 1.001u {vdd})
Rena ena0 ena 100
Rfsa vdda fsta 100
Xa vdda 0 ena fsta ib1a ib2a readya bias
Vm1a ib1a l1a 0
Vm2a ib2a l2a 0
XMLa1 l1a l1a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLa2 l2a l2a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CLa1 l1a 0 50f
CLa2 l2a 0 50f
CRa readya 0 200f

* enable start, slow mode
Vsupb sb 0 pwl(0 0 100n {vdd})
Rsupb sb vddb 1
Venb enb0 0 pwl(0 0 1u 0 1.001u {vdd})
Renb enb0 enb 100
Rfsb 0 fstb 100
Xb vddb 0 enb fstb ib1b ib2b readyb bias
Vm1b ib1b l1b 0
XMLb1 l1b l1b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLb2 ib2b ib2b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CLb1 l1b 0 50f
CLb2 ib2b 0 50f
CRb readyb 0 200f

* supply ramp over 100 us with en tied high
Vsupc sc 0 pwl(0 0 100u {vdd})
Rsupc sc vddc 1
Renc vddc enc 1k
Rfsc vddc fstc 100
Xc vddc 0 enc fstc ib1c ib2c readyc bias
Vm1c ib1c l1c 0
XMLc1 l1c l1c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLc2 ib2c ib2c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CLc1 l1c 0 50f
CLc2 ib2c 0 50f
CRc readyc 0 200f

* supply ramp over 1 ms with en tied high
Vsupd sd 0 pwl(0 0 1m {vdd})
Rsupd sd vddd 1
Rend vddd end 1k
Rfsd vddd fstd 100
Xd vddd 0 end fstd ib1d ib2d readyd bias
Vm1d ib1d l1d 0
XMLd1 l1d l1d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLd2 ib2d ib2d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CLd1 l1d 0 50f
CLd2 ib2d 0 50f
CRd readyd 0 200f

.control
set num_threads=1
save i(vm1a) i(vm2a) i(vsupa) v(readya) v(vdda) i(vm1b) v(readyb) i(vm1c) i(vm1d) v(ib1c) v(ib1d)

* run the enable starts
tran 2n 12u
meas tran vfinal find v(vdda) at=11.9u
let half = vfinal/2
meas tran ifast find i(vm1a) at=11.9u
meas tran iout2 find i(vm2a) at=11.9u
meas tran isupply find i(vsupa) at=11.9u
meas tran ioff find i(vsupa) at=0.95u
meas tran islow find i(vm1b) at=11.9u
let error = abs(i(vm1a)/ifast - 1) - 0.05
meas tran tsettle when error=0 fall=last
meas tran tready when v(readya)=$&half rise=1
meas tran treadyslow when v(readyb)=$&half rise=1
meas tran readyoff max v(readya) from=0.2u to=0.99u
let start_us = (tsettle - 1u)*1e6
let ready_us = (tready - 1u)*1e6
let ready_slow = (treadyslow - 1u)*1e6
let margin_us = ready_us - start_us
let ib_fast = ifast*1e6
let ib_slow = islow*1e6
let mismatch = (iout2/ifast - 1)*100
let block_ua = (-isupply - ifast - iout2)*1e6
let off_ua = -ioff*1e6
echo "start_time_us = $&start_us"
echo "ready_time_us = $&ready_us"
echo "ready_margin_us = $&margin_us"
echo "ready_slow_us = $&ready_slow"
echo "ready_off_v = $&readyoff"
echo "ib_fast_ua = $&ib_fast"
echo "ib_slow_ua = $&ib_slow"
echo "ib_match_pct = $&mismatch"
echo "bias_current_ua = $&block_ua"
echo "off_current_ua = $&off_ua"

* run the supply ramps
tran 20n 1.05m 0 100n
meas tran iramp find i(vm1c) at=110u
meas tran iramplong find i(vm1d) at=1.04m
let ratio = iramp/tran1.ifast
let ratio_long = iramplong/tran1.ifast
echo "ramp_ratio = $&ratio"
echo "ramp_1ms_ratio = $&ratio_long"
.endc

.end
