* Cells for the noise breakdown tests
* ota, extracted by the project
.SUBCKT ota VDD vss inp inn outp outn vcm ibias en
* input pair, drain and source as an extraction writes them
X1 tail INP o1p vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=1.5
+ m=8 mult=8
X2 o1n inn tail vss sky130_fd_pr__nfet_01v8_lvt w = 4.5 l=1.5 ; the other half
* loads, one named like an input device
Xmip vdd pc o1p vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75
X4 o1n pc vdd vdd
+ sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75
* start guard: gated from kick, the device driving kick, and a bleed on ibias
X5 o1p kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X6 kick en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 $ pulls kick up
X7 vss ibias o1n vss sky130_fd_pr__nfet_01v8 w=2 l=1
* output stage in a cell of its own
Xout outp o1p vdd ota_stage
X27 o1p zp vss sky130_fd_pr__res_high_po_0p69 l=10
C1 o1p vss 1e-15
.ENDS ota

.subckt ota_stage out in supply
X1 out in supply supply sky130_fd_pr__pfet_01v8_lvt w=6 l=1
.ends ota_stage

.subckt network1 vdd vss inp inn sump sumn en
XMsip rip run sump vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XMsin rin run sumn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
.ends network1

* the DAC's own o1p is not the OTA's
.subckt dac vdd vss dp dn o1p o1n
XMd1pp o1p dn high1 vdd sky130_fd_pr__pfet_01v8 w=56 l=0.15
.ends dac

.subckt bias vdd vss en ib1
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
.ends bias
