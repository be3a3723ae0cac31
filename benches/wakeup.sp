* Wake-up from enable, fast mode, -6 dBFS DC input
.include cells/integrator1.spice
.include cells/integrator2.spice
.include cells/sapct.spice
.param fclk=10.24e6 fastpin={vdd} ten=1u
.param udc={0.8*10**(-6/20)}
.include benches/sources.inc

* DC input through 100 ohm
Vinp inp_src 0 {0.9+udc/2}
Rinp inp_src inp 100
Vinn inn_src 0 {0.9-udc/2}
Rinn inn_src inn 100

.tran 5n 30.5u
.control
save v(bs) v(inp) v(inn) xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.ready xdut.vcm xdut.dp xdut.dn
run
let t_stop = 1u + 4u + 256/10.24e6
let x1d = v(xdut.x1p) - v(xdut.x1n)
let x2d = v(xdut.x2p) - v(xdut.x2n)
meas tran x1_hi max x1d from=1u to=$&t_stop
meas tran x1_lo min x1d from=1u to=$&t_stop
meas tran x2_hi max x2d from=1u to=$&t_stop
meas tran x2_lo min x2d from=1u to=$&t_stop
let peak_v = max(max(abs(x1_hi), abs(x1_lo)), max(abs(x2_hi), abs(x2_lo)))
print peak_v

* loop state when ready releases it
meas tran t_ready when v(xdut.ready)=0.9 rise=1
meas tran x1_start find x1d at=$&t_ready
meas tran x2_start find x2d at=$&t_ready
let start_state_mv = max(abs(x1_start), abs(x2_start)) * 1e3
print start_state_mv
echo "enable_s = 1e-6"
set wr_singlescale

* DAC drive at the simulator's own time points, every digit of time kept
let dac_drive = v(xdut.dp) - v(xdut.dn)
set numdgt=15
wrdata dac.txt dac_drive

* other records on a fixed grid
linearize v(bs) v(inp) v(inn) xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.vcm xdut.ready
wrdata wake.txt v(bs) v(inp,inn) xdut.x1p xdut.x1n xdut.x2p xdut.x2n
wrdata reset.txt xdut.vcm xdut.ready
.endc
.end
