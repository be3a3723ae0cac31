* Noise breakdown test deck
.include cells.spice
Vsup vdd 0 1.8
Xbias vdd 0 ctl ibias bias
XMl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2
Xdac vdd 0 ctl ctl o1p o1n dac
Xamp vdd 0 sump sumn x1p x1n vcm ibias ctl ota
Xnet vdd 0 inp inn sump sumn ctl network1
Rdcp x1n sump 10meg noisy=0
.control
noise v(x1p,x1n) Vin dec 50 10 80k 1
print all > noise_devices.txt
.endc
.end
