* Reference midpoint divider
.subckt vcm vdd vss refp refn en vcm

* local enable inverse
XMENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; l above minimum to trim leakage
XMENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n width

* power-down switches
XMSWP top enb refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 1 kOhm with body effect, close to the n switch
XMSWN bottom en refn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 1 kOhm at 1.3 V drive

* divider halves
XRU1 top u1 vss sky130_fd_pr__res_high_po w=0.69 l=51.93 ; 200 kOhm and 2 uA from the reference, drawn as eight strips whose heads add up to one 423.35 um strip
XRU2 u1 u2 vss sky130_fd_pr__res_high_po w=0.69 l=51.93
XRU3 u2 u3 vss sky130_fd_pr__res_high_po w=0.69 l=51.93
XRU4 u3 u4 vss sky130_fd_pr__res_high_po w=0.69 l=51.93
XRU5 u4 u5 vss sky130_fd_pr__res_high_po w=0.69 l=51.93
XRU6 u5 u6 vss sky130_fd_pr__res_high_po w=0.69 l=51.93
XRU7 u6 u7 vss sky130_fd_pr__res_high_po w=0.69 l=51.93
XRU8 u7 vcm vss sky130_fd_pr__res_high_po w=0.69 l=51.93
XRL1 vcm l1 vss sky130_fd_pr__res_high_po w=0.69 l=51.93 ; 200 kOhm, drawn as the upper half
XRL2 l1 l2 vss sky130_fd_pr__res_high_po w=0.69 l=51.93
XRL3 l2 l3 vss sky130_fd_pr__res_high_po w=0.69 l=51.93
XRL4 l3 l4 vss sky130_fd_pr__res_high_po w=0.69 l=51.93
XRL5 l4 l5 vss sky130_fd_pr__res_high_po w=0.69 l=51.93
XRL6 l5 l6 vss sky130_fd_pr__res_high_po w=0.69 l=51.93
XRL7 l6 l7 vss sky130_fd_pr__res_high_po w=0.69 l=51.93
XRL8 l7 bottom vss sky130_fd_pr__res_high_po w=0.69 l=51.93

.ends
