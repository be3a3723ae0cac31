# SAPCT datasheet

SAPCT is a second-order continuous-time sigma-delta modulator for SKY130 with a 1-bit NRZ output. You clock it at 10.24 MHz for an 80 kHz band or at 2.56 MHz for a 20 kHz band, both at an oversampling ratio of 64, and decimate its bitstream in your own logic. It wakes within 4 us of enable, so it suits a sensor channel that is powered in bursts.

## Ports

| Pin | Type | Function |
|---|---|---|
| vdd, vss | supply | 1.7 V to 1.9 V, ground |
| inp, inn | analog input | full scale 1.6 Vpp differential (±0.8 V), common mode 0.9 V, 160 kOhm to a virtual ground on each side |
| refp, refn | reference | 1.3 V and 0.5 V, 0.8 V differential; the DAC draws switched current from both |
| clk | digital input | 10.24 MHz in fast mode, 2.56 MHz in slow mode, 50% duty; sampled on the rising edge |
| en | digital input | high runs the modulator; low powers it down and opens the input, DAC and reference paths |
| fast | digital input | high selects fast mode, low selects slow mode; change it only while en is low |
| bs | digital output | NRZ bitstream, high when the input is positive; it changes 0.1 Ts after each rising clk edge |

## Operation

While en is low every current source is off, the clock is stopped at the first gate after the pin, both capacitor banks are shorted, the summing nodes are tied to the reference midpoint, and the input, DAC and reference paths are open. When you raise en the bias starts within about 0.3 us. Its ready output rises about 1.5 us later, once both CMFB loops have settled, and only then are the banks released, the paths closed and the comparator clock started. The loop therefore starts from zero state about 2 us after enable.

The bitstream is valid from about 64 clock cycles after ready. Its mean equals the input over full scale, so an input of +0.4 V differential gives a bitstream that is high 75% of the time. Offset is not trimmed.

You must change the fast pin only while en is low. A change from slow to fast while running, with the clock still at 2.56 MHz, gives every coefficient four times its value, and both integrators clip for about 120 cycles.

## Results

The table of results, with the run that made each figure, is in the README, and the full sign-off table is in doc/results.md. Every figure comes from a transistor simulation in which the OTA and the first integrator's network are their extracted layout and the other blocks are schematics. The plot below is the bitstream spectrum of the 4352-cycle SNDR record at the typical corner, from the run of `signoff run signoff/sapct.toml` in CI on a clean clone of commit e4f7bc3, drawn by scripts/plots.py. It reads 72.68 dB against the 68 dB required, with the DAC edge at 0.098 Ts after the clock and a spread of 3.8 ps over the record. The drawn core's own phase margin, on Magic's extraction, is at least 57.8 degrees over the three corners in that run (integrator1.toml).

![Bitstream spectrum](spectrum.png)

## Layout

The first integrator's core is drawn: the OTA (which also serves the second integrator) and network1, from the kit's device generators, by `make layout`. The input pair is four units a side in ABBA ABBA order with dummies, the NMOS mirror units, the PMOS loads with the CMFB diodes and the CMFB pair are interdigitated with dummies, the resistors are matched strips (four 83.8 um strips for each input and DAC resistor, five 422.82 um strips a resonator leg, three 352.19 um strips a CMFB sense resistor) with a dummy strip at each end of a row, and C1 is an array of 21.09 um MIM squares, p and n units alternating, with the unit switches in the rows below. Both cells pass DRC and LVS in `signoff run signoff/integrator1.toml`, and the two placed and wired side by side as integrator1 pass in `signoff run signoff/core.toml`. Every bench of `signoff run signoff/sapct.toml` simulates the two cells' extraction (capacitance only); the second integrator's network, the bias, the midpoint, the comparator and the DAC are still schematics with estimated wire loads. The long resistor strips make the core tall and narrow; they are not folded yet.

| Cell | Area (CI run of commit e4f7bc3) | Extracted wiring |
|---|---|---|
| ota | 52,336 um2 | from `signoff extract` |
| network1 | 157,820 um2 | from `signoff extract` |
| integrator1 (both, wired) | 247,770 um2 | checked by DRC and LVS |

![Layout of the first integrator core: the OTA at the lower left, network1 to its right with its resistor rows, switch rows and the C1 array at the top](layout.png)

## Loop coefficients

All coefficients are normalised to the clock, K = 1/(Fs R C). Every bank holds one unit in fast mode and four in slow mode, so every K is the same in both modes.

| Coefficient | Value | Element in fast mode | Slow mode |
|---|---|---|---|
| input and first DAC | 0.170 | R1 = Rdac1 = 160 kOhm, C1 = 3.59 pF | C1 = 14.4 pF |
| first to second integrator | 0.246 | R12 = 99 kOhm, C2 = 4.0 pF | C2 = 16.0 pF |
| second DAC | 0.078 | Rdac2 = 313 kOhm | same |
| delay zero, Fs Rs C2 | 0.103 | Rs = 2.2 kOhm plus the unit switch, in series with the C2 bank | same |
| resonator | 3.27e-3 | Rg = 8.3 MOhm as a T: 1 MOhm + 1 MOhm a side, 317 kOhm bridge | same |
