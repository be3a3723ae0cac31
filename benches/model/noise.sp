First integrator input-referred noise, both modes

* supply, references and controls
Vsup vdd 0 {vdd}
Vrefp refp 0 1.3
Vrefn refn 0 0.5
Vvcm vcm 0 0.9
Vctl ctl 0 {vdd}
Vfast fast 0 {vdd}

* bias block, ib2 into a diode as the second OTA would take it
Xbias vdd 0 ctl fast ibias ib2 ready bias
XMl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2

* balanced input from a noiseless source, at +FS to balance the DAC at DC
Vin inp cmi dc 0.4 ac 1
Vcmi cmi 0 0.9
Ebal inn cmi inp cmi -1

* DAC held in one state, second integrator output at mid-scale
Xdac vdd 0 refp refn ctl ctl 0 o1p o1n o2p o2n dac
Rl2p o2p vcm 313k noisy=0
Rl2n o2n vcm 313k noisy=0
Vx2p x2p 0 0.9
Vx2n x2n 0 0.9

* first integrator, held at DC by a noiseless 10 M across each bank
Xamp vdd 0 sump sumn x1p x1n vcm ibias ctl ota
Xnet vdd 0 inp inn o1p o1n x2p x2n x1p x1n sump sumn ctl ctl fast network1
Rdcp x1n sump 10meg noisy=0
Rdcn x1p sumn 10meg noisy=0
Cl1p x1p 0 30f
Cl1n x1n 0 30f

* KLU gives wrong noise figures, so this deck takes the sparse solver
.options sparse
.control

* fast mode, 80 kHz band
op
noise v(x1p,x1n) Vin dec 50 10 80k
setplot noise2
let noise_fast_uv = 2 * inoise_total * 1e6
let noise_fast_v2hz = (2 * inoise_total)^2 / (80e3 - 10)
print noise_fast_uv noise_fast_v2hz

* slow mode, 20 kHz band
alter vfast dc=0
op
noise v(x1p,x1n) Vin dec 50 10 20k
setplot noise4
let noise_slow_uv = 2 * inoise_total * 1e6
let noise_slow_v2hz = (2 * inoise_total)^2 / (20e3 - 10)
print noise_slow_uv noise_slow_v2hz
.endc
.end
