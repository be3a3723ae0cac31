# Model SNDR against input level

Written by scripts/model_curves.py from the block figures of the model bench at tt (make model-curves). Each row is a 16384-cycle model record with the tone at bin 21, after a 256-cycle pre-roll.

| Input (dBFS) | Fast SNDR (dB) | Fast tone gain | Fast x1, x2 peak (V) | Slow SNDR (dB) | Slow tone gain | Slow x1, x2 peak (V) |
|---|---|---|---|---|---|---|
| -90 | -28.0 | 0.095 | 0.13, 0.08 | -22.1 | 0.326 | 0.12, 0.07 |
| -80 | -7.6 | 0.403 | 0.13, 0.08 | -23.4 | 0.050 | 0.12, 0.07 |
| -70 | 8.5 | 0.955 | 0.13, 0.08 | 9.7 | 1.005 | 0.13, 0.07 |
| -60 | 21.4 | 0.994 | 0.15, 0.08 | 21.4 | 0.994 | 0.14, 0.08 |
| -50 | 29.3 | 0.998 | 0.20, 0.09 | 29.0 | 1.004 | 0.20, 0.09 |
| -40 | 34.7 | 0.998 | 0.20, 0.09 | 31.8 | 1.004 | 0.20, 0.09 |
| -30 | 48.4 | 0.999 | 0.21, 0.10 | 48.6 | 0.996 | 0.21, 0.09 |
| -20 | 61.0 | 0.999 | 0.23, 0.10 | 61.6 | 0.998 | 0.23, 0.10 |
| -14 | 65.0 | 0.998 | 0.24, 0.10 | 65.9 | 0.998 | 0.23, 0.10 |
| -10 | 70.2 | 0.998 | 0.27, 0.11 | 70.2 | 0.998 | 0.28, 0.12 |
| -8 | 70.2 | 0.998 | 0.29, 0.12 | 70.7 | 0.998 | 0.29, 0.13 |
| -6 | 72.5 | 0.998 | 0.32, 0.13 | 72.7 | 0.998 | 0.32, 0.14 |
| -5 | 74.5 | 0.998 | 0.31, 0.13 | 73.4 | 0.998 | 0.33, 0.15 |
| -4 | 74.6 | 0.998 | 0.32, 0.14 | 73.6 | 0.998 | 0.34, 0.16 |
| -3 | 74.2 | 0.998 | 0.34, 0.16 | 73.2 | 0.998 | 0.34, 0.16 |
| -2 | 73.6 | 0.998 | 0.36, 0.18 | 73.2 | 0.998 | 0.36, 0.19 |
| -1 | 69.3 | 0.997 | 0.40, 0.31 | 69.3 | 0.997 | 0.42, 0.36 |
| +0 | 46.7 | 0.993 | 0.46, 1.42 | 45.9 | 0.992 | 0.46, 1.48 |
| +1 | 23.6 | 0.969 | 1.20, 1.75 | 23.6 | 0.969 | 1.17, 1.77 |

The model's OTA outputs bend by tanh and clip where the OTA sweep in its feedback network clips, at 1.744 V and 1.750 V in fast mode and 1.733 V and 1.766 V in slow mode (first and second integrator, differential). A clipped integrator holds its charge at the clip. The peaks in the table are read at the decisions.

| Mode | Inputs with SNDR of at least 68 dB | Largest input that converts (tone gain within 3%, outputs 100 mV inside the rails) | Largest with both peaks within 0.64 V |
|---|---|---|---|
| fast | -10 to -1 dBFS | +0 dBFS | -1 dBFS |
| slow | -10 to -1 dBFS | +0 dBFS | -1 dBFS |

make overload's transistors at tt in fast mode convert a 20 kHz sine up to +0 dBFS, the highest level that it records.

## Peaks over the coefficient spread

The RC corners and the resistors' temperature coefficient move every K together, from 0.75 to 1.39 of its typical value. These rows scale the typical corner's coefficients by that factor (the delay zero by its inverse) and run 16,384 cycles of a -3 dBFS tone at 60 kHz in fast mode.

| K factor | x1 peak (V) | x2 peak (V) |
|---|---|---|
| 0.75 | 0.275 | 0.089 |
| 1.00 | 0.324 | 0.144 |
| 1.39 | 0.519 | 0.513 |

## Overload against the transistors

Each row runs the model on the terms of one make overload case at tt in fast mode: the same input, started at the first clock edge after the transistors' ready and read over the same window (256 cycles for DC, 512 for the 20 kHz sine, 64 cycles after ready). The model runs without thermal noise, as the transient has none. The transistor figures are read again here from make overload's run folders by its own measurements. A case converts when the DC error is within 2% of full scale or the tone gain within 3%, and no output comes within 100 mV of a rail. For the model that means x1 and x2 peaks of at most 1.544 V and 1.550 V, each OTA's clip less the margin on both outputs.

| Input | Model error (% FS) or tone gain | Transistors | Model x1, x2 peak (V) | Transistor x1, x2 peak (V) | Model converts | Transistors convert |
|---|---|---|---|---|---|---|
| -3 dBFS sine | 0.9981 | 0.9999 | 0.346, 0.136 | 0.347, 0.133 | yes | yes |
| -2 dBFS sine | 0.9979 | 0.9996 | 0.351, 0.150 | 0.367, 0.147 | yes | yes |
| -1 dBFS sine | 0.9974 | 0.9991 | 0.385, 0.232 | 0.361, 0.180 | yes | yes |
| +0 dBFS sine | 0.9928 | 0.9942 | 0.413, 0.935 | 0.421, 1.170 | yes | yes |
| 0.6 FS DC | -0.62 | 0.20 | 0.325, 0.126 | 0.322, 0.112 | yes | yes |
| 0.8 FS DC | -0.31 | -0.25 | 0.348, 0.150 | 0.372, 0.172 | yes | yes |
| 0.85 FS DC | 0.16 | 0.22 | 0.372, 0.197 | 0.379, 0.199 | yes | yes |
| 0.9 FS DC | -0.16 | -0.09 | 0.369, 0.237 | 0.386, 0.284 | yes | yes |
| 0.95 FS DC | -0.47 | -1.18 | 0.421, 0.549 | 0.413, 0.499 | yes | yes |
| 1.0 FS DC | -2.34 | -1.48 | 0.503, 1.750 | 0.440, 1.593 | no | no |
| 1.2 FS DC | -20.00 | -19.91 | 1.744, 1.750 | 1.750, 1.776 | no | no |
