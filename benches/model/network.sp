Integrator network resistors and capacitor banks, both networks, both modes

* supply and controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vready ready 0 {vdd}
Vfast fast 0 {vdd}
Vcm vcm 0 0.9

* every port at the common mode, each pair driven differentially in its own run
Vinp inp 0 dc 0.9 ac 0
Vinn inn 0 dc 0.9 ac 0
Vdacp dacp 0 dc 0.9 ac 0
Vdacn dacn 0 dc 0.9 ac 0
Vx1p x1p 0 dc 0.9 ac 0
Vx1n x1n 0 dc 0.9 ac 0
Vx2p x2p 0 dc 0.9 ac 0
Vx2n x2n 0 dc 0.9 ac 0

* summing nodes held at the common mode, each source reads the current into its node
Vs1p sum1p vcm 0
Vs1n sum1n vcm 0
Vs2p sum2p vcm 0
Vs2n sum2n vcm 0

* the second network's coupling input shares x1 with the first network's output, and its
* DAC input shares dacp and dacn
Xnet1 vdd 0 inp inn dacp dacn x2p x2n x1p x1n sum1p sum1n en ready fast network1
Xnet2 vdd 0 x1p x1n dacp dacn x2p x2n sum2p sum2n en ready fast network2

.control
* Resistors are read at 100 Hz, where the banks carry no current from the held ports.
* The C2 branch is read at 1 MHz, where Rs is a few percent of its impedance.
let low = 100
let high = 1e6

* input resistor
alter vinp acmag=0.5
alter vinn acmag=0.5
alter vinn acphase=180
ac lin 1 100 100
let r_in1 = 0.5 / real(i(vs1p))
print r_in1
alter vinp acmag=0
alter vinn acmag=0

* DAC resistors, crossed to the opposite summing node
alter vdacp acmag=0.5
alter vdacn acmag=0.5
alter vdacn acphase=180
ac lin 1 100 100
let r_dac1 = 0.5 / real(i(vs1n))
let r_dac2 = 0.5 / real(i(vs2n))
print r_dac1 r_dac2
alter vdacp acmag=0
alter vdacn acmag=0

* C1 bank from x1n to sum1p in fast mode, and the coupling resistor from x1p to sum2p
alter vx1p acmag=0.5
alter vx1n acmag=0.5
alter vx1n acphase=180
ac lin 1 100 100
let c1_fast = -imag(i(vs1p)) / (2 * pi * low * 0.5)
let r_12 = 0.5 / real(i(vs2p))
print c1_fast r_12
alter vx1p acmag=0
alter vx1n acmag=0

* resonator T network from x2 to the opposite summing node
alter vx2p acmag=0.5
alter vx2n acmag=0.5
alter vx2n acphase=180
ac lin 1 100 100
let r_res = 0.5 / real(i(vs1n))
print r_res

* C2 branch from x2n to sum2p in fast mode
ac lin 1 1meg 1meg
let branch = -0.5 / i(vs2p)
let r_s = real(branch)
let c2_fast = -1 / (2 * pi * high * imag(branch))
print r_s c2_fast

* C2 branch in slow mode
alter vfast dc=0
ac lin 1 1meg 1meg
let branch = -0.5 / i(vs2p)
let c2_slow = -1 / (2 * pi * high * imag(branch))
print c2_slow
alter vx2p acmag=0
alter vx2n acmag=0

* C1 bank in slow mode
alter vx1p acmag=0.5
alter vx1n acmag=0.5
alter vx1n acphase=180
ac lin 1 100 100
let c1_slow = -imag(i(vs1p)) / (2 * pi * low * 0.5)
print c1_slow
.endc
.end
