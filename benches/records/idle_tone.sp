* Idle tone, fast mode, 0.5 mV differential DC over 8192 cycles
.include cells/integrator1.spice
.include cells/integrator2.spice
.include cells/sapct.spice
.param fclk=10.24e6 fastpin={vdd} ten=0.2u
.param vdc=0.5m
.include benches/sources.inc

* differential DC through 100 ohm
Vinp inp_src 0 {0.9+vdc/2}
Rinp inp_src inp 100
Vinn inn_src 0 {0.9-vdc/2}
Rinn inn_src inn 100

.tran 5n 830u
.control
save v(bs) xdut.ready xdut.dp xdut.dn
run
meas tran t_ready when v(xdut.ready)=0.9 rise=1
let t_start = t_ready + 256/10.24e6
echo "window_start_s = $&t_start"
set wr_singlescale

* DAC drive at the simulator's own time points, every digit of time kept
let dac_drive = v(xdut.dp) - v(xdut.dn)
set numdgt=15
wrdata dac.txt dac_drive

* other records on a fixed grid
linearize v(bs)
wrdata bits.txt v(bs)
.endc
.end
