* Overload, fast mode, DC input
.include cells/integrator1.spice
.include cells/integrator2.spice
.include cells/sapct.spice
.param fclk=10.24e6 fastpin={vdd} ten=0.2u
.param level=0.8
.include benches/sources.inc

* DC input through 100 ohm, level in units of full scale
Vinp inp_src 0 {0.9+0.4*level}
Rinp inp_src inp 100
Vinn inn_src 0 {0.9-0.4*level}
Rinn inn_src inn 100

.tran 5n 36u
.control
save v(bs) v(inp) v(inn) xdut.ready xdut.x1p xdut.x1n xdut.x2p xdut.x2n
run
meas tran t_ready when v(xdut.ready)=0.9 rise=1
set wr_singlescale
linearize v(bs) v(inp) v(inn) xdut.ready xdut.x1p xdut.x1n xdut.x2p xdut.x2n
wrdata record.txt v(bs) v(inp,inn) xdut.ready xdut.x1p xdut.x1n xdut.x2p xdut.x2n
.endc
.end
