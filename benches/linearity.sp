* Transistor harmonics, fast mode, -3 dBFS at bin 3 of 2048
.include cells/integrator1.spice
.include cells/integrator2.spice
.include cells/sapct.spice
.param fclk=10.24e6 fastpin={vdd} ten=0.2u
.param level=-3
.param ain={0.8*10**(level/20)} fin={3*10.24e6/2048}
.include benches/sources.inc

* coherent differential tone through 100 ohm
Vinp inp_src 0 sin(0.9 {ain/2} {fin})
Rinp inp_src inp 100
Vinn inn_src 0 sin(0.9 {-ain/2} {fin})
Rinn inn_src inn 100

.tran 5n 230u
.meas tran level_dbfs param='level'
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
