# Small-signal behaviour

SAPCT is a second-order loop with a 1-bit quantizer, so a small DC input does not give a flat noise floor. The bitstream settles into a pattern that repeats, and the pattern shows as an in-band tone whose frequency follows the input, close to the input over full scale times the clock. If your decimation filter passes DC, these tones lie in your passband, and they also set the SNDR of the smallest tones.

Unless a row says otherwise, every figure is from the model at tt, built from the block figures of the model bench at tt (make small-signal) on commit b9d4e42, in both modes at an oversampling ratio of 64. Each model record holds 16,384 cycles after a 256-cycle pre-roll from zero state, with the first integrator's thermal noise as the model bench gives it (seeded, seed 1). A bin is 625 Hz wide in fast mode and 156 Hz in slow mode.

## Dynamic range

The dynamic range is full scale over the input level at which the SNDR falls to 0 dB. It is read from the mean SNDR of the sweep below, by linear interpolation in dB between the two levels around the crossing of 0 dB above which every mean reading is positive.

| Mode | Dynamic range | Band | Run |
|---|---|---|---|
| fast | 73.8 dB | 80 kHz | model (make small-signal) |
| slow | 72.6 dB | 20 kHz | model (make small-signal) |

## SNDR against input level

At each level the tone is placed in turn at bins 17, 19, 21, 23 of the record, all below a fifth of the band, and the table gives the mean of the four readings in dB and their range. The SNDR is read as the transistor record is read, with the tone and DC fitted and removed under a Hann window. Below about -70 dBFS the four readings spread widely, since the loop's own idle tones are then about as large as the test tone.

| Input (dBFS) | Fast mean (dB) | Fast range (dB) | Slow mean (dB) | Slow range (dB) |
|---|---|---|---|---|
| -90 | -22.9 | -28.0 to -18.0 | -21.2 | -22.6 to -19.1 |
| -85 | -23.1 | -23.7 to -22.7 | -21.5 | -23.6 to -17.0 |
| -80 | -11.1 | -20.3 to -7.6 | -19.8 | -24.1 to -15.1 |
| -75 | -2.5 | -4.7 to 0.3 | -7.0 | -16.9 to -0.7 |
| -70 | 7.9 | 5.8 to 9.4 | 7.7 | 5.0 to 10.2 |
| -65 | 15.4 | 14.8 to 16.3 | 15.9 | 14.9 to 16.8 |
| -60 | 20.8 | 20.3 to 21.4 | 21.5 | 21.2 to 21.9 |
| -50 | 28.7 | 27.6 to 29.6 | 28.2 | 26.6 to 29.0 |
| -40 | 38.0 | 34.7 to 39.6 | 35.0 | 31.8 to 37.5 |
| -30 | 49.7 | 48.4 to 50.6 | 50.4 | 48.6 to 51.9 |
| -20 | 60.7 | 60.3 to 61.0 | 61.4 | 60.7 to 62.1 |
| -14 | 66.0 | 65.0 to 66.6 | 66.7 | 65.9 to 67.2 |
| -10 | 69.5 | 69.0 to 70.2 | 70.4 | 69.8 to 71.1 |
| -6 | 72.0 | 71.6 to 72.5 | 72.7 | 72.3 to 73.5 |
| -3 | 74.1 | 73.4 to 74.5 | 74.9 | 73.2 to 76.5 |
| -1 | 68.6 | 67.7 to 69.3 | 68.9 | 67.8 to 69.6 |
| +0 | 45.9 | 42.7 to 48.4 | 45.6 | 42.7 to 48.4 |

![Model SNDR against level, the largest in-band spur against DC input, and the spectrum at 0.5 mV, tt](small_signal.png)

## Idle tones

Each DC input from 0 to 16 mV differential (2% of full scale) in 64 steps of 0.25 mV gives one record. Its largest in-band spur is the highest bin from bin 3 to the band edge, after the record's mean is removed. Bins below 3 are left out, because the Hann lobe of the mean reaches them. The spur's level is the power of its lobe (5 bins) in dBFS, with a full-scale sine at 0 dBFS, and its frequency is the power centroid of the lobe.

A spur counts as an idle tone when its peak bin stands at least 16 dB above the record's in-band floor, taken as the median bin power of the 16 bins on each side outside its lobe. The floor is read near the spur because the shaped noise rises towards the band edge, and over 16 bins each side because the thermal noise spreads an idle tone over a few bins each side. The threshold is set from reference records at 24 to 160 mV, where the idle tone lies far beyond the band. Their largest bins stand at most 12.6 dB above the floor. On a flat floor the largest of about a hundred bins of noise stands about 8 dB above their median and passes 11 dB in one record of a hundred, and the shaped noise adds a little near the band edge. The threshold leaves a margin of 3.4 dB over the reference records.

| Mode | Largest spur (dBFS) | At input | Frequency (kHz) | Inputs with an idle tone | Run |
|---|---|---|---|---|---|
| fast | -71.9 | 6.25 mV | 80.02 | 0.25 to 2.75 mV, 4.00 to 6.25 mV | model (make small-signal) |
| slow | -69.7 | 6.25 mV | 19.98 | 0.25 to 2.50 mV, 4.00 to 6.25 mV | model (make small-signal) |

The idle tone runs from the smallest inputs up to the input whose tone reaches the band edge (6.25 mV in both modes). Where the tone would fall near the noise-transfer zero that the resonator puts in the band (46.5 kHz in fast mode and 11.6 kHz in slow mode, from the model's coefficients), it does not stand out. At larger inputs the largest bin is mostly the shaped noise near the band edge.

At zero input in slow mode the record's floor lies at -143 dBFS a bin, far under the thermal noise. The loop holds one fixed pattern there and does not pass the noise, the dead zone of integrators that leak through the OTA's finite gain.

The table below gives a few inputs of the sweep. Every input is listed at the end of the page.

| DC input (mV) | Fast spur (dBFS) | Fast frequency (kHz) | Fast above floor (dB) | Fast idle tone | Slow spur (dBFS) | Slow frequency (kHz) | Slow above floor (dB) | Slow idle tone |
|---|---|---|---|---|---|---|---|---|
| 0.00 | -98.9 | 78.79 | 5.4 | no | -133.9 | 0.40 | 1.3 | no |
| 0.25 | -79.1 | 2.86 | 17.3 | yes | -77.4 | 0.68 | 20.0 | yes |
| 0.50 | -80.2 | 6.32 | 18.0 | yes | -77.1 | 1.51 | 22.8 | yes |
| 1.00 | -80.4 | 12.73 | 19.1 | yes | -77.7 | 3.17 | 24.7 | yes |
| 2.00 | -82.5 | 25.56 | 18.5 | yes | -79.8 | 6.36 | 25.9 | yes |
| 4.00 | -90.0 | 51.28 | 16.6 | yes | -88.4 | 12.80 | 22.1 | yes |
| 8.00 | -87.9 | 3.91 | 14.6 | no | -86.9 | 19.88 | 11.1 | no |
| 16.00 | -90.3 | 67.07 | 10.0 | no | -89.8 | 17.58 | 9.4 | no |

## Idle tone on the transistors

The idle_tone deck (benches/records/idle_tone.sp) is the function deck with a DC input of 0.5 mV differential in place of the tone. It keeps that deck's source impedances, integration settings, 256-cycle pre-roll after ready and record of the DAC drive. The record holds 8192 cycles in fast mode, so a bin is 1.25 kHz wide and the tone near 6 kHz is resolved. The model row runs the same input over the same record length and is read the same way. A transient figure counts only where the DAC edge spread over its record stays within 10 ps, which shows that the simulator placed every DAC edge where the circuit puts it.

The transistor row is `python3 scripts/small_signal.py transistors` at tt on the design of commit 21cf7cd (transistors, OTA and network1 extracted, other blocks schematics). Its DAC edge lands 0.0983 Ts after the clock, with a rise-fall skew of 0.6 ps, and its bitstream mean reads 0.39 mV of input, in steps of 0.20 mV over this record. The tone frequency over the clock, times full scale, gives the input that the loop sees, about 0.42 mV on the transistors and 0.52 mV in the model.

| Run | Largest spur (dBFS) | Frequency (kHz) | Above floor (dB) | DAC edge spread (ps) | Counts |
|---|---|---|---|---|---|
| Transistors, fast mode, tt | -76.2 | 5.39 | 17.5 | 3.93 | yes |
| Model, fast mode, tt, seed 1 | -79.0 | 6.61 | 20.2 | n/a | n/a |

## Running it again

`make small-signal` runs the model bench at tt into build/small_signal/model and then this page's model sweeps, two processes at a time, in a few minutes. The transistor run is separate, because it takes about an hour of one core. `python3 scripts/small_signal.py transistors` writes a configuration with the project's [spice], [library] and [[cell]] tables into build/small_signal and runs the deck there with `signoff sim`. The next `make small-signal` reads its folder and adds its row.

## Every DC input

| DC input (mV) | Fast spur (dBFS) | Fast frequency (kHz) | Fast above floor (dB) | Fast idle tone | Slow spur (dBFS) | Slow frequency (kHz) | Slow above floor (dB) | Slow idle tone |
|---|---|---|---|---|---|---|---|---|
| 0.00 | -98.9 | 78.79 | 5.4 | no | -133.9 | 0.40 | 1.3 | no |
| 0.25 | -79.1 | 2.86 | 17.3 | yes | -77.4 | 0.68 | 20.0 | yes |
| 0.50 | -80.2 | 6.32 | 18.0 | yes | -77.1 | 1.51 | 22.8 | yes |
| 0.75 | -79.6 | 9.50 | 18.9 | yes | -77.6 | 2.37 | 21.4 | yes |
| 1.00 | -80.4 | 12.73 | 19.1 | yes | -77.7 | 3.17 | 24.7 | yes |
| 1.25 | -80.6 | 16.04 | 18.8 | yes | -78.0 | 3.98 | 23.6 | yes |
| 1.50 | -80.8 | 19.11 | 17.4 | yes | -79.4 | 4.79 | 22.4 | yes |
| 1.75 | -81.0 | 22.32 | 20.0 | yes | -79.4 | 5.56 | 22.5 | yes |
| 2.00 | -82.5 | 25.56 | 18.5 | yes | -79.8 | 6.36 | 25.9 | yes |
| 2.25 | -82.7 | 28.66 | 22.7 | yes | -81.2 | 7.20 | 22.8 | yes |
| 2.50 | -84.4 | 31.85 | 19.3 | yes | -82.6 | 7.98 | 26.6 | yes |
| 2.75 | -87.0 | 35.14 | 16.9 | yes | -82.6 | 17.57 | 15.5 | no |
| 3.00 | -89.4 | 74.82 | 8.1 | no | -79.9 | 19.23 | 9.2 | no |
| 3.25 | -87.2 | 79.48 | 6.0 | no | -83.7 | 20.07 | 12.7 | no |
| 3.50 | -88.5 | 80.05 | 4.9 | no | -87.2 | 16.55 | 10.0 | no |
| 3.75 | -88.9 | 77.44 | 5.4 | no | -88.7 | 19.19 | 5.5 | no |
| 4.00 | -90.0 | 51.28 | 16.6 | yes | -88.4 | 12.80 | 22.1 | yes |
| 4.25 | -87.0 | 54.24 | 19.4 | yes | -84.1 | 13.56 | 25.0 | yes |
| 4.50 | -82.6 | 57.64 | 21.8 | yes | -80.6 | 14.42 | 25.3 | yes |
| 4.75 | -81.3 | 60.67 | 20.8 | yes | -78.6 | 15.15 | 25.3 | yes |
| 5.00 | -78.1 | 63.60 | 21.4 | yes | -76.7 | 15.98 | 24.4 | yes |
| 5.25 | -77.6 | 67.02 | 21.2 | yes | -75.3 | 16.77 | 21.1 | yes |
| 5.50 | -76.7 | 70.52 | 22.0 | yes | -74.2 | 17.60 | 24.2 | yes |
| 5.75 | -74.5 | 73.46 | 23.6 | yes | -72.7 | 18.38 | 24.5 | yes |
| 6.00 | -73.3 | 76.67 | 19.5 | yes | -71.8 | 19.14 | 25.7 | yes |
| 6.25 | -71.9 | 80.02 | 26.0 | yes | -69.7 | 19.98 | 28.5 | yes |
| 6.50 | -87.8 | 80.05 | 6.9 | no | -88.1 | 18.01 | 8.4 | no |
| 6.75 | -87.9 | 73.54 | 8.9 | no | -89.0 | 16.99 | 10.2 | no |
| 7.00 | -83.0 | 79.92 | 15.0 | no | -88.1 | 18.73 | 6.2 | no |
| 7.25 | -87.0 | 79.78 | 8.5 | no | -88.2 | 18.14 | 12.8 | no |
| 7.50 | -89.2 | 78.37 | 6.3 | no | -86.2 | 17.26 | 14.1 | no |
| 7.75 | -83.5 | 79.10 | 9.0 | no | -89.6 | 19.93 | 8.0 | no |
| 8.00 | -87.9 | 3.91 | 14.6 | no | -86.9 | 19.88 | 11.1 | no |
| 8.25 | -90.1 | 79.12 | 4.9 | no | -90.4 | 1.00 | 7.4 | no |
| 8.50 | -88.1 | 79.87 | 6.4 | no | -89.3 | 17.74 | 6.4 | no |
| 8.75 | -86.6 | 78.85 | 7.8 | no | -85.8 | 19.83 | 10.3 | no |
| 9.00 | -86.5 | 79.50 | 7.8 | no | -89.8 | 19.20 | 9.9 | no |
| 9.25 | -86.8 | 75.64 | 10.6 | no | -88.1 | 18.91 | 8.0 | no |
| 9.50 | -86.9 | 71.94 | 9.0 | no | -86.1 | 19.57 | 11.2 | no |
| 9.75 | -87.7 | 70.92 | 7.5 | no | -91.0 | 1.26 | 12.2 | no |
| 10.00 | -89.2 | 68.79 | 8.5 | no | -84.0 | 19.98 | 12.6 | no |
| 10.25 | -84.7 | 80.09 | 9.2 | no | -89.0 | 18.35 | 9.1 | no |
| 10.50 | -87.7 | 73.59 | 7.5 | no | -87.0 | 18.92 | 9.7 | no |
| 10.75 | -88.0 | 3.18 | 7.9 | no | -89.0 | 19.32 | 4.3 | no |
| 11.00 | -87.5 | 78.37 | 6.5 | no | -88.4 | 19.53 | 9.0 | no |
| 11.25 | -88.4 | 80.18 | 5.8 | no | -89.2 | 20.11 | 4.1 | no |
| 11.50 | -85.7 | 76.78 | 9.9 | no | -90.1 | 18.81 | 6.8 | no |
| 11.75 | -84.4 | 75.59 | 7.3 | no | -86.9 | 19.75 | 8.6 | no |
| 12.00 | -90.4 | 10.28 | 8.5 | no | -88.1 | 16.98 | 9.8 | no |
| 12.25 | -89.6 | 73.37 | 11.4 | no | -88.3 | 19.54 | 8.2 | no |
| 12.50 | -90.2 | 6.65 | 8.4 | no | -84.0 | 18.88 | 11.3 | no |
| 12.75 | -87.8 | 77.92 | 7.1 | no | -90.4 | 19.35 | 7.2 | no |
| 13.00 | -83.5 | 74.85 | 11.1 | no | -87.3 | 18.88 | 7.2 | no |
| 13.25 | -84.4 | 77.83 | 9.6 | no | -84.6 | 19.35 | 9.0 | no |
| 13.50 | -89.5 | 66.14 | 10.6 | no | -87.6 | 17.50 | 11.6 | no |
| 13.75 | -89.9 | 65.43 | 8.7 | no | -89.0 | 19.85 | 4.5 | no |
| 14.00 | -89.4 | 4.45 | 8.6 | no | -88.6 | 19.44 | 7.4 | no |
| 14.25 | -86.5 | 80.05 | 3.6 | no | -84.6 | 20.15 | 13.1 | no |
| 14.50 | -86.9 | 68.24 | 8.7 | no | -86.9 | 19.39 | 11.8 | no |
| 14.75 | -86.3 | 79.96 | 8.4 | no | -88.3 | 19.56 | 9.5 | no |
| 15.00 | -91.0 | 73.55 | 7.2 | no | -87.0 | 18.66 | 6.1 | no |
| 15.25 | -88.9 | 76.67 | 4.8 | no | -89.8 | 17.80 | 7.1 | no |
| 15.50 | -89.5 | 74.02 | 7.8 | no | -92.1 | 2.43 | 4.4 | no |
| 15.75 | -84.7 | 80.51 | 10.1 | no | -85.5 | 19.06 | 8.8 | no |
| 16.00 | -90.3 | 67.07 | 10.0 | no | -89.8 | 17.58 | 9.4 | no |

The reference records, far above the sweep:

| DC input (mV) | Fast spur (dBFS) | Fast frequency (kHz) | Fast above floor (dB) | Fast idle tone | Slow spur (dBFS) | Slow frequency (kHz) | Slow above floor (dB) | Slow idle tone |
|---|---|---|---|---|---|---|---|---|
| 24.00 | -89.0 | 79.88 | 7.4 | no | -87.9 | 20.03 | 6.1 | no |
| 32.00 | -85.9 | 79.44 | 10.2 | no | -88.4 | 1.28 | 11.7 | no |
| 40.00 | -85.7 | 80.47 | 9.0 | no | -87.5 | 19.53 | 7.5 | no |
| 48.00 | -89.4 | 79.79 | 5.8 | no | -90.2 | 18.77 | 11.2 | no |
| 56.00 | -85.0 | 76.04 | 9.4 | no | -85.9 | 18.67 | 5.8 | no |
| 64.00 | -88.6 | 74.25 | 8.3 | no | -90.3 | 18.61 | 6.9 | no |
| 80.00 | -84.7 | 76.69 | 8.8 | no | -91.2 | 18.61 | 7.9 | no |
| 100.00 | -87.0 | 79.33 | 8.8 | no | -87.9 | 18.61 | 7.7 | no |
| 120.00 | -90.9 | 75.15 | 7.3 | no | -87.6 | 18.81 | 10.1 | no |
| 160.00 | -87.3 | 9.13 | 11.4 | no | -85.5 | 2.63 | 12.6 | no |
