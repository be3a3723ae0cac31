* Two-stage Miller OTA with CMFB

* Common-mode sense resistor, 500 k in three matched strips
.subckt ota_sense a b sub
XR1 a n1 sub sky130_fd_pr__res_high_po w=0.69 l=352.19 ; strip length with its heads gives the piece's resistance
XR2 n1 n2 sub sky130_fd_pr__res_high_po w=0.69 l=352.19
XR3 n2 b sub sky130_fd_pr__res_high_po w=0.69 l=352.19
.ends ota_sense

.subckt ota vdd vss inp inn outp outn vcm ibias en

* enable inverter
XMie enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static control
XMiep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias input and NMOS mirrors
* Ratios that set the CMFB balance use repeated unit devices, because the
* kit's width-dependent threshold spoils ratios of unequal widths. Each group of
* units is one kit device with m and mult equal, which the simulator evaluates
* once while the kit draws the mismatch of all the units.
XMb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 ; two 5 uA units in fast mode
XMt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 ; eight units, 40 uA for the input pair
XMsp outp ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; about 90 uA, the output pole needs this gm2 for 55 degrees in slow mode
XMsn outn ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMct ctail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 ; four units, 20 uA for the CMFB pair
XMkp o1p ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bleed pulls o1 down while the pair is off, so a low start cannot latch
XMkn o1n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
XMip o1p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=36 l=1.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; LVT keeps the tail in saturation at 1.7 V and -40 C
XMin o1n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=36 l=1.5 ad=10.44 as=10.44 pd=72.58 ps=72.58

* first-stage loads driven by the CMFB
XMlp o1p pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=5 mult=5 ; five units
XMln o1n pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=5 mult=5

* output stage
XMop outp o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; LVT leaves 0.5 V of swing headroom at 1.7 V and -40 C
XMon outn o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* Miller compensation
XRzp o1p zp vss sky130_fd_pr__res_high_po w=0.69 l=10 ; about 5.6 k, zero in the left half plane, set with the drawn core's output load
XRzn o1n zn vss sky130_fd_pr__res_high_po w=0.69 l=10
XCcp zp outp sky130_fd_pr__cap_mim_m3_1 w=23.7 l=23.7 ; 1.1 pF with the input pair sets GBW, margin kept with the drawn core
XCcn zn outn sky130_fd_pr__cap_mim_m3_1 w=23.7 l=23.7

* common-mode sense
XRsp outp cms vss ota_sense ; 500 k, light load on the second stage
XRsn outn cms vss ota_sense
XCsp cms outp sky130_fd_pr__cap_mim_m3_1 w=12.06 l=12.06 ; 300 fF lead keeps the sense flat past the CM crossover with the drawn wiring on pc and cms
XCsn cms outn sky130_fd_pr__cap_mim_m3_1 w=12.06 l=12.06

* CMFB amplifier
XMca pc cms ctail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low gm keeps the CM crossover well below the diode pole
XMcb pr vcm ctail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcd pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2 ; two units, the loads are 2.5 times this diode
XMcr pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2

* power-down switches
XMxb ibias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, gates only
XMxc pc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxop o1p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeps the output PMOS off
XMxon o1n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ota
