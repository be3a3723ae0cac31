* Overload recovery, fast mode, DC step over full scale, then zero or a tone
.include cells/integrator1.spice
.include cells/integrator2.spice
.include cells/sapct.spice
.param fclk=10.24e6 fastpin={vdd} ten=0.2u
.param level=1.5 ton={128.25/fclk} cycles=100
.param dbfs=-6 after=0 fin=20e3
.param atone={after*0.8*10**(dbfs/20)}
.param toff={ton+cycles/fclk}
.include benches/sources.inc

* input steps through 100 ohm a quarter cycle after a clock edge, then the tone starts if after=1
Vinp inp_src tonep pwl(0 0.9 {ton} 0.9 {ton+1n} {0.9+0.4*level} {toff} {0.9+0.4*level} {toff+1n} 0.9)
Vtonep tonep 0 sin(0 {atone/2} {fin} {toff})
Rinp inp_src inp 100
Vinn inn_src tonen pwl(0 0.9 {ton} 0.9 {ton+1n} {0.9-0.4*level} {toff} {0.9-0.4*level} {toff+1n} 0.9)
Vtonen tonen 0 sin(0 {-atone/2} {fin} {toff})
Rinn inn_src inn 100

.tran 5n 54u
.control
save v(bs) v(inp) v(inn) xdut.ready xdut.x1p xdut.x1n xdut.x2p xdut.x2n
run
meas tran t_ready when v(xdut.ready)=0.9 rise=1
set wr_singlescale
linearize v(bs) v(inp) v(inn) xdut.ready xdut.x1p xdut.x1n xdut.x2p xdut.x2n
wrdata record.txt v(bs) v(inp,inn) xdut.ready xdut.x1p xdut.x1n xdut.x2p xdut.x2n
.endc
.end
