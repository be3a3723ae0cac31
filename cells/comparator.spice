* StrongARM comparator with retiming latch
.subckt comparator vdd vss inp inn clk en ready fast bs dp dn

* gate the clock at the pin
* Logic PMOS are drawn 0.2 um long because a 0.15 um PMOS leaks about 45 nA per um at ff and
* 85 C, which would use up the power-down budget of the chip.
XMg1 clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMg2 clkn en vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMg3 clkn ready vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMg4 clkn clk gate1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three in series
XMg5 gate1 ready gate2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three in series
XMg6 gate2 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three in series

* buffer the sampling clock
XMc1 clks clkn vdd vdd sky130_fd_pr__pfet_01v8 w=2.67 l=0.2 ad=0.7743 as=0.7743 pd=5.92 ps=5.92 ; drives the tail and four precharge gates
XMc2 clks clkn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the tail and four precharge gates

* StrongARM latch
XMtail tail clks vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; decision within about 1 ns at 1 mV
XMinp fp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gm against kickback from 2 kohm
XMinn fn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gm against kickback from 2 kohm
XMxp sn rn fp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration
XMxn rn sn fn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration
XMlp sn rn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration
XMln rn sn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration
XMp1 sn clks vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; precharge within a quarter period
XMp2 rn clks vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; precharge within a quarter period
XMp3 fp clks vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; clears the memory of the last decision
XMp4 fn clks vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; clears the memory of the last decision

* isolate the latch outputs
* Two inverters sit between the StrongARM and the SR latch because the NAND input capacitance
* depends on the stored state, which would otherwise give the comparator hysteresis.
XMb1p s1 sn vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMb1n s1 sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMb2p sb s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMb2n sb s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMb3p r1 rn vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMb3n r1 rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMb4p rb r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMb4n rb r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic

* SR latch
XMs1 q sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMs2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMs3 q sb set1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series
XMs4 set1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series
XMs5 qb rb vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMs6 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMs7 qb rb reset1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series
XMs8 reset1 q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series

* invert the mode pin
XMf1 fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMf2 fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic

* drive the delay line
XMr1 clkr clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; well under 1% of the delay resistor
XMr2 clkr clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; well under 1% of the delay resistor

* delay the clock by 0.1 Ts
* Gate-oxide capacitors load the RC delay instead of MIM because their spread partly cancels
* that of the poly resistor, which keeps the DAC edge inside 0.1 Ts +/- 30% at every crossing.
XRd1 clkr delay1 vss sky130_fd_pr__res_high_po w=0.69 l=64 ; four pieces of about 30 kohm, with the slow last stage, set 0.1 Ts at typical
XRd2 delay1 delay2 vss sky130_fd_pr__res_high_po w=0.69 l=64 ; four pieces of about 30 kohm, with the slow last stage, set 0.1 Ts at typical
XRd3 delay2 delay3 vss sky130_fd_pr__res_high_po w=0.69 l=64 ; four pieces of about 30 kohm, with the slow last stage, set 0.1 Ts at typical
XRd4 delay3 delay4 vss sky130_fd_pr__res_high_po w=0.69 l=64 ; four pieces of about 30 kohm, with the slow last stage, set 0.1 Ts at typical
XMk0 vdd delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; about 100 fF, inverted over the whole ramp up to the trip point

* add three units in slow mode
* The switched units are larger than the fixed one because the fixed gate and junction
* loads on delay4 do not scale with the mode.
XMk1 vdd slow vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=4 ad=1.334 as=1.334 pd=9.78 ps=9.78 ; switched unit, four times the delay in slow mode
XMk2 vdd slow vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=4 ad=1.334 as=1.334 pd=9.78 ps=9.78 ; switched unit
XMk3 vdd slow vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=4 ad=1.334 as=1.334 pd=9.78 ps=9.78 ; switched unit
XMm1 delay4 fastb slow vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a few kohm against 145 kohm
XMm2 delay4 fast slow vdd sky130_fd_pr__pfet_01v8 w=2.67 l=0.2 ad=0.7743 as=0.7743 pd=5.92 ps=5.92 ; a few kohm against 145 kohm

* square up the delayed clock
* The last stage is slow on purpose. With a sharp edge the simulator stepped across the whole
* closing of the retiming latch and found it in the wrong state, a few times in 400 cycles.
XMt1 delayn delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel limits crowbar current on the slow ramp
XMt2 delayn delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel limits crowbar current on the slow ramp
XMt3p clkd delayn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so the latch's clock edge takes about 1 ns
XMt3n clkd delayn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so the latch's clock edge takes about 1 ns
* retiming latch, static NAND gates
* A latch of transmission gates and a weak keeper lost its state at the closing edge in one
* mismatch sample of the whole loop, so dp fell half a period late. Static gates cannot.
XMrs1 setn q vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMrs2 setn clkd vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMrs3 setn q gs1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series
XMrs4 gs1 clkd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series
XMrr1 resetn qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMrr2 resetn clkd vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMrr3 resetn qb gr1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series
XMrr4 gr1 clkd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series
XMh1 heldb setn vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMh2 heldb heldq vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMh3 heldb setn gh1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series, wide so dp and dn cross together
XMh4 gh1 heldq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series
XMh5 heldq resetn vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMh6 heldq heldb vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; logic, long against leakage
XMh7 heldq resetn gh2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series, wide so dp and dn cross together
XMh8 gh2 heldb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series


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
