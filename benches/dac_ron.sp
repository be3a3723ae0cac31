DAC on-resistance
* supplies, references and a settled decision
Vdd vdd 0 {vdd}
Vrp refp 0 1.3
Vrn refn 0 0.5
Ven en 0 {vdd}
Vsum sum 0 0.9
Vdp dp 0 {vdd}
Vdn dn 0 0

* device under test
Xdac vdd 0 refp refn en dp dn o1p o1n o2p o2n dac

* sense the current into each DAC resistor
Vs1p o1p a1p 0
Vs1n o1n a1n 0
Vs2p o2p a2p 0
Vs2n o2n a2n 0
R1p a1p sum 128k
R1n a1n sum 128k
R2p a2p sum 313k
R2n a2n sum 313k

.control
op
* take the on-resistance of each path
let ron1p = (1.3 - v(o1p)) / i(Vs1p)
let ron1n = (v(o1n) - 0.5) / (-i(Vs1n))
let ron2p = (1.3 - v(o2p)) / i(Vs2p)
let ron2n = (v(o2n) - 0.5) / (-i(Vs2n))
let ron1_ohm = max(ron1p, ron1n)
let ron2_ohm = max(ron2p, ron2n)
print ron1_ohm ron2_ohm
.endc
.end
