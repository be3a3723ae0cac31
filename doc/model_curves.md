# Model SNDR against input level

Written by scripts/model_curves.py from the block figures of the model bench at tt (make model-curves). Each row is a 16384-cycle model record with the tone at bin 21, after a 256-cycle pre-roll.

| Input (dBFS) | Fast SNDR (dB) | Fast tone gain | Fast x1, x2 peak (V) | Slow SNDR (dB) | Slow tone gain | Slow x1, x2 peak (V) |
|---|---|---|---|---|---|---|
| -90 | -21.5 | 0.197 | 0.12, 0.08 | -23.0 | 0.311 | 0.12, 0.07 |
| -80 | -12.7 | 0.362 | 0.12, 0.08 | -23.7 | 0.043 | 0.12, 0.07 |
| -70 | 10.1 | 1.045 | 0.13, 0.08 | 7.9 | 0.934 | 0.12, 0.07 |
| -60 | 19.9 | 1.004 | 0.14, 0.08 | 22.1 | 1.005 | 0.13, 0.08 |
| -50 | 26.5 | 0.997 | 0.18, 0.09 | 29.6 | 0.981 | 0.18, 0.09 |
| -40 | 35.9 | 1.005 | 0.18, 0.09 | 33.3 | 0.999 | 0.19, 0.09 |
| -30 | 48.6 | 0.997 | 0.19, 0.09 | 48.4 | 0.999 | 0.19, 0.09 |
| -20 | 60.1 | 0.998 | 0.20, 0.09 | 61.2 | 0.998 | 0.20, 0.09 |
| -14 | 66.1 | 0.998 | 0.23, 0.10 | 67.0 | 0.998 | 0.22, 0.09 |
| -10 | 69.7 | 0.998 | 0.25, 0.11 | 69.9 | 0.998 | 0.26, 0.11 |
| -8 | 69.4 | 0.998 | 0.28, 0.12 | 70.4 | 0.998 | 0.27, 0.12 |
| -6 | 71.8 | 0.998 | 0.29, 0.12 | 74.3 | 0.998 | 0.30, 0.13 |
| -5 | 72.5 | 0.998 | 0.30, 0.12 | 73.8 | 0.998 | 0.31, 0.14 |
| -4 | 74.4 | 0.998 | 0.30, 0.13 | 74.0 | 0.998 | 0.31, 0.14 |
| -3 | 74.4 | 0.998 | 0.31, 0.14 | 74.0 | 0.998 | 0.32, 0.14 |
| -2 | 74.7 | 0.998 | 0.35, 0.17 | 72.9 | 0.998 | 0.34, 0.16 |
| -1 | 70.1 | 0.997 | 0.40, 0.30 | 69.1 | 0.997 | 0.41, 0.34 |
| +0 | 45.6 | 0.993 | 0.46, 1.40 | 46.0 | 0.993 | 0.46, 1.37 |
| +1 | 27.7 | 0.938 | 1.30, 8.09 | 28.1 | 0.937 | 1.28, 8.59 |

The model's OTA outputs bend by tanh alone and are not held by the supply rails, so its integrator peaks above full scale are larger than a circuit can reach. doc/overload.md gives overload on the transistors.

| Mode | Inputs with SNDR of at least 68 dB | Largest input that still converts (tone gain within 3% and both peaks within 0.64 V, from -40 dBFS up) |
|---|---|---|
| fast | -10 to -1 dBFS | -1 dBFS |
| slow | -10 to -1 dBFS | -1 dBFS |

## Peaks over the coefficient spread

The RC corners and the resistors' temperature coefficient move every K together, from 0.75 to 1.39 of its typical value. These rows scale the typical corner's coefficients by that factor (the delay zero by its inverse) and run 16,384 cycles of a -3 dBFS tone at 60 kHz in fast mode.

| K factor | x1 peak (V) | x2 peak (V) |
|---|---|---|
| 0.75 | 0.270 | 0.087 |
| 1.00 | 0.318 | 0.140 |
| 1.39 | 0.485 | 0.449 |
