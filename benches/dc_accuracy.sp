* DC offset and gain error, fast mode, +0.4 V then -0.4 V differential
.include cells/integrator1.spice
.include cells/integrator2.spice
.include cells/sapct.spice
.param fclk=10.24e6 fastpin={vdd} ten=0.2u
.param first_v=0.4 second_v=-0.4
.include benches/sources.inc

* step a quarter cycle after edge 348, stop 64 + 256 cycles later with a margin
* Edge 348 leaves 64 settling cycles and a 256-cycle window before the step for a ready as late as 2.7 us.
.param step_cycles=348 stop_cycles=670
.param tstep={(step_cycles+0.25)/fclk}
.csparam tstep={tstep}

* DC levels through 100 ohm
Vinp inp_src 0 pwl(0 {0.9+first_v/2} {tstep} {0.9+first_v/2} {tstep+1n} {0.9+second_v/2})
Rinp inp_src inp 100
Vinn inn_src 0 pwl(0 {0.9-first_v/2} {tstep} {0.9-first_v/2} {tstep+1n} {0.9-second_v/2})
Rinn inn_src inn 100

.tran 5n {stop_cycles/fclk}
.control
save v(bs) v(inp) v(inn) xdut.ready xdut.dp xdut.dn
run
meas tran t_ready when v(xdut.ready)=0.9 rise=1
echo "ready_s = $&t_ready"
echo "step_s = $&tstep"

set wr_singlescale

* DAC drive at the simulator's own time points, every digit of time kept
let dac_drive = v(xdut.dp) - v(xdut.dn)
set numdgt=15
wrdata dac.txt dac_drive

* bitstream and input on a fixed grid
linearize v(bs) v(inp) v(inn)
wrdata bits.txt v(bs) v(inp,inn)
.endc
.end
