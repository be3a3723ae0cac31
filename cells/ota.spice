* Two-stage Miller OTA with CMFB

* Common-mode sense resistor, 500 k in six matched pieces
.subckt ota_sense a b sub
XR1 a n1 sub sky130_fd_pr__res_high_po w=0.69 l=175.53 ; piece length with its heads gives a sixth of the resistance, drawn as two strips
XR2 n1 n2 sub sky130_fd_pr__res_high_po w=0.69 l=175.53
XR3 n2 n3 sub sky130_fd_pr__res_high_po w=0.69 l=175.53
XR4 n3 n4 sub sky130_fd_pr__res_high_po w=0.69 l=175.53
XR5 n4 n5 sub sky130_fd_pr__res_high_po w=0.69 l=175.53
XR6 n5 b sub sky130_fd_pr__res_high_po w=0.69 l=175.53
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
XMcta ctaila ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 ; two units a side, 20 uA for the CMFB pair
XMctb ctailb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2

* input pair
XMip o1p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=72 l=1.5 ad=20.88 as=20.88 pd=144.6 ps=144.6 ; LVT keeps the tail in saturation at 1.7 V and -40 C, wide for low flicker noise
XMin o1n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=72 l=1.5 ad=20.88 as=20.88 pd=144.6 ps=144.6

* first-stage loads driven by the CMFB
XMlp o1p pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4 ; four units, twice the CMFB diode, carry the pair's 20 uA, l=1.5 for low flicker noise
XMln o1n pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4

* output stage
XMop outp o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; LVT leaves 0.5 V of swing headroom at 1.7 V and -40 C
XMon outn o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* Miller compensation
XRzp o1p zp vss sky130_fd_pr__res_high_po w=0.69 l=9.5 ; about 5.0 k, zero in the left half plane, set with the drawn core's output load
XRzn o1n zn vss sky130_fd_pr__res_high_po w=0.69 l=9.5
XCcp zp outp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 m=4 mult=4 ; 1.8 pF with the wide pair sets GBW, margin kept at nominal current and -40 C, four squares with the perimeter of one 30 um plate's capacitance
XCcn zn outn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 m=4 mult=4

* common-mode sense
XRsp outp cms vss ota_sense ; 500 k, light load on the second stage
XRsn outn cms vss ota_sense
XCsp cms outp sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2 ; 300 fF lead keeps the sense flat past the CM crossover with the drawn wiring on pc and cms
XCsn cms outn sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2

* CMFB amplifier
* The pair's sources are split and joined through a resistor, which lowers its gm, so the CM
* crossover stays well below the load diode's pole, at no cost in headroom.
XRdeg ctaila ctailb vss sky130_fd_pr__res_high_po w=0.69 l=40 ; about 20 k sets the pair's gm, and so the CM crossover
XMca pc cms ctaila vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; wide for a low gate drive, so the CMFB tail keeps its headroom
XMcb pr vcm ctailb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMcd pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2 ; two units, the loads are twice this diode
XMcr pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2

* start guard
* A start with the outputs low leaves the pair and the loads off and o1 floating high, so the
* outputs latch at ground. The guard pulls o1 down only while the sensed common mode is below
* about 0.5 V, and carries no current, so adds no noise, once the OTA runs.
XMgp o1p kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls o1 well below the loads' leakage
XMgn o1n kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn kick cms vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; trips near its threshold, far below 0.9 V
XMdp kick cms pe vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, tens of nA at 0.9 V
XMde pe enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cuts the detector in power-down
XMdo kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the guard off in power-down

* power-down switches
XMxb ibias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, gates only
XMxc pc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxop o1p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeps the output PMOS off
XMxon o1n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ota
