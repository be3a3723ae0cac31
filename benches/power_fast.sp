* Operating power, fast mode
.include cells/integrator1.spice
.include cells/integrator2.spice
.include cells/sapct.spice

* references through their source impedance, each tapped at the pin
Vrefp refp_src 0 1.3
Rrefp refp_src refp 10
Crefp refp 0 1n
Vrefn refn_src 0 0.5
Rrefn refn_src refn 10
Crefn refn 0 1n
Vtapp refp rp 0
Vtapn refn rn 0

* mid-scale input through 100 ohm, enable through 1 k
Vin in_src 0 0.9
Rinp in_src inp 100
Rinn in_src inn 100
Ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
Ren en_src en 1k

* supply, 10.24 MHz clock with 100 ps edges, fast pin high
Vsup vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 100p 100p {0.5/10.24e6-100p} {1/10.24e6})
Xdut vdd 0 inp inn rp rn clk en vdd bs sapct
Cbs bs 0 50f

.tran 5n 16u
.control
save v(vdd) vsup#branch vtapp#branch xdut.ready
run

* the whole window inside the run, and the loop awake before it starts
let t_end = time[length(time)-1]
if t_end < 16e-6
echo "Error: the run ended at $&t_end s, before the end of the window at 16 us"
end
meas tran t_ready when v(xdut.ready)=0.9 rise=1
if t_ready > 6e-6
echo "Error: ready rose at $&t_ready s, after the window's start at 6 us"
end

* supply and refp current, both at the supply voltage
let p_fast = v(vdd) * (vtapp#branch - vsup#branch)
meas tran w_fast avg p_fast from=6u to=16u
let fast_mw = w_fast * 1e3
print fast_mw
.endc
.end
