* Overload, fast mode, 20 kHz tone
.include cells/integrator1.spice
.include cells/integrator2.spice
.include cells/sapct.spice
.param fclk=10.24e6 fastpin={vdd} ten=0.2u
.param dbfs=-3 fin=20e3
.param ain={0.8*10**(dbfs/20)}
.include benches/sources.inc

* differential tone through 100 ohm
Vinp inp_src 0 sin(0.9 {ain/2} {fin})
Rinp inp_src inp 100
Vinn inn_src 0 sin(0.9 {-ain/2} {fin})
Rinn inn_src inn 100

.tran 5n 60u
.control
save v(bs) v(inp) v(inn) xdut.ready xdut.x1p xdut.x1n xdut.x2p xdut.x2n
run
meas tran t_ready when v(xdut.ready)=0.9 rise=1
set wr_singlescale
linearize v(bs) v(inp) v(inn) xdut.ready xdut.x1p xdut.x1n xdut.x2p xdut.x2n
wrdata record.txt v(bs) v(inp,inn) xdut.ready xdut.x1p xdut.x1n xdut.x2p xdut.x2n
.endc
.end
