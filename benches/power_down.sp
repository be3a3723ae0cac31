* Power-down current with the clock running
.include cells/integrator1.spice
.include cells/integrator2.spice
.include cells/sapct.spice
.param fclk=10.24e6 fastpin={vdd} ten=1
.include benches/sources.inc

* inputs at mid-scale through 100 ohm
Vinp inp_src 0 0.9
Rinp inp_src inp 100
Vinn inn_src 0 0.9
Rinn inn_src inn 100

.tran 1n 4u
.control
save vsup#branch vrefp#branch vrefn#branch vinp#branch vinn#branch
run
meas tran i_sup avg vsup#branch from=2u to=4u
meas tran i_refp avg vrefp#branch from=2u to=4u
meas tran i_refn avg vrefn#branch from=2u to=4u
meas tran i_inp avg vinp#branch from=2u to=4u
meas tran i_inn avg vinn#branch from=2u to=4u
let current_ua = (abs(i_sup) + abs(i_refp) + abs(i_refn)) * 1e6
let input_ua = (abs(i_inp) + abs(i_inn)) * 1e6
print current_ua input_ua
.endc
.end
