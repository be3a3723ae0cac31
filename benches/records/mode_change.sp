* Mode change while running, -6 dBFS DC input
.include cells/integrator1.spice
.include cells/integrator2.spice
.include cells/sapct.spice
.param ten=0.2u udc={0.8*10**(-6/20)}
.param fclk1=2.56e6 fclk2=10.24e6 fast1=0 fast2=1
.param cycles1=82 cycles2=150 cycles3=250
.param tfast={(cycles1+0.25)/fclk1} tclock={(cycles1+cycles2)/fclk1}
.param tend={tclock+cycles3/fclk2}

* supply and references through their source impedance
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 0.5
Cdec vdd 0 1n
Vrefp refp_src 0 1.3
Rrefp refp_src refp 10
Crefp refp 0 1n
Vrefn refn_src 0 0.5
Rrefn refn_src refn 10
Crefn refn 0 1n

* clock at fclk1 for cycles1 + cycles2 periods, then at fclk2
* The two pulse sources are in series, so the second starts exactly where the first stops.
Vclk1 clk_src clk_mid pulse(0 {vdd} 0 100p 100p {0.5/fclk1-100p} {1/fclk1} {cycles1+cycles2})
Vclk2 clk_mid 0 pulse(0 {vdd} {tclock} 100p 100p {0.5/fclk2-100p} {1/fclk2})
Rclk clk_src clk 50

* enable, and the fast pin stepped a quarter cycle after a clock edge
Ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
Ren en_src en 1k
Vfast fast_src 0 pwl(0 {fast1*vdd} {tfast} {fast1*vdd} {tfast+1n} {fast2*vdd})
Rfast fast_src fast 1k

* device and its output load
Xdut vdd 0 inp inn refp refn clk en fast bs sapct
Cbs bs 0 50f

* DC input through 100 ohm
Vinp inp_src 0 {0.9+udc/2}
Rinp inp_src inp 100
Vinn inn_src 0 {0.9-udc/2}
Rinn inn_src inn 100

.tran 5n {tend}
.control
save v(bs) v(inp) v(inn) xdut.ready xdut.x1p xdut.x1n xdut.x2p xdut.x2n
run
meas tran t_ready when v(xdut.ready)=0.9 rise=1
set wr_singlescale
linearize v(bs) v(inp) v(inn) xdut.ready xdut.x1p xdut.x1n xdut.x2p xdut.x2n
wrdata record.txt v(bs) v(inp,inn) xdut.ready xdut.x1p xdut.x1n xdut.x2p xdut.x2n
.endc
.end
