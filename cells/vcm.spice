* Reference midpoint divider
.subckt vcm vdd vss refp refn en vcm

* local enable inverse
XMENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; l above minimum to trim leakage
XMENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n width

* power-down switches
XMSWP top enb refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 1 kOhm with body effect, close to the n switch
XMSWN bottom en refn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 1 kOhm at 1.3 V drive

* divider halves
XRU top vcm vss sky130_fd_pr__res_high_po w=0.69 l=423.35 ; 200 kOhm, 2 uA from the reference
XRL vcm bottom vss sky130_fd_pr__res_high_po w=0.69 l=423.35 ; 200 kOhm

.ends
