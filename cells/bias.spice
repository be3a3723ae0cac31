* Beta multiplier bias
.subckt bias vdd vss en fast ib1 ib2 ready

* enable and mode inverters
XMENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; l above minimum to trim leakage
XMENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n width for a centred trip point
XMFSN fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same as enable inverter
XMFSP fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; same as enable inverter

* core NMOS, K = 4
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, l=2 for low lambda at 5 uA
XMN2 pb nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 ; 4 units give K = 4

* degeneration resistor, about 17.5 kOhm
XRS1 ns nsm vss sky130_fd_pr__res_high_po w=0.69 l=17.5 ; two halves of the 5 uA setting
XRS2 nsm vss vss sky130_fd_pr__res_high_po w=0.69 l=17.5 ; two halves of the 5 uA setting

* core PMOS mirror, 2 units a branch
XMP1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 ; 2.5 uA units, long for output resistance
XMP2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 ; 2.5 uA units

* start-up
XMSUP su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, about 0.3 uA
XMSUN su nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sinks far more than the pull-up once the core runs
XMSUI pb su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; kick strong enough to start in tens of ns

* power-down switches
XMPDP pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gate node only, no current to carry
XMPDN nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gate node only
XMPDS su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the kick off
XMPDR rc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; empties the ready capacitor

* mode gate for the quartered legs
XMTGN pb fast pq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gate node only
XMTGP pb fastb pq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gate node only
XMTGU pq fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gate node only

* output legs, one fixed unit and three switched
XMO1A ib1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; core unit copy
XMO1B ib1 pq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3 ; three core unit copies
XMO2A ib2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; core unit copy
XMO2B ib2 pq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3 ; three core unit copies

* ready timer
* The bias-gated source lets the capacitor charge only once the core runs, and is strong enough
* that the resistor sets the time, whose RC spread over the corners is narrower than the bias current's.
XMRL rs pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about 20 uA capable, far above what R draws
XRT1 rs rt1 vss sky130_fd_pr__res_high_po w=0.35 l=43.26 ; four pieces give one 176 um strip's resistance, each shortened by the heads it adds
XRT2 rt1 rt2 vss sky130_fd_pr__res_high_po w=0.35 l=43.26
XRT3 rt2 rt3 vss sky130_fd_pr__res_high_po w=0.35 l=43.26
XRT4 rt3 rt4 vss sky130_fd_pr__res_high_po w=0.35 l=43.26
XRT5 rt4 rt5 vss sky130_fd_pr__res_high_po w=0.35 l=43.26
XRT6 rt5 rt6 vss sky130_fd_pr__res_high_po w=0.35 l=43.26
XRT7 rt6 rt7 vss sky130_fd_pr__res_high_po w=0.35 l=43.26
XRT8 rt7 rt8 vss sky130_fd_pr__res_high_po w=0.35 l=43.26
XRT9 rt8 rt9 vss sky130_fd_pr__res_high_po w=0.35 l=43.26
XRT10 rt9 rt10 vss sky130_fd_pr__res_high_po w=0.35 l=43.26
XRT11 rt10 rt11 vss sky130_fd_pr__res_high_po w=0.35 l=43.26
XRT12 rt11 rt12 vss sky130_fd_pr__res_high_po w=0.35 l=43.26
XRT13 rt12 rt13 vss sky130_fd_pr__res_high_po w=0.35 l=43.26
XRT14 rt13 rt14 vss sky130_fd_pr__res_high_po w=0.35 l=43.26
XRT15 rt14 rt15 vss sky130_fd_pr__res_high_po w=0.35 l=43.26
XRT16 rt15 rc vss sky130_fd_pr__res_high_po w=0.35 l=43.26
XCR rc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=15.92 m=2 mult=2 ; 1.95 pF, ready about 0.8 us after en, two units because the kit draws at most 30 um a side

* ready buffer
XMB1N r1 rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long to limit crowbar on the slow ramp
XMB1P r1 rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; long to limit crowbar on the slow ramp
XMB2N r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; l=0.35 cuts off-state leakage
XMB2P r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n
XMB3N r3 r2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; taper 2.5x
XMB3P r3 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; taper 2.5x
XMB4N ready r3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives 200 fF of switch gates
XMB4P ready r3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives 200 fF of switch gates

.ends
