* StrongARM comparator with retiming latch
.subckt comparator vdd vss inp inn clk en ready fast bs dp dn

* gate the clock at the pin
* Logic PMOS are drawn 0.2 um long because a 0.15 um PMOS leaks about 45 nA per um at ff and
* 85 C, which would use up the power-down budget of the chip.
XMg1 clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMg2 clkn en vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMg3 clkn ready vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMg4 clkn clk gate1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series, wide for the drawn clkn wiring
XMg5 gate1 ready gate2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series, wide for the drawn clkn wiring
XMg6 gate2 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series, wide for the drawn clkn wiring

* buffer the sampling clock
XMc1 clks clkn vdd vdd sky130_fd_pr__pfet_01v8 w=5.34 l=0.2 ad=1.5486 as=1.5486 pd=11.26 ps=11.26 ; drives the tail, four precharge gates and their drawn wiring
XMc2 clks clkn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the tail and four precharge gates

* StrongARM latch
XMtail tail clks vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; decision within 3 ns at 1 mV with the drawn wiring
XMinp fp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm against kickback from 2 kohm, and a fast first imbalance into the drawn latch wiring
XMinn fn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm against kickback from 2 kohm, and a fast first imbalance into the drawn latch wiring
XMxp sn rn fp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regeneration against the drawn wiring on sn and rn
XMxn rn sn fn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regeneration against the drawn wiring on sn and rn
XMlp sn rn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regeneration against the drawn wiring on sn and rn
XMln rn sn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regeneration against the drawn wiring on sn and rn
XMp1 sn clks vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; precharge within a quarter period
XMp2 rn clks vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; precharge within a quarter period
XMp3 fp clks vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; clears the memory of the last decision
XMp4 fn clks vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; clears the memory of the last decision
XMp5 tail clks vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sets the floating tail to vdd, which the last decision left 9 mV apart at the slow corner

* isolate the latch outputs
* Two inverters sit between the StrongARM and the SR latch because the NAND input capacitance
* depends on the stored state, which would otherwise give the comparator hysteresis.
XMb1p s1 sn vdd vdd sky130_fd_pr__pfet_01v8 w=2.24 l=0.2 ad=0.6496 as=0.6496 pd=5.06 ps=5.06 ; sets the decision edge into the drawn sb and rb wiring
XMb1n s1 sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMb2p sb s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMb2n sb s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; sets the decision edge into the drawn SR latch wiring
XMb3p r1 rn vdd vdd sky130_fd_pr__pfet_01v8 w=2.24 l=0.2 ad=0.6496 as=0.6496 pd=5.06 ps=5.06 ; sets the decision edge into the drawn sb and rb wiring
XMb3n r1 rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMb4p rb r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMb4n rb r1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; sets the decision edge into the drawn SR latch wiring

* SR latch, q held low until ready
* Without the ready input the latch sat at its balance point in power-down, where the
* simulator's integration method decided whether it drew crowbar current.
XMs1 q sb vdd vdd sky130_fd_pr__pfet_01v8 w=2.24 l=0.2 ad=0.6496 as=0.6496 pd=5.06 ps=5.06 ; sets the decision edge of q and qb with their drawn wiring
XMs2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMs3 q sb set1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series
XMs4 set1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series
XMs5 qb rb vdd vdd sky130_fd_pr__pfet_01v8 w=2.24 l=0.2 ad=0.6496 as=0.6496 pd=5.06 ps=5.06 ; sets the decision edge of q and qb with their drawn wiring
XMs6 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMs9 qb ready vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; sets qb while ready is low
XMs7 qb rb reset1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; three in series
XMs8 reset1 q reset2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; three in series
XMs10 reset2 ready vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; three in series

* invert the mode pin
XMf1 fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMf2 fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic

* drive the delay line
XMr1 clkr clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; well under 1% of the delay resistor
XMr2 clkr clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; well under 1% of the delay resistor

* delay the clock by 0.1 Ts
* The fixed load is half gate oxide, whose spread partly cancels that of the poly resistor,
* and half MIM, which the solver's bypass cannot misplace (see the design notes). The edge
* stays inside 0.1 Ts +/- 30% at every corner and crossing.
XRd1 clkr d1 vss sky130_fd_pr__res_high_po w=0.69 l=5 ; four pieces of about 26.5 kohm, each drawn as four strips shortened by the heads they add, with the slow last stage set 0.1 Ts at typical
XRd2 d1 d2 vss sky130_fd_pr__res_high_po w=0.69 l=5
XRd3 d2 d3 vss sky130_fd_pr__res_high_po w=0.69 l=5
XRd4 d3 delay1 vss sky130_fd_pr__res_high_po w=0.69 l=5
XRd5 delay1 d5 vss sky130_fd_pr__res_high_po w=0.69 l=5
XRd6 d5 d6 vss sky130_fd_pr__res_high_po w=0.69 l=5
XRd7 d6 d7 vss sky130_fd_pr__res_high_po w=0.69 l=5
XRd8 d7 delay2 vss sky130_fd_pr__res_high_po w=0.69 l=5
XRd9 delay2 d9 vss sky130_fd_pr__res_high_po w=0.69 l=5
XRd10 d9 d10 vss sky130_fd_pr__res_high_po w=0.69 l=5
XRd11 d10 d11 vss sky130_fd_pr__res_high_po w=0.69 l=5
XRd12 d11 delay3 vss sky130_fd_pr__res_high_po w=0.69 l=5
XRd13 delay3 d13 vss sky130_fd_pr__res_high_po w=0.69 l=5
XRd14 d13 d14 vss sky130_fd_pr__res_high_po w=0.69 l=5
XRd15 d14 d15 vss sky130_fd_pr__res_high_po w=0.69 l=5
XRd16 d15 delay4 vss sky130_fd_pr__res_high_po w=0.69 l=5
XMk0 vdd delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; about 45 fF, half the fixed load, inverted over the whole ramp up to the trip point
XCk0 delay4 vss sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7 ; about 45 fF, half the fixed load, which bypass cannot misplace

* add a MIM load in slow mode
* MIM, not gate oxide: the solver's bypass misplaced the slow-mode edge by up to 74 ps on a
* gate-oxide load this size, and 15 ps on MIM (see the design notes).
XCk1 slow vss sky130_fd_pr__cap_mim_m3_1 w=25.6 l=11 ; about 0.57 pF, wide and low to keep the delay row short
XCk2 vss slow sky130_fd_pr__cap_mim_m3_2 w=19.6 l=10.6 ; about 0.42 pF stacked over XCk1 on metal4 and metal5, so that with it the slow delay is four times the fast one
XMm1 delay4 fastb slow vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a few kohm against 145 kohm
XMm2 delay4 fast slow vdd sky130_fd_pr__pfet_01v8 w=2.67 l=0.2 ad=0.7743 as=0.7743 pd=5.92 ps=5.92 ; a few kohm against 145 kohm

* square up the delayed clock
* The last stage is weak on purpose. Its 1 ns edge keeps the rising and falling DAC edges about
* 20 ps apart at tt, against 34 ps with a sharp edge, and the delay resistors are set with it.
XMt1 delayn delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel limits crowbar current on the slow ramp
XMt2 delayn delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel limits crowbar current on the slow ramp

* hold the retiming latch open until ready
* While ready is low the latch follows q, which the SR latch holds low, so dp is low and dn
* high in power-down and at the first cycle. The first clkd fall then closes it on that state.
XMt3p clkd delayn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so the latch's clock edge takes about 1 ns with its drawn wiring
XMt4p clkd ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static while running
XMt3n clkd delayn open1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so the latch's clock edge takes about 1 ns with its drawn wiring
XMt4n open1 ready vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; wide, so the weak device still sets the edge

* retiming latch, set and reset while clkd is high
XMrs1 setn q vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMrs2 setn clkd vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMrs3 setn q gs1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series
XMrs4 gs1 clkd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series
XMrr1 resetn qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMrr2 resetn clkd vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMrr3 resetn qb gr1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series
XMrr4 gr1 clkd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series
XMsi1 set setn vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMsi2 set setn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMri1 reset resetn vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMri2 reset resetn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic

* store on the buffer gates
* The store has no feedback. A static latch of cross-coupled NAND gates was found by the
* simulator in its other state during long time steps, with its clock low and both inputs
* high, which moved about one DAC edge in five in slow mode. While clkd is low both stores
* are driven by nothing for up to 0.9 Ts, so the pull-downs are long against leakage.
XMhq1 heldq resetn vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; about 0.1 nA off at ff and 85 C
XMhq2 heldq set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long against leakage, one gate after setn like the rising side of heldb
XMhb1 heldb setn vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; about 0.1 nA off at ff and 85 C
XMhb2 heldb reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long against leakage

* buffer dp
XMa1p outq1 heldq vdd vdd sky130_fd_pr__pfet_01v8 w=2.24 l=0.2 ad=0.6496 as=0.6496 pd=5.06 ps=5.06 ; fan-out of four
XMa1n outq1 heldq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; fan-out of four
XMa2p outq2 outq1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; fan-out of four
XMa2n outq2 outq1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; fan-out of four
XMa3p dp outq2 vdd vdd sky130_fd_pr__pfet_01v8 w=26.67 l=0.2 ad=7.7343 as=7.7343 pd=53.92 ps=53.92 ; drives about 200 fF of DAC gates
XMa3n dp outq2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; drives about 200 fF of DAC gates

* buffer dn
XMa4p outb1 heldb vdd vdd sky130_fd_pr__pfet_01v8 w=2.24 l=0.2 ad=0.6496 as=0.6496 pd=5.06 ps=5.06 ; same as dp
XMa4n outb1 heldb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; same as dp
XMa5p outb2 outb1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; same as dp
XMa5n outb2 outb1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same as dp
XMa6p dn outb2 vdd vdd sky130_fd_pr__pfet_01v8 w=26.67 l=0.2 ad=7.7343 as=7.7343 pd=53.92 ps=53.92 ; same as dp
XMa6n dn outb2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; same as dp

* buffer bs
XMo1p bsn outq1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMo1n bsn outq1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMo2p bs bsn vdd vdd sky130_fd_pr__pfet_01v8 w=2.67 l=0.2 ad=0.7743 as=0.7743 pd=5.92 ps=5.92 ; 50 fF pin load in about 100 ps
XMo2n bs bsn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 50 fF pin load in about 100 ps

* balance the load of the bs buffer on the dn side
XMo3p spare outb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; same as the bs buffer
XMo3n spare outb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same as the bs buffer

.ends comparator
