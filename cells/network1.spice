* First integrator network

* Resonator leg, 1 M in five matched strips
.subckt network1_leg a b sub
XR1 a n1 sub sky130_fd_pr__res_high_po w=0.69 l=422.82 ; strip length with its heads gives the piece's resistance
XR2 n1 n2 sub sky130_fd_pr__res_high_po w=0.69 l=422.82
XR3 n2 n3 sub sky130_fd_pr__res_high_po w=0.69 l=422.82
XR4 n3 n4 sub sky130_fd_pr__res_high_po w=0.69 l=422.82
XR5 n4 b sub sky130_fd_pr__res_high_po w=0.69 l=422.82
.ends network1_leg

* Resonator bridge, 431 k in two matched strips
.subckt network1_bridge a b sub
XR1 a n1 sub sky130_fd_pr__res_high_po w=0.69 l=458.3 ; strip length with its heads gives the piece's resistance
XR2 n1 b sub sky130_fd_pr__res_high_po w=0.69 l=458.3
.ends network1_bridge

.subckt network1 vdd vss inp inn dacp dacn x2p x2n x1p x1n sump sumn en ready fast

* run and mode controls
XMna1 runb en na vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked pair, sized to the pull-up
XMna2 na ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpa1 runb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum pull-up, control edges are slow
XMpa2 runb ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnr run runb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives 12 switch gates
XMpr run runb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMns slow fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static mode line
XMps slow fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input resistors, four strips equal to the DAC's
XRip1 inp rip1 vss sky130_fd_pr__res_high_po w=0.69 l=66.69 ; 128 k sets kin1 with C1, strips matched to the DAC pieces
XRip2 rip1 rip2 vss sky130_fd_pr__res_high_po w=0.69 l=66.69
XRip3 rip2 rip3 vss sky130_fd_pr__res_high_po w=0.69 l=66.69
XRip4 rip3 rip vss sky130_fd_pr__res_high_po w=0.69 l=66.69
XRin1 inn rin1 vss sky130_fd_pr__res_high_po w=0.69 l=66.69
XRin2 rin1 rin2 vss sky130_fd_pr__res_high_po w=0.69 l=66.69
XRin3 rin2 rin3 vss sky130_fd_pr__res_high_po w=0.69 l=66.69
XRin4 rin3 rin vss sky130_fd_pr__res_high_po w=0.69 l=66.69

* input switches at the summing nodes
XMsip rip run sump vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; LVT: 0.8 V of gate drive at the slow corner still gives a few hundred ohm
XMsipp rip runb sump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; helps at the fast corner, off at the slow one
XMsin rin run sumn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsinp rin runb sumn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DAC resistors, crossed so feedback subtracts
XRdp1 dacp rdp1 vss sky130_fd_pr__res_high_po w=0.69 l=66.69 ; 128 k in four pieces keeps the distributed delay visible
XRdp2 rdp1 rdp2 vss sky130_fd_pr__res_high_po w=0.69 l=66.69
XRdp3 rdp2 rdp3 vss sky130_fd_pr__res_high_po w=0.69 l=66.69
XRdp4 rdp3 rdp vss sky130_fd_pr__res_high_po w=0.69 l=66.69
XRdn1 dacn rdn1 vss sky130_fd_pr__res_high_po w=0.69 l=66.69
XRdn2 rdn1 rdn2 vss sky130_fd_pr__res_high_po w=0.69 l=66.69
XRdn3 rdn2 rdn3 vss sky130_fd_pr__res_high_po w=0.69 l=66.69
XRdn4 rdn3 rdn vss sky130_fd_pr__res_high_po w=0.69 l=66.69

* DAC switches at the summing nodes
XMsdp rdp run sumn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to the input switch
XMsdpp rdp runb sumn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsdn rdn run sump vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsdnp rdn runb sump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* resonator T network from the second integrator
XRgp1 x2p tp vss network1_leg ; 1 M a leg
XRgp2 tp sumn vss network1_leg
XRgn1 x2n tn vss network1_leg
XRgn2 tn sump vss network1_leg
XRgb tp tn vss network1_bridge ; 431 k bridge makes 6.64 M across the T

* C1 bank, one unit in fast mode and four in slow mode
* Each unit is four 22.87 um squares, within the kit generator's 30 um.
XC1p0 c1p0 x1n sky130_fd_pr__cap_mim_m3_1 w=22.49 l=22.49 m=4 mult=4 ; about 4.2 pF of MIM, 4.49 pF with its drawn plate coupling, sets K = 0.170 with 128 k at 10.24 MHz, bottom plate on the driven side
XC1p1 c1p1 x1n sky130_fd_pr__cap_mim_m3_1 w=22.87 l=22.87 m=12 mult=12 ; three slow-mode units as one
XC1n0 c1n0 x1p sky130_fd_pr__cap_mim_m3_1 w=22.49 l=22.49 m=4 mult=4
XC1n1 c1n1 x1p sky130_fd_pr__cap_mim_m3_1 w=22.87 l=22.87 m=12 mult=12

* unit switches on the summing-node side
XMkp0 c1p0 vdd sump vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; always on, gives unit 0 the same Ron as the others
XMkp0p c1p0 vss sump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMkp1 c1p1 slow sump vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3 ; LVT keeps Ron low at the slow corner, where a regular device reached 17 k, three slow-mode units as one
XMkp1p c1p1 fast sump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3 ; three slow-mode units as one
XMkn0 c1n0 vdd sumn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMkn0p c1n0 vss sumn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMkn1 c1n1 slow sumn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3 ; three slow-mode units as one
XMkn1p c1n1 fast sumn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3 ; three slow-mode units as one

* bank shorts until run
* Each output is tied to its own summing node, so the OTA holds both at the common mode that
* its CMFB sets, and nothing loads the reference midpoint.
XMrp x1n runb sump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; empties the 18 pF slow-mode bank well inside 1 us
XMrpp x1n run sump vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrn x1p runb sumn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrnp x1p run sumn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends network1
