* Loop filter swing, slow mode, -3 dBFS at 15 kHz
.include cells/integrator1.spice
.include cells/integrator2.spice
.include cells/sapct.spice
.param fclk=2.56e6 fastpin=0 ten=0.2u
.param ain={0.8*10**(-3/20)} fin=15e3
.include benches/sources.inc

* differential tone through 100 ohm
Vinp inp_src 0 sin(0.9 {ain/2} {fin})
Rinp inp_src inp 100
Vinn inn_src 0 sin(0.9 {-ain/2} {fin})
Rinn inn_src inn 100

.tran 10n 155u
.control
save v(bs) v(inp) v(inn) xdut.ready xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.dp xdut.dn
run
meas tran t_ready when v(xdut.ready)=0.9 rise=1
let t_start = t_ready + 64/2.56e6
let t_stop = t_start + 320/2.56e6
let x1d = v(xdut.x1p) - v(xdut.x1n)
let x2d = v(xdut.x2p) - v(xdut.x2n)
meas tran x1_hi max x1d from=$&t_start to=$&t_stop
meas tran x1_lo min x1d from=$&t_start to=$&t_stop
meas tran x2_hi max x2d from=$&t_start to=$&t_stop
meas tran x2_lo min x2d from=$&t_start to=$&t_stop
let x1_peak_v = max(abs(x1_hi), abs(x1_lo))
let x2_peak_v = max(abs(x2_hi), abs(x2_lo))
print x1_peak_v x2_peak_v
echo "window_start_s = $&t_start"
set wr_singlescale

* DAC drive at the simulator's own time points, every digit of time kept
let dac_drive = v(xdut.dp) - v(xdut.dn)
set numdgt=15
wrdata dac.txt dac_drive
wrdata swing.txt x1d x2d

* other records on a fixed grid
linearize v(bs) v(inp) v(inn)
wrdata bits.txt v(bs) v(inp,inn)
.endc
.end
