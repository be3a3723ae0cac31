# Clock jitter and conditions of use

## Clock jitter

The DAC is a 1-bit NRZ DAC that switches on every clock edge, so an error in the edge time moves the whole DAC step. An edge that lands d late holds the old level for d longer, and each DAC resistor carries the charge of a level error e_n = FS (b_(n-1) - b_n) d_n Fs over that cycle, with bits b_n of +1 or -1. The first DAC adds this error at the input, where the loop does not shape it. With white jitter of rms sigma its in-band power is E[(b_n - b_(n-1))^2] FS^2 (sigma Fs)^2 / OSR. The same jitter in seconds therefore costs 12 dB less in slow mode, whose period is four times longer. The sampling instant moves too, but the loop shapes that error like its quantisation noise.

The table gives the model's SNDR at -6 dBFS against the clock's rms edge jitter at tt (model, block figures of make jitter on commit f49e389). Each DAC edge is shifted by its own draw from a normal distribution (seed 1), and every point keeps the same draws of jitter and thermal noise, so the points differ by the jitter alone. One 65,536-cycle record moves by 1 dB or more with any change of the loop, so each point is the power mean of 21 records of 65,536 cycles with the tone at bins 72 to 92, each after a 256-cycle pre-roll. The power mean is the SNDR of the mean in-band noise power. The predicted columns add the edge error power above, at the transition density of the records without jitter, to their noise.

| rms jitter (ps) | Fast SNDR (dB) | Fast predicted (dB) | Slow SNDR (dB) | Slow predicted (dB) |
|---|---|---|---|---|
| 0 | 72.49 | 72.49 | 72.18 | 72.18 |
| 2 | 72.41 | 72.48 | 72.21 | 72.18 |
| 5 | 72.29 | 72.43 | 72.36 | 72.18 |
| 10 | 72.15 | 72.26 | 72.31 | 72.17 |
| 20 | 71.65 | 71.62 | 72.26 | 72.13 |
| 30 | 70.69 | 70.73 | 72.14 | 72.06 |
| 50 | 68.62 | 68.71 | 71.88 | 71.85 |
| 70 | 66.73 | 66.78 | 71.65 | 71.56 |
| 100 | 64.28 | 64.33 | 71.11 | 71.00 |
| 150 | 61.19 | 61.19 | 69.97 | 69.87 |
| 200 | 58.84 | 58.83 | 68.72 | 68.66 |
| 300 | - | - | 66.31 | 66.37 |
| 400 | - | - | 64.30 | 64.40 |
| 600 | - | - | 61.30 | 61.30 |
| 800 | - | - | 58.87 | 58.96 |

![Model SNDR against clock jitter in both modes](jitter.png)

Your clock must keep its rms edge jitter within the figures below to hold the datasheet's SNDR. Each is interpolated linearly between the two points of the table around it (model, make jitter on commit f49e389).

| Mode | SNDR without jitter (dB) | Largest jitter for 68 dB (ps rms) | Largest jitter costing at most 1 dB (ps rms) |
|---|---|---|---|
| fast | 72.49 | 57 | 22 |
| slow | 72.18 | 230 | 96 |

## Reference source

The DAC draws a switched current from refp and refn every cycle, so the references move with the bitstream by an amount that their source resistance and decoupling set. That move multiplies the DAC step, which folds shaped noise into the band and turns the tone into harmonics. The table gives the harmonic bench (-3 dBFS at 15 kHz, 2048 cycles, fast mode, tt, transistors with the OTA and network1 extracted) with the benches' own 10 ohm source on each reference and with 100 ohm, both with 1 nF to ground. A record counts only while its DAC edge spread stays within 10 ps, and one 2048-cycle record reads SNDR only to within a few dB.

| Reference source | HD2 (dBc) | HD3 (dBc) | THD (dBc) | SNDR (dB) | DAC edge spread (ps) | Counts | Run |
|---|---|---|---|---|---|---|---|
| 10 ohm, 1 nF | -88.8 | -84.3 | -72.3 | 71.4 | 4.0 | yes | benches/linearity.sp, make linearity on commit e858b5c, transistors |
| 100 ohm, 1 nF | -86.1 | -81.0 | -72.4 | 70.9 | 4.0 | yes | benches/linearity.sp with 100 ohm references, make jitter on commit f49e389, transistors |

With 100 ohm on each reference, HD3 moves by +3.3 dB and THD by -0.1 dB against the benches' source, and HD3 still meets the harmonic row's -80 dBc. The ideal loop reads -81.8 dBc of THD on the same record and fit, so a move of a few dB lies near the floor of one record.

## Conditions of use

The datasheet's figures hold when you drive the chip as the benches do, through the sources below. The input is R1 to a virtual ground on each side, so a source resistance Rs in series gives a gain of R1/(R1 + Rs), with R1 = 128.1 kOhm (r_in1 of the model bench's network run, make jitter on commit f49e389). The benches' own input source is already in every SNDR and gain figure. No bench applies clock jitter, so its limit comes from the model.

| Condition | As the benches apply it | Bench file | Effect or limit |
|---|---|---|---|
| Input source resistance | 100 ohm on each input | benches/function.sp, linearity.sp, swing_fast.sp, swing_slow.sp, wakeup.sp and dc_accuracy.sp | gain error -0.078% at 100 ohm, -0.775% at 1 kOhm |
| Reference source | 10 ohm and 1 nF to ground on each of refp and refn | benches/sources.inc | at 100 ohm, HD3 -81.0 dBc and THD -72.4 dBc (reference source table) |
| Supply | 0.5 ohm and 1 nF to ground | benches/sources.inc | |
| Clock edges | 100 ps rise and 100 ps fall through 50 ohm | benches/sources.inc | |
| Clock jitter | none (ideal edges) | model | at most 57 ps rms in fast mode and 230 ps in slow mode for 68 dB, 22 and 96 ps for at most 1 dB of loss (model, make jitter on commit f49e389) |
| Load on bs | 50 fF | benches/sources.inc | |
