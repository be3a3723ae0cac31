* First integrator
.subckt integrator1 vdd vss inp inn dacp dacn x2p x2n x1p x1n vcm ibias en ready fast
Xamp vdd vss sump sumn x1p x1n vcm ibias en ota
Xnet vdd vss inp inn dacp dacn x2p x2n x1p x1n sump sumn en ready fast network1
.ends integrator1
