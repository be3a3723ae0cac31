# SAPCT datasheet

SAPCT is a second-order continuous-time sigma-delta modulator for SKY130 with a 1-bit NRZ output. You clock it at 10.24 MHz for an 80 kHz band or at 2.56 MHz for a 20 kHz band, both at an oversampling ratio of 64, and decimate its bitstream in your own logic. It converts within 1.2 us of enable, so it suits a sensor channel that is powered in bursts.

## Ports

| Pin | Type | Function |
|---|---|---|
| vdd, vss | supply | 1.7 V to 1.9 V, ground |
| inp, inn | analog input | full scale 1.6 Vpp differential (±0.8 V), common mode 0.9 V, 128 kOhm to a virtual ground on each side |
| refp, refn | reference | 1.3 V and 0.5 V, 0.8 V differential; the DAC draws switched current from both |
| clk | digital input | 10.24 MHz in fast mode, 2.56 MHz in slow mode, 50% duty; sampled on the rising edge |
| en | digital input | high runs the modulator; low powers it down and opens the input, DAC and reference paths |
| fast | digital input | high selects fast mode, low selects slow mode; change it only while en is low |
| bs | digital output | NRZ bitstream, high when the input is positive; it changes 0.1 Ts after each rising clk edge |

## Operation

While en is low every current source is off, the clock is stopped at the first gate after the pin, both capacitor banks are shorted with each integrator output tied to its own summing node, and the input, DAC and reference paths are open. When you raise en the reference midpoint settles within a few tens of nanoseconds and the bias starts within about 0.3 us. Each OTA then works as a unity-gain buffer, and its CMFB brings the outputs and summing nodes to the midpoint within about 0.6 us of enable. Nothing but the CMFB inputs loads the midpoint. Once the bias runs, an RC timer in the bias block raises the ready output 0.68 to 1.04 us after enable at the three corners (startup bench of the CI run named in the results table, transistors, the drawn bias block's extraction) and 0.65 to 1.12 us over the crossings in doc/crossings.md (make crossings on the design of commit 903b007, transistors, extracted), by which time both common modes are within a few millivolts of their settled values, and only then are the banks released, the paths closed and the comparator clock started. The loop therefore starts from zero state with its common modes settled.

The bitstream is valid from the first clock edge after ready. The clock must already run when ready rises, because ready releases the loop whether clock edges arrive or not. If the clock starts after ready, it finds both integrators at a rail, and the first decisions after it starts are not valid. The wake-up time in the results table is the time from enable to the first clock edge from which both common modes stay within 20 mV of settled and the next 256 decisions meet the wake-up rows (mean within 2% of full scale of the input, both integrators within 0.64 V). It is that first edge at every corner, so it lies at most one clock period after ready. The mean of the bitstream equals the input over full scale, so an input of +0.4 V differential gives a bitstream that is high 75% of the time. Offset is not trimmed.

Ready does not depend on the mode, while the OTAs run at a quarter of their current in slow mode. In slow mode the common modes are within 6.2 mV of settled when ready rises at tt, and within 17.0 mV at the slow corner (a copy of the wakeup deck in slow mode, design notes). The wake-up rows are stated in fast mode.

You must change the fast pin only while en is low. A change from slow to fast while running, with the clock still at 2.56 MHz, gives every coefficient four times its value. On the transistors both integrators then clip and the loop does not convert again while the clock stays at 2.56 MHz (149 cycles were recorded); it converts again 28 cycles after the clock moves to 10.24 MHz. A change from fast to slow while running at 10.24 MHz gives every coefficient a quarter of its value, which is stable, and the loop converts throughout (doc/mode_change.md, `make mode-change`, tt).

![Wake-up from enable at the typical corner](wakeup.png)

The plot shows a wake-up at tt with a -6 dBFS DC input: en, ready and the bitstream, both integrators' output common modes with their 20 mV bands, and the differential outputs. Both common modes are within 20 mV of settled 0.46 us after enable, ready rises at 0.83 us, and the loop converts from the clock edge at 0.86 us (green line). It comes from the wakeup bench at tt of the CI run named in the results table (transistors, the drawn macro's extraction), drawn by scripts/plots.py, the plot that `make curves` draws.

## Input range and overload

The loop converts a DC input up to 0.95 of full scale and a sine up to 0 dBFS on the transistors at tt, in fast mode. A sine up to -1 dBFS keeps both integrators within their 0.64 V design swing, and at 0 dBFS the second integrator reaches 1.17 V while the bitstream still follows the input. At a DC input of full scale the second integrator runs into the rail, and at 1.2 times full scale the bitstream sticks high. After 100 cycles at 1.5 times full scale, which rails both integrators, the loop has recovered 66 cycles after the input returns to zero and 56 cycles after it returns to a -6 dBFS tone. The criteria and every case are in doc/overload.md (`make overload` on commit 10eeae6, transistors, OTA and network1 extracted). The tone gain is fitted under a Hann window, because a plain fit of one period moves by about 1% with one decision at the record's ends.

| Input | Largest that converts | Largest within 0.64 V swing | Run |
|---|---|---|---|
| DC, fast mode | 0.95 of full scale | 0.95 of full scale | `make overload`, transistors, tt |
| Sine at 20 kHz, fast mode | 0 dBFS | -1 dBFS | `make overload`, transistors, tt |
| Sine at 12.5 kHz, fast and slow mode | 0 dBFS | -1 dBFS | `make model-curves`, model, tt |

The model clips each integrator where the OTA's sweep in its feedback network clips (1.73 to 1.77 V differential at tt), and holds its charge there. Run on the terms of each overload case, it follows the transistors closely, as the table shows for the two largest inputs that convert (model from `make model-curves` on commit 10eeae6, transistors from `make overload` on commit 10eeae6, OTA and network1 extracted). doc/model_curves.md gives every case.

| Input, fast mode, tt | Model | Transistors | Model x1, x2 peak | Transistor x1, x2 peak |
|---|---|---|---|---|
| Sine at 0 dBFS, tone gain | 0.993 | 0.994 | 0.41 V, 0.94 V | 0.42 V, 1.17 V |
| DC at 0.95 of full scale, mean error | -0.47% | -1.18% | 0.42 V, 0.55 V | 0.41 V, 0.50 V |

The model's SNDR against input level, in both modes, is below. It meets 68 dB from -10 dBFS to -1 dBFS in both modes and falls to 47 dB at 0 dBFS, where the quantizer overloads although the tone still passes (`make model-curves` at tt on commit 10eeae6, model).

![Model SNDR against input level in both modes](sndr_amplitude.png)

## Small signals and idle tones

A second-order loop with a 1-bit quantizer has idle tones. A small DC input, such as a bridge near balance gives, makes the bitstream settle into a repeating pattern, which shows as an in-band tone near the input over full scale times the clock (about 6 kHz for 0.5 mV in fast mode). The thermal noise of the first integrator is far too small to break the pattern up. If your decimation filter passes DC, these tones lie in your passband. The figures below come from the model at tt, built from the block figures of the model bench (`make small-signal` on commit b9d4e42, model), over records of 16,384 cycles. doc/small_signal.md gives every level and every DC input.

| Figure | Fast mode (80 kHz band) | Slow mode (20 kHz band) |
|---|---|---|
| Dynamic range (full scale over the level at which SNDR falls to 0 dB) | 73.8 dB | 72.6 dB |
| SNDR at -60 / -40 / -20 dBFS (mean of four tone bins) | 20.8 / 38.0 / 60.7 dB | 21.5 / 35.0 / 61.4 dB |
| DC inputs with an idle tone at least 16 dB above the floor (0 to 16 mV in 0.25 mV steps) | 0.25 to 2.75 mV, 4.00 to 6.25 mV | 0.25 to 2.50 mV, 4.00 to 6.25 mV |
| Largest in-band spur, DC input from 0 to 2% of full scale | -71.9 dBFS (6.25 mV, at the band edge) | -69.7 dBFS (6.25 mV, at the band edge) |
| Largest spur at 0.5 mV | -80.2 dBFS at 6.3 kHz | -77.1 dBFS at 1.5 kHz |

From 3 mV to 3.75 mV the tone falls near the noise-transfer zero that the resonator puts in the band and does not stand out, and above 6.25 mV it has left the band. One DC input of 0.5 mV ran on the transistors at tt in fast mode over 8192 cycles (benches/records/idle_tone.sp, OTA and network1 extracted, other blocks schematics, on the design of commit 21cf7cd, the loop before both integrators were drawn, with the earlier ready timer). Its largest spur reads -76.2 dBFS at 5.4 kHz, against -79.0 dBFS at 6.6 kHz in the model over the same record, with a DAC edge spread of 3.9 ps. The transistor tone sits at a slightly lower frequency because the loop's own offset moves the input it sees (about 0.42 mV against 0.52 mV).

![Model SNDR against level, the largest in-band spur against DC input, and the spectrum at 0.5 mV](small_signal.png)

## Conditions of use

Every figure of this datasheet holds when you drive SAPCT as the benches do. The input resistor R1 (128 kOhm at tt) goes to a virtual ground, so a source resistance Rs in series gives a gain of R1/(R1 + Rs).

| Condition | As the benches apply it | Effect or limit | Run |
|---|---|---|---|
| Input source resistance | 100 ohm on each input | gain error -0.078% at 100 ohm, -0.78% at 1 kOhm | R1 from the model bench at tt |
| Reference source | 10 ohm and 1 nF to ground on each of refp and refn | at 100 ohm, HD3 at -3 dBFS stays within its -80 dBc row (table below) | harmonic bench, transistors |
| Supply | 0.5 ohm and 1 nF to ground | | |
| Clock | running before enable, 100 ps edges through 50 ohm, 50% duty | rms edge jitter at most 57 ps (fast) and 230 ps (slow) for 68 dB, 22 ps and 96 ps for at most 1 dB of loss | `make jitter`, model |
| Load on bs | 50 fF | | |

The DAC switches the full reference step on every clock edge, so clock jitter moves charge by the whole step at the input, where the loop does not shape it. The table gives the model's SNDR at -6 dBFS against the rms jitter of the DAC edges at tt, each point the power mean of 21 records of 65,536 cycles (tones at bins 72 to 92, `make jitter` on commit f49e389, model). The same jitter costs 12 dB less in slow mode, whose period is four times longer. doc/jitter.md gives every point and the figure.

| rms jitter | 0 | 10 ps | 20 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|---|---|
| Fast mode | 72.49 dB | 72.15 dB | 71.65 dB | 68.62 dB | 64.28 dB | 58.84 dB |
| Slow mode | 72.18 dB | 72.31 dB | 72.26 dB | 71.88 dB | 71.11 dB | 68.72 dB |

![Model SNDR against rms clock jitter in both modes](jitter.png)

The DAC draws a switched current from refp and refn on every edge, so the references must be stiff at the clock rate. The harmonic bench ran with the benches' 10 ohm on each reference and with 100 ohm, both with 1 nF to ground (-3 dBFS at 15 kHz, 2048 cycles, fast mode, tt, transistors, OTA and network1 extracted). With 100 ohm the third harmonic rose by 3.3 dB and still met its -80 dBc row, while THD, which the fifth harmonic near the band edge sets in a record this short, did not move. Keep each reference's source within 10 ohm with 1 nF of decoupling to hold the datasheet's harmonic figures.

| Reference source | HD2 | HD3 | THD | SNDR of the record | DAC edge spread | Run |
|---|---|---|---|---|---|---|
| 10 ohm, 1 nF | -88.8 dBc | -84.3 dBc | -72.3 dBc | 71.4 dB | 4.0 ps | `make linearity` on commit e858b5c |
| 100 ohm, 1 nF | -86.1 dBc | -81.0 dBc | -72.4 dBc | 70.9 dB | 4.0 ps | `make jitter` on commit f49e389 |

## Results

The table below comes from one whole CI run on a clean clone (named in its first line). Every transistor figure in it comes from a simulation of the drawn macro's flat extraction (see Layout), and model figures come from the model bench, whose block figures are simulated on the drawn blocks' extractions at each corner. The corners are tt (1.8 V, 27 C), slow (ss, 1.7 V, -40 C, res and cap high) and fast (ff, 1.9 V, 85 C, res and cap low). doc/results.md holds every row of the same run. The fast-mode segment row at the fast corner (1.04 dB against 1 dB) is the one row missed, and stands in signoff/pending as out of reach with three attempts (Model).

<!-- results table, written by scripts/results.py -->
Figures from clean clone of commit a5dd8fb, 2026-12-25, 42 minutes. A dash marks a corner where the row is not judged.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| First integrator peak, fast mode, -3 dBFS at 60 kHz | at most 0.64 V | 0.3385 | 0.2954 | 0.4325 | transistors |
| Second integrator peak, fast mode | at most 0.64 V | 0.1276 | 0.09782 | 0.2185 | transistors |
| First integrator peak, slow mode, -3 dBFS at 15 kHz | at most 0.64 V | 0.3677 | 0.3179 | 0.4609 | transistors |
| Second integrator peak, slow mode | at most 0.64 V | 0.1348 | 0.1008 | 0.2585 | transistors |
| Tone gain, fast mode | 0.97 to 1.03 | 1 | 0.9994 | 1 | transistors |
| Tone gain, slow mode | 0.97 to 1.03 | 0.9997 | 0.9995 | 0.9993 | transistors |
| SNDR at -6 dBFS, 12.5 kHz, 4096 cycles (one such record spreads 1.24 dB std in the model at tt) | at least 68 dB | 70.93 | - | - | transistors |
| SNDR at -6 dBFS, 80 kHz band, 65,536 cycles | at least 68 dB | 73.06 | 71.48 | 70.45 | model |
| SNDR at -6 dBFS, 20 kHz band, 65,536 cycles | at least 68 dB | 72.28 | 71.45 | 70.26 | model |
| Stretch: SNDR at -6 dBFS, fast mode | at least 72 dB | 73.06 | - | - | model |
| Mean of 16 records of 4096 cycles against 65,536 cycles, fast mode | at most 1 dB | 0.08 | 0.09 | 1.04 | model |
| Mean of 16 records of 4096 cycles against 65,536 cycles, slow mode | at most 1 dB | 0.42 | 0.29 | 0.37 | model |
| First integrator peak, model against transistors | within 10% | 0.818 | 4.453 | 4.329 | model and transistors |
| Third harmonic at -3 dBFS, 15 kHz, 2048 cycles | at most -80 dBc | -84.67 | - | - | transistors |
| Wake-up time, enable until the loop converts | at most 1.2 us | 0.8555 | 1.051 | 0.7578 | transistors |
| Wake-up time until the loop converts, worst of 5 mismatch samples | at most 1.2 us | 0.9531 | - | - | transistors |
| Common modes within 20 mV of settled after enable | at most 4 us | 0.4648 | 0.5625 | 0.4648 | transistors |
| Common-mode error 4 us after enable | at most 20 mV | 0.743 | 0.777 | 0.979 | transistors |
| Peak over 256 cycles after wake-up | at most 0.64 V | 0.3599 | 0.2542 | 0.4171 | transistors |
| Bitstream mean error after wake-up, worst of 5 mismatch samples | at most 2% | 0.861 | - | - | transistors |
| First integrator phase margin, fast mode | at least 55 deg | 76.48 | 79.46 | 74.56 | transistors |
| First integrator phase margin, slow mode | at least 55 deg | 66.48 | 70.54 | 63.18 | transistors |
| Second integrator phase margin, fast mode | at least 55 deg | 77.3 | 80.17 | 70.52 | transistors |
| Second integrator phase margin, slow mode | at least 55 deg | 67.01 | 71.12 | 61.58 | transistors |
| Bias start-up time | at most 2 us | 0.3317 | 0.3598 | 0.3038 | transistors |
| Reference midpoint deviation from 1 us after enable | at most 5 mV | 0.545 | 0.696 | 0.629 | transistors |
| Output common-mode error when ready rises | at most 20 mV | 6.811 | 10.67 | 6.933 | transistors |
| Input-referred noise, 10 Hz to 80 kHz | at most 60 uV (budget 34 uV at tt) | 29.59 | 27.55 | 30.53 | .noise estimate |
| Power, fast mode | at most 1.2 mW | 0.9684 | - | - | transistors |
| Power, fast mode, every corner | at most 1.5 mW | 0.9684 | 0.6902 | 1.384 | transistors |
| Power, slow mode | at most 0.4 mW | 0.2936 | - | - | transistors |
| Power, slow mode, every corner | at most 0.45 mW | 0.2936 | 0.2058 | 0.4216 | transistors |
| Offset, 3 sigma band over 30 mismatch samples | within ±8 mV | -7.947 | - | - | transistors |
| Gain error, 3 sigma band over 30 mismatch samples | within ±2% | -0.4692 | - | - | transistors |
| Power-down current, 85 C, worst of 1.7 to 1.9 V | at most 2 uA | 0.0779 | - | - | transistors |
<!-- end of results table -->

The input-referred noise is a .noise estimate of the first integrator in fast mode, 10 Hz to 80 kHz, since ngspice has no periodic noise analysis. It reads at most 34.94 uV at ff, 85 C with high resistors and capacitors, the crossing where the resistor noise is largest (`signoff run signoff/crossing.toml` in the same CI run, OTA and network1 extracted). At tt about 85% of the noise power comes from R1, Rdac1 and the resonator T, and the OTA adds 11.7 uV. doc/noise.md gives the share of every group of devices (`make noise-breakdown`).

The power rows of the specification are set at tt. The highest power over the three corners is at the fast corner (ff, 1.9 V, 85 C), where the bias current is about 40% above typical, and the table gives it in the rows for every corner.

### Linearity

The table gives the harmonics of a 15 kHz tone in fast mode at tt, on the transistors (doc/linearity.md, `make linearity` on commit e858b5c, OTA and network1 extracted, the circuit before both integrators were drawn). Each level is one 2048-cycle record, whose second to fifth harmonics fall in the band. The fifth harmonic (75 kHz) lies near the band edge, where the shaped quantisation noise of a record this short is highest, so it moves by several dB from one record to the next and sets THD at -3 and -1 dBFS. The earlier record of the same loop filter (commit a8b1934, before the ready timer moved the record's start) read -76.0 dBc of THD at -3 dBFS against -72.3 dBc here, with HD3 at -83.5 and -84.3 dBc. The row of the harmonic bench holds the third harmonic at -3 dBFS at or below -80 dBc at tt.

| Input | HD2 | HD3 | HD5 | THD (second to fifth) | SNDR of the record | Ideal loop THD, same record |
|---|---|---|---|---|---|---|
| -6 dBFS | -90.4 dBc | -90.8 dBc | -87.7 dBc | -81.7 dBc | 77.7 dB | -83.7 dBc |
| -3 dBFS | -88.8 dBc | -84.3 dBc | -72.9 dBc | -72.3 dBc | 71.4 dB | -81.8 dBc |
| -1 dBFS | -86.5 dBc | -79.7 dBc | -67.8 dBc | -67.5 dBc | 67.4 dB | -68.7 dBc |

A single 2048-cycle or 4096-cycle record reads SNDR only to within a few dB, so compare the SNDR column with the 65,536-cycle model figures, not with each other.

### Offset and gain error

Offset and gain are not trimmed. The dc_accuracy bench applies +0.4 V and then -0.4 V to the whole modulator in fast mode and reads each level with a sinc-cubed window of 256 cycles. Over 30 fixed-seed mismatch samples at tt (transistors, the drawn macro's extraction, the dc_accuracy bench of the CI run named in the results table) it reads:

| Figure | Mean | 3 sigma | Range of the 30 samples | Without mismatch |
|---|---|---|---|---|
| Input-referred offset | -0.22 mV | 7.73 mV | -6.97 to +5.04 mV | +0.04 mV |
| Gain error | -0.069% | 0.40% | -0.36% to +0.13% | +0.009% |

The offset's 3 sigma band, -7.95 to +7.51 mV, meets the row of 8 mV (1% of full scale) with little margin. Most of it comes from the first OTA's LVT input pair and LVT PMOS loads. The OTA alone over 200 mismatch samples reads 1.09 mV, and the modulator's offset is about twice the OTA's, so its 3 sigma lies near 6.5 to 7 mV and one set of 30 samples can read near 8.5 mV: every change of the netlists redraws the samples. The column without mismatch comes from a single run of the same OTA and loop before the ready timer changed (design notes, Linearity, margins and DC accuracy), since CI runs this bench with mismatch only. The wake-up mean error is a plain mean of 256 decisions, so it moves in whole counts of 0.78% of full scale, and an offset of one count (6.25 mV) moves it by one count.

The plot below is the bitstream spectrum of the transistor SNDR record at tt, from the function bench of the CI run named in the results table (the drawn macro's extraction), drawn by scripts/plots.py. The model's spectrum of the same tone over 65,536 cycles is in the Model section.

![Transistor bitstream spectrum, fast mode, tt](spectrum.png)

The integrator swing over the fast swing record at tt is below, from the swing_fast bench at tt of the CI run named in the results table (transistors, the drawn macro's extraction), drawn by scripts/plots.py, the plot that `make curves` draws.

![First and second integrator outputs over the fast swing record](swing.png)

## Model

The specification's SNDR rows in both modes come from the error-and-noise model (sapct/model.py), because a transistor record of 65,536 cycles is out of reach. The model is the loop of two active-RC integrators, the resonator, the Rs delay zero and the NRZ DAC. Each integrator's OTA has its own DC gain, its unity-gain frequency as a one-pole lag, tanh compression of its output, fitted to the OTA's sweep in its feedback network up to 0.1 V below where the clip begins, and a clip where that sweep clips, the comparator has its offset, and the first integrator's input-referred thermal noise is injected as a seeded sequence with the density of the .noise estimate in the band. The clock's rms edge jitter can be given too (Conditions of use), and is zero in the model bench. The model bench (`python3 -m sapct.modelbench`, bench model) simulates the blocks at the corner it runs at, on the same netlists as every other bench (benches/model), and then runs 256 cycles of pre-roll and 65,536 cycles of a -6 dBFS tone at bin 80, which is bin 5 of 4096 and lies below a fifth of the band. The coefficients come from the resistors and capacitors measured in the networks, so they move with the corner as the kit gives them.

The block figures below come from the model bench of the same CI run as the results table.

| Block figure (benches/model) | tt | slow | fast |
|---|---|---|---|
| OTA1 DC gain, fast / slow mode | 1976 / 1106 | 1872 / 1018 | 1596 / 943 |
| OTA1 unity-gain frequency, fast / slow mode | 32.3 / 4.5 MHz | 29.0 / 3.7 MHz | 37.7 / 5.6 MHz |
| OTA2 unity-gain frequency, fast / slow mode | 37.9 / 4.3 MHz | 28.1 / 3.4 MHz | 56.6 / 5.8 MHz |
| OTA1 compression alpha, fast mode | 0.051 /V | 0.046 /V | 0.054 /V |
| OTA1 output clip, fast mode (differential) | 1.744 V | 1.576 V | 1.834 V |
| Input-referred noise, fast (80 kHz) / slow (20 kHz) band | 29.6 / 17.7 uV | 27.6 / 17.0 uV | 30.5 / 17.9 uV |
| R1 and C1 (fast mode) | 128.1 kOhm, 4.44 pF | 140.5 kOhm, 4.95 pF | 114.6 kOhm, 3.96 pF |
| K of the input path | 0.172 | 0.141 | 0.215 |
| Rs and the delay zero Fs Rs C2 | 2.79 kOhm, 0.113 | 4.07 kOhm, 0.183 | 2.45 kOhm, 0.088 |
| DAC edge, fast / slow mode | 0.097 / 0.097 Ts | 0.128 / 0.110 Ts | 0.077 / 0.081 Ts |
| Comparator trip point | 6.8 mV | 5.6 mV | 7.8 mV |

The agreement bench (`python3 -m sapct.agreement`) runs the swing_fast deck itself and replays its input and bitstream through the model's first integrator, with the record's own DAC edge and the transistors' own x2 in the resonator path, from the last clock edge before the 320-cycle window. It compares the first integrator's peak over that window with the transistors'. The replay starts from the transistors' x1 because an integrator keeps any difference from the start-up, and takes their x2 because an open replay of the second integrator walks away from the record (design notes).

With 29.6 uV of thermal noise in the band, the model reads 73.06 dB at tt in fast mode on its record at bin 80, which meets the stretch row of 72 dB. Over tones at bins 72 to 92 the blocks of commit f49e389 (schematics before any block was drawn) read 72.49 dB (power mean, the zero-jitter point of `make jitter`, model), so the stretch row does not hang on the draw of one record.

One 4096-cycle record, the length of the transistor SNDR record, reads the loop only to within its own spread. The model bench cuts its 65,536-cycle record into 16 such segments, whose standard deviation is 0.96 to 1.87 dB over both modes and the three corners (model bench of the CI run named in the results table, model). The rows model_segment_gap_fast and model_segment_gap_slow hold the segments' mean within 1 dB of the whole record, so the estimator carries little bias, while the transistor reading at tt carries the spread of one record. The mean reads 0.08 to 0.42 dB from the whole at tt and the slow corner, and at the fast corner 0.37 dB in slow mode and 1.04 dB in fast mode, which misses its row. At the fast corner the passives set every coefficient about 20% high, which moves the resonator's notch from 46 to about 59 kHz, so more of the in-band noise lies near the tone and below a segment's first bin, where a segment's own fits take it away; the gap of one record is then a draw of about 0.35 dB spread about 0.7 dB (signoff/attempts). The first 4096 cycles alone read 0.05 to 1.13 dB from the whole over both modes and the three corners, within the 2 dB row, which one record of this spread meets only by its draw.

![Model bitstream spectrum, fast mode, tt](spectrum_model.png)

## Layout

The macro sapct is 861.1 um wide and 231.9 um high (199,700 um2 against a goal of at most 200,000 um2), drawn from the kit's device generators by `make layout`. The first integrator stands at the input edge, the second beside it, and the quantizer column holds the DAC and the bias block below and the reference midpoint and the comparator above. The comparator and the DAC each sit inside a substrate ring of their own, tied to vss. Every block's ports leave it on metal4 lines to metal3 tracks in a channel below and a channel above the blocks, and the supplies run as metal5 straps over metal3 straps along both channels. `make lef` writes the LEF abstract lef/sapct.lef from the layout, and signoff checks that it equals the one rebuilt.

| Pin | Edge | Layer | Position (um from the lower left corner) |
|---|---|---|---|
| vdd | left | met5 | 0.2 to 1.6 wide, 3.2 to 4.8 high |
| vss | left | met5 | 0.2 to 1.6 wide, 0.0 to 1.6 high |
| inp | left | met3 | 13.8 to 14.2 high |
| inn | left | met3 | 13.0 to 13.5 high |
| refp | left | met3, 1 um wide | 9.5 to 10.5 high |
| refn | left | met3, 1 um wide | 8.1 to 9.1 high |
| en | left | met3 | 7.4 to 7.8 high |
| fast | left | met3 | 6.6 to 7.1 high |
| clk | right | met3 | 219.6 to 220.0 high |
| bs | right | met3 | 220.4 to 220.8 high |

| Block | Area | Goal |
|---|---|---|
| integrator1 (OTA and network1, placed and wired) | 74,920 um2 | at most 75,000 um2 |
| integrator2 (OTA and network2, placed and wired) | 62,465 um2 | at most 65,000 um2 |
| comparator | 11,745 um2 | |
| dac | 2,437 um2 | |
| bias | 5,801 um2 | |
| vcm | 2,458 um2 | |
| sapct (macro) | 199,700 um2 | at most 200,000 um2 |

Every bench of `signoff run signoff/sapct.toml` simulates the macro's own flat extraction (capacitance only, with parallel units and series strips merged to the schematic's pieces), so the wiring between the blocks is simulated with them. The model bench characterises each block on its own extraction. The areas are the figures of core.toml, blocks.toml and macro.toml in the CI run named in the results table, in which all three ended SIGNOFF PASS; the pin positions are read from lef/sapct.lef.

Matching is drawn as follows.

| Devices | How they are drawn |
|---|---|
| C1 and C2 banks | common-centroid arrays of 4 by 8 MIM units (at most 22.87 um), p units left and n units mirrored right, fast units spread about each half's centre, inside a ring of edge dummies; each bank sits over its own network's resistor arrays with a grounded metal2 shield over the arrays |
| R1 and Rdac1 | single 66.69 um strips, each input resistor interleaved with the DAC resistor of the same summing node, common centroid, a dummy strip at each end |
| resonator T, R12, Rdac2 | chains of unit strips under the banks, the p side mirrored to the n side, a dummy strip at each end |
| CMFB sense resistors | chains of unit strips mirrored about cms, under the Miller and lead capacitors |
| input pair, CMFB pair, NMOS mirrors, PMOS loads | ABBA or interdigitated units with dummies, each group inside one shared tap ring |
| StrongARM and its output inverters | two rows of their own on one centre line, the wiring of each pair of nodes mirrored about the tail, the clock and the tail's precharge device on the centre line |
| DAC drivers | each switch over its driver, the p and n outputs of each integrator mirrored about the centre |
| divider halves | one array of unit strips, the upper half's strips either side of the lower half's, a dummy at each end |
| beta multiplier | the NMOS units and the PMOS mirror units each in one common-centroid group with dummies |

![Layout of the macro sapct: INT1 and INT2 from the input edge, then the quantizer column with the DAC and the bias block below and the midpoint and the comparator above](layout.png)

## Loop coefficients

All coefficients are normalised to the clock, K = 1/(Fs R C). Every bank holds one unit in fast mode and four in slow mode, so every K is the same in both modes.

| Coefficient | Value | Element in fast mode | Slow mode |
|---|---|---|---|
| input and first DAC | 0.170 | R1 = Rdac1 = 128 kOhm, C1 = 4.49 pF with its plate coupling | C1 = 18.0 pF |
| first to second integrator | 0.246 | R12 = 99 kOhm, C2 = 4.0 pF | C2 = 16.0 pF |
| second DAC | 0.078 | Rdac2 = 313 kOhm | same |
| delay zero, Fs Rs C2 | 0.103 | Rs = 2.2 kOhm plus the unit switch, in series with the C2 bank | same |
| resonator | 3.27e-3 | Rg = 6.64 MOhm as a T: 1 MOhm + 1 MOhm a side, 431 kOhm bridge | same |
