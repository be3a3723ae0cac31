* Second integrator network
.subckt network2 vdd vss x1p x1n dacp dacn x2p x2n sump sumn en ready fast

* run and mode controls
XMna1 runb en na vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked pair, sized to the pull-up
XMna2 na ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpa1 runb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum pull-up, control edges are slow
XMpa2 runb ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnr run runb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives 10 switch gates
XMpr run runb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMns slow fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static mode line
XMps slow fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* coupling resistors from the first integrator
XRrcp x1p rcpe vss sky130_fd_pr__res_high_po w=0.69 l=208.95 ; 99 k sets k12 with C2, one piece because x1 moves slowly
XRrcn x1n rcne vss sky130_fd_pr__res_high_po w=0.69 l=208.95

* coupling switches at the summing nodes
XMscp rcpe run sump vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; same switch as the DAC path
XMscpp rcpe runb sump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMscn rcne run sumn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMscnp rcne runb sumn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DAC resistors, crossed so feedback subtracts
XRrdp1 dacp rdp1 vss sky130_fd_pr__res_high_po w=0.69 l=222.04 ; 104 k a piece, 313 k sets kd2
XRrdp2 rdp1 rdp2 vss sky130_fd_pr__res_high_po w=0.69 l=222.04
XRrdp3 rdp2 rdpe vss sky130_fd_pr__res_high_po w=0.69 l=222.04
XRrdn1 dacn rdn1 vss sky130_fd_pr__res_high_po w=0.69 l=222.04
XRrdn2 rdn1 rdn2 vss sky130_fd_pr__res_high_po w=0.69 l=222.04
XRrdn3 rdn2 rdne vss sky130_fd_pr__res_high_po w=0.69 l=222.04

* DAC switches at the summing nodes
XMsdp rdpe run sumn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.3 % of Rdac2
XMsdpp rdpe runb sumn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsdn rdne run sump vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsdnp rdne runb sump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* delay-compensation resistors in series with the banks
XRsp x2n bp vss sky130_fd_pr__res_high_po w=0.69 l=3.56 ; 2.2 k plus unit switch makes Fs Rs C2 = 0.103 in fast mode
XRsn x2p bn vss sky130_fd_pr__res_high_po w=0.69 l=3.56

* C2 bank, one unit (4 squares) in fast mode and four in slow mode
* Each square is at most 21.71 um, within the kit generator's 30 um.
XC2p0 c2p0 bp sky130_fd_pr__cap_mim_m3_1 w=21.15 l=21.15 m=4 mult=4 ; four squares of about 0.9 pF, which with their drawn plate coupling set k12 = 0.246 with 99 k, bottom plate on the driven side
XC2p1 c2p1 bp sky130_fd_pr__cap_mim_m3_1 w=21.71 l=21.71 m=12 mult=12 ; three slow-mode units as one, larger than the fast unit by the coupling only fast mode sees
XC2n0 c2n0 bn sky130_fd_pr__cap_mim_m3_1 w=21.15 l=21.15 m=4 mult=4
XC2n1 c2n1 bn sky130_fd_pr__cap_mim_m3_1 w=21.71 l=21.71 m=12 mult=12

* unit switches on the summing-node side
XMkp0 c2p0 vdd sump vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; always on, gives unit 0 the same Ron as the others
XMkp0p c2p0 vss sump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMkp1 c2p1 slow sump vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3 ; LVT keeps Ron small beside Rs at the slow corner, three slow-mode units as one
XMkp1p c2p1 fast sump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3 ; three slow-mode units as one
XMkn0 c2n0 vdd sumn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMkn0p c2n0 vss sumn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMkn1 c2n1 slow sumn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3 ; three slow-mode units as one
XMkn1p c2n1 fast sumn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3 ; three slow-mode units as one

* bank shorts until run
* Each output is tied to its own summing node, so the OTA holds both at the common mode that
* its CMFB sets, and nothing loads the reference midpoint.
XMrp x2n runb sump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; empties 16 pF well inside 1 us
XMrpp x2n run sump vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrn x2p runb sumn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrnp x2p run sumn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends network2
