* Resistive DAC drivers
.subckt dac vdd vss refp refn en dp dn o1p o1n o2p o2n

* invert enable
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic

* first integrator, reference switches
* Every PMOS sits in an n-well tied to refp. The body effect with the well on vdd would cost
* about a quarter more PMOS width for the same on-resistance.
XMs1p high1 enb refp refp sky130_fd_pr__pfet_01v8 w=70 l=0.15 ad=20.3 as=20.3 pd=140.6 ps=140.6 ; with the driver, under 0.2% of Rdac1 (256 ohm) at ss and -40 C
XMs1n low1 en refn vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; with the driver, under 0.2% of Rdac1 at ss and -40 C

* first integrator, drivers
* LVT NMOS bring the input threshold of the drivers close to mid-supply, so the rising and
* falling DAC edges arrive together.
XMd1pp o1p dn high1 refp sky130_fd_pr__pfet_01v8 w=70 l=0.15 ad=20.3 as=20.3 pd=140.6 ps=140.6 ; same as the switch, so each takes half of Ron
XMd1pn o1p dn low1 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; same as the switch
XMd1np o1n dp high1 refp sky130_fd_pr__pfet_01v8 w=70 l=0.15 ad=20.3 as=20.3 pd=140.6 ps=140.6 ; same as the switch
XMd1nn o1n dp low1 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; same as the switch

* second integrator, reference switches
XMs2p high2 enb refp refp sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 ; with the driver, 540 ohm at ss and -40 C against 600 ohm
XMs2n low2 en refn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; with the driver, 440 ohm at ss and -40 C against 600 ohm

* second integrator, drivers
XMd2pp o2p dn high2 refp sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 ; same as the switch
XMd2pn o2p dn low2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same as the switch
XMd2np o2n dp high2 refp sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 ; same as the switch
XMd2nn o2n dp low2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same as the switch

.ends dac
