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
save vsup#branch vrefp#branch vrefn#branch vinp#branch vinn#branch xdut.xcmp.q xdut.xcmp.qb xdut.xcmp.heldq xdut.xcmp.heldb xdut.dp xdut.dn
run

* latch states at the operating point and at the end
let q_op_v = v(xdut.xcmp.q)[0]
let qb_op_v = v(xdut.xcmp.qb)[0]
let heldq_op_v = v(xdut.xcmp.heldq)[0]
let heldb_op_v = v(xdut.xcmp.heldb)[0]
let dp_op_v = v(xdut.dp)[0]
let dn_op_v = v(xdut.dn)[0]
print q_op_v qb_op_v heldq_op_v heldb_op_v dp_op_v dn_op_v
let last = length(v(xdut.dp)) - 1
let split_op = min(abs(qb_op_v - q_op_v), abs(heldq_op_v - heldb_op_v))
let split_end = min(abs(v(xdut.xcmp.qb)[last] - v(xdut.xcmp.q)[last]), abs(v(xdut.xcmp.heldq)[last] - v(xdut.xcmp.heldb)[last]))
let latch_split_v = min(split_op, split_end)
print latch_split_v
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
