OTA open-loop gain with a fixed load

* supplies and controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vcm vcm 0 0.9
Ib vdd ibias 10u

* DC feedback through large inductors, AC drive through large capacitors
Lfp outp inn 1e6
Lfn outn inp 1e6
Vacp acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac 0.5 180
Cacp acp inp 1
Cacn acn inn 1

* load per side
Clp outp 0 2p
Cln outn 0 2p
Vlcm lcm 0 0.9
Rlp outp lcm 100k
Rln outn lcm 100k

Xdut vdd 0 inp inn outp outn vcm ibias en ota

.control
op
print v(outp) v(outn) v(inp) v(xdut.o1p) v(xdut.tail) v(xdut.pc) v(xdut.cms) i(vdd)
ac dec 40 10 1e9
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_db = db(gain)
let phase_deg = cph(gain)*180/pi
meas ac a0_db find gain_db at=10
meas ac ugf when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=ugf
let gbw_mhz = ugf/1e6
let pm_deg = 180 + phase_ugf
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
