* Second integrator
.subckt integrator2 vdd vss x1p x1n dacp dacn x2p x2n vcm ibias en ready fast
Xamp vdd vss sump sumn x2p x2n vcm ibias en ota
Xnet vdd vss x1p x1n dacp dacn x2p x2n sump sumn en ready fast network2
.ends integrator2
