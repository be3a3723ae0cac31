* Operating power, fast and slow mode
.include cells/integrator1.spice
.include cells/integrator2.spice
.include cells/sapct.spice

* references and mid-scale input shared by both modulators
Vrefp refp_src 0 1.3
Rrefp refp_src refp 10
Crefp refp 0 1n
Vrefn refn_src 0 0.5
Rrefn refn_src refn 10
Crefn refn 0 1n
Vin in_src 0 0.9
Rinp in_src inp 100
Rinn in_src inn 100
Ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
Ren en_src en 1k

* fast-mode modulator on its own supply and reference taps
Vsupf vddf 0 {vdd}
Vtapfp refp rpf 0
Vtapfn refn rnf 0
Vclkf clkf 0 pulse(0 {vdd} 0 100p 100p {0.5/10.24e6-100p} {1/10.24e6})
Xfast vddf 0 inp inn rpf rnf clkf en vddf bsf sapct
Cbsf bsf 0 50f

* slow-mode modulator on its own supply and reference taps
Vsups vdds 0 {vdd}
Vtapsp refp rps 0
Vtapsn refn rns 0
Vclks clks 0 pulse(0 {vdd} 0 100p 100p {0.5/2.56e6-100p} {1/2.56e6})
Xslow vdds 0 inp inn rps rns clks en 0 bss sapct
Cbss bss 0 50f

.tran 5n 16u
.control
save v(vddf) v(vdds) vsupf#branch vsups#branch vtapfp#branch vtapsp#branch
run
let p_fast = v(vddf) * (vtapfp#branch - vsupf#branch)
let p_slow = v(vdds) * (vtapsp#branch - vsups#branch)
meas tran w_fast avg p_fast from=6u to=16u
meas tran w_slow avg p_slow from=6.0u to=15.765625u
let fast_mw = w_fast * 1e3
let slow_mw = w_slow * 1e3
print fast_mw slow_mw
.endc
.end
