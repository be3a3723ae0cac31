# Design notes

Each note records a failure met while designing SAPCT, its cause and the fix. Figures come from schematic simulations unless a note says otherwise.

## Loop and measurement

**SNDR estimator read 20 dB low in one record of three.** Records cut from a 65,536-cycle ideal-loop bitstream read 73 dB in most 4096-cycle windows and 53.5 dB in the rest. The cause was a fit without weights. A 1-bit record's mean is quantised to steps of 2/N, so the plain fit removed a DC that was 1/2048 off the window's own weighted mean. The Hann window then spread that step into bin 1. The fix weights the least-squares fit by the analysis window. The mean over 120 windows is now within 0.6 dB of the long record, and `tests/test_measure.py` holds the case.

**Swing record shorter than its window.** The first fast swing deck stopped at 38.5 us, but ready at 2 us plus 384 cycles ends at 39.5 us, and the post script refused the record. The deck now runs to 40.5 us. The slow deck runs to 155 us for the same reason.

**The swing post sampled the bitstream on its own edges.** The swing and function windows start 64 or 256 cycles after ready, and ready rises at any phase of the clock. The post script took its samples 0.6 Ts after that start rather than after each clock edge, so in one fast swing run every sample fell on a bit change and 45 decisions were read between logic levels. The window start is now rounded up to the next clock edge, and `tests/test_post.py` holds a record whose window starts 0.47 Ts after an edge.

**The first swing and SNDR decks drove the loop 6 dB over full scale.** The tone amplitude was written as 1.6 V times the level in dBFS, which is the peak-to-peak full scale, so -3 dBFS became a 1.13 V differential peak. Both integrators then sat at the rails (1.75 V) and the tone gain read 0.89. The decks now use 0.8 V, the differential peak full scale.

**The first noise run read 4.2 mV.** The DAC held in one state drove 2.5 uA into the first integrator, and the 1 GOhm DC path let the OTA saturate, with the summing nodes 0.37 V apart. The input is now held at +FS so it balances the DAC at DC, and the DC path is 10 MOhm, whose pole at 4.4 kHz changes the input-referred figure very little. The run now reads 32 uV at tt, close to the 16kTR estimate for the four 160 kOhm resistors.

**Corner cases of make crossings overwrote each other.** signoff empties a bench's folder when a run starts, so four cases of one deck at different corners, run in parallel, destroyed each other's records. Each case now has a deck of its own.

**meas could not read a difference of two saved inner nodes.** `meas ... v(xdut.x1p,xdut.x1n)` found no vector when the nodes were saved by name. The decks now form the difference with `let` and measure that.

**Whole-modulator runs were eight times slower than planned.** With reltol = 1e-4, Gear integration and a 1 ns step limit, a fast-mode run cost 20 s of CPU per simulated microsecond, so the 4352-cycle record would have taken more than two hours. The default tolerances, trapezoidal integration and a 5 ns step limit bring it to about 4.3 s per microsecond. The step count is then set by the circuit's own edges, about 55 points a clock cycle.

## Integrators

**Summing-node switches opened up at the slow corner.** The always-on unit switch (nfet w=8 with pfet w=16, regular threshold) measured 16.8 kOhm at ss, -40 C, 1.7 V against 846 Ohm at tt. At 0.9 V the PMOS is off there, and the NMOS has about 0.8 V of gate drive. The series resistance cut the feedback factor, so the first integrator's crossover fell to 28 MHz and its phase margin to 56 degrees. The input, DAC and coupling switches would have added about 34 kOhm to 160 kOhm, a 20% coefficient error. Every switch that carries signal current is now an LVT pair (nfet_01v8_lvt w=8, pfet_01v8_lvt w=8 l=0.35). The phase margin at the slow corner is now 78 degrees in fast mode and 66 degrees in slow mode.

## OTA

**Regular PMOS loads left no headroom.** A pfet_01v8 at 2.5 uA/um needs 1.15 V (tt) to 1.27 V (ss, -40 C) of gate drive, which leaves no headroom for the first stage. The loads, output devices and CMFB diodes are now pfet_01v8_lvt.

**The OTA could latch with its outputs at ground.** In unity feedback, with the pair off, the loads pulled the first stage to vdd and the output PMOS stayed off. The loads are now driven only by CMFB, and a 5 uA bleed on each first-stage output pulls it down while the pair is off.

**The CMFB pair starved its tail.** A narrow, long CMFB pair left a 140 mV output common-mode offset. It was widened and built from w=2 l=1 unit devices.

**Mirrors of unequal width missed their ratio.** The width-dependent threshold gave 4.0 where 5 was drawn, a 62 mV CM offset. Every ratio that sets the CMFB balance is now built from repeated unit devices.

**Open-loop gain was only 50 dB.** With L = 0.5 um loads and output devices, the output conductance was 23 uS at 67 uA. The output PMOS is now L = 1, the loads L = 0.75, the pair L = 1.5, the sinks L = 2 and the sense resistors 500 kOhm.

**The CM loop had about 45 degrees of margin.** The CMFB diode pole (13 PMOS units on a 5 uA diode) sat near 12 MHz. A 10 uA diode with a ratio of 2.5 and shorter loads gives at least 59 degrees.

**Slow-mode margin fell with a fixed zero resistor.** With Rz = 2.5 kOhm the slow-mode DM margin was 55 to 60 degrees, because 1/gm2 is about four times larger there. Rz is 4 kOhm. At 4.5 kOhm a gain shelf near 0 dB appeared at the slow corner.

**A 60 uA output stage left 51 to 54 degrees.** The output stage runs about 90 uA a side. The OTA draws 263 uA at tt, above the plan's 190 uA, and the power rows still hold.

**The CMFB loop cannot be opened at the OTA ports.** In-phase injection at an output break sees only the network's own CM loop. The stability benches read the CM loop as T = H/(1 - H) from the OTA's vcm pin. A break inside the cell read 2 to 4 degrees higher, so this reading is slightly pessimistic.

**Open-loop gain from the injection run read 5 dB high.** The injected current flowed through the OTA's output resistance. A0 now comes from a separate AC run driven from the input.

## Bias

**Trapezoidal integration faked a settling tail.** Point-to-point ringing on the 0 V meter currents into the diode loads made start_time_us read 1.49 us at the slow corner. The startup bench uses Gear integration.

**The ready timer fired at 0.35 us.** A pfet w=1 l=4 leg into 0.5 pF charged about 2.5 times faster than sized. The leg is now w=0.42 l=8 into a 0.65 pF MIM capacitor.

**Power-down current of 0.16 uA at the fast corner.** It came mostly from the l=0.15 ready buffer. The buffer now uses l=0.35 and the block draws 2.2 nA.

**A temperature-correcting resistor killed the core.** A resistor across the core NMOS diode let the core fall to zero current at every corner, and it pushed the wrong way. It was removed.

**Bias current spread is -31% to +45% over the corners.** The beta multiplier's current goes as 1/(mu R^2), and both extreme corners push it the same way. Its gm still tracks 1/R, which is what the OTAs need. OTA power at the fast corner is therefore about 45% above tt, and the power rows are set at tt. A threshold-referenced share of the current would narrow the spread and is not built.

## Comparator and DAC

**The DAC pull-up measured 796 Ohm at the slow corner.** With W = 24 and the n-well on vdd, body effect weakened the PMOS whose source sits at refp. The n-well is now tied to refp, and the PMOS is W = 56 for the first integrator's DAC and W = 28 for the second's, with NMOS of W = 12 and 6. The paths now measure 270 Ohm and 539 Ohm there, under 0.2% of Rdac1 and Rdac2.

**The falling DAC edge lagged the rising one by 62 ps.** The NMOS driver, with its source at refn, turned on only near 1.1 V of gate voltage. The drivers are LVT.

**dp and dn were 37 ps apart.** The transmission-gate latch passed a one late, because the delayed clock's complement lags it by one inverter. Widening the latch output inverter's NMOS to 1 um brings the skew to 18 to 24 ps.

**A 1 mV decision came out wrong at the fast corner.** With a 50 ps step ceiling the regeneration was integrated badly. The comparator benches use trapezoidal integration with a 20 ps ceiling, checked against a 5 ps step.

**Power-down leakage was 1.97 uA at ff, 85 C.** A 0.15 um PMOS leaks about 45 nA/um there. The logic PMOS are now L = 0.2 um (about 0.12 nA/um), and the block draws 3.2 nA. The StrongARM PMOS stay at 0.15 um because they see no drain-source voltage in power-down.

**The retiming delay spread too far with a MIM load.** A MIM capacitor on the RC delay gave edges from 0.0685 to 0.128 Ts over the crossings, outside 0.1 Ts ± 30%. PMOS gate-oxide capacitors, whose spread partly cancels the resistor's, give 0.0775 to 0.1187 Ts.

**The slow-mode delay was only 3.0 times the fast one.** The fixed gate and junction loads do not scale with the switched units. The switched capacitor units are now larger than the fixed unit.

**The retiming latch lost its state, and the transistor SNDR read 38.5 dB.** In the whole loop at tt with mismatch, dp sometimes fell at 0.6 Ts instead of holding, so the bitstream changed half a period late and 35 of 256 decisions were read between logic levels. The same happened three times in the 4352-cycle function record without mismatch, and each flipped bit put white noise into the band, so that record read 38.5 dB instead of about 73 dB. The transmission-gate latch with a weak keeper flipped when it closed, through charge sharing while the feedback gate turned on one inverter after the input gate turned off. The retiming latch is now a static gated latch of NAND gates. dp and dn are now about 80 ps apart, which moves both DAC edges but leaves the differential pulse area unchanged, since the differential output passes through zero for the same time in either order.

**The comparator bench's edge figures are void under mismatch.** With an offset larger than the overdrive, a 10 uV or 1 mV step does not flip the output, so the measured edge is the next transition. The edge rows are therefore judged without mismatch, and the loop's behaviour with mismatch is judged by the wakeup row.

**The trapezoidal rule flipped the retiming latch.** After the latch became static, the fast swing run still showed one 20 ns pulse on bs at 0.55 Ts in its pre-roll. The latch's two outputs alternated between 0.6 V and 0.9 V from one time point to the next after the closing edge, which is the trapezoidal rule's numerical ringing on a stiff node, and the latch then resolved late. The same run with Gear integration, or with trapezoidal damping (xmu = 0.4), shows no late edge. Every whole-modulator deck now uses Gear integration, which costs about 1.3 times the run time, so the function bench is allowed 150 minutes.

**Gear integration alone did not stop the late flips.** With Gear and a 5 ns step limit, the fast corner still showed bs changing at 0.57 Ts in about one cycle of ten. The trace showed the retiming latch flipping within one 0.45 ns step as its clock fell, although neither NAND gate had a path to flip it. A 1 ns or 2 ns step limit hid it, but 1.5 ns did not, so the step size only moved the luck. The last stage of the delayed clock is now a weak inverter (w=0.42, l=1.5) whose edge takes about 1 ns, so the step control follows the latch through its closing, and no late edge is left in the same traces at 1.5, 2 and 5 ns. The slow edge delayed the DAC edge to 0.116 Ts at tt and 0.130 Ts at the slow corner, so the delay resistors were shortened from 76 um to 64 um, giving 0.102, 0.114 and 0.090 Ts at tt, slow and fast.

## Open

**The second integrator peaks at 0.673 V in slow mode at the fast corner.** In the last whole sign-off run (schematic, after the retiming changes above) swing_slow at ff, 85 C, 1.9 V with res and cap low gave x1 at 0.633 V and x2 at 0.673 V, against 0.64 V. The same bench gave 0.452 V and 0.235 V for x1 and x2 in the run before the retiming clock was slowed. That record still holds one bitstream edge at 0.54 Ts and two just before a sampling edge, so the slow-mode retiming path at that corner is the first suspect. The trace of that corner shows the cause: after the retiming latch closed, its two outputs sat at 0.83 V each for about 170 ns and resolved only at the next sampling edge. With time steps much longer than the latch's regeneration time, the implicit integration damps the latch's unstable mode, so the simulator can hold a latch with feedback at its balance point. A dynamic retiming latch (charge on a 30 fF gate, no feedback) removed every late edge in the same traces, but with both stores emptied in power-down the whole chip drew 18 to 39 uA there, and there was no time left to find that path, so it was not adopted. This is the first attempt on this row, and it stands in signoff/pending with its figure.

**Gear integration read 95 uA of power-down current.** With Gear integration the power-down deck averaged 63 to 133 uA from the supply, against 0.06 uA from the same netlist with the trapezoidal rule. Nothing in the circuit toggles in power-down, so the power-down deck keeps the trapezoidal rule, and its figure is the trapezoidal one.

**The transistor SNDR reads 46.2 dB at tt.** The last whole run's 4352-cycle record, read by the final post script, gives 46.2 dB against 68 dB, with the tone at the right amplitude (0.499 of full scale) and no bitstream edge away from 0.1 Ts in the 5 ns record. The in-band residual is flat near -60 dB a bin instead of rising with frequency, so something white enters the loop. Short DAC glitches under 5 ns, which that record cannot show, and the time-step dependence seen above are the first suspects. This is the first attempt on this row, and it stands in signoff/pending with its figure.
