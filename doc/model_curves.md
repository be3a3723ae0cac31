# Model SNDR against input level

Written by scripts/model_curves.py from the block figures of the model bench at tt (make model-curves). Each row is a 16384-cycle model record with the tone at bin 21, after a 256-cycle pre-roll.

| Input (dBFS) | Fast SNDR (dB) | Fast tone gain | Fast x1, x2 peak (V) | Slow SNDR (dB) | Slow tone gain | Slow x1, x2 peak (V) |
|---|---|---|---|---|---|---|
| -90 | -28.0 | 0.095 | 0.13, 0.08 | -22.1 | 0.326 | 0.12, 0.07 |
| -80 | -7.9 | 0.492 | 0.13, 0.08 | -23.4 | 0.050 | 0.12, 0.07 |
| -70 | 6.6 | 0.910 | 0.13, 0.08 | 0.6 | 0.745 | 0.13, 0.07 |
| -60 | 21.9 | 0.997 | 0.15, 0.08 | 21.9 | 1.001 | 0.14, 0.08 |
| -50 | 29.3 | 0.998 | 0.20, 0.09 | 28.9 | 1.000 | 0.20, 0.09 |
| -40 | 34.7 | 0.998 | 0.20, 0.09 | 32.3 | 0.997 | 0.20, 0.09 |
| -30 | 48.4 | 0.999 | 0.21, 0.10 | 48.9 | 0.999 | 0.21, 0.09 |
| -20 | 61.7 | 0.999 | 0.22, 0.10 | 61.0 | 0.998 | 0.23, 0.10 |
| -14 | 65.4 | 0.998 | 0.24, 0.10 | 66.3 | 0.998 | 0.23, 0.10 |
| -10 | 70.1 | 0.998 | 0.27, 0.11 | 69.9 | 0.998 | 0.28, 0.12 |
| -8 | 71.2 | 0.998 | 0.29, 0.12 | 70.6 | 0.998 | 0.29, 0.13 |
| -6 | 71.8 | 0.998 | 0.31, 0.13 | 71.7 | 0.998 | 0.32, 0.14 |
| -5 | 74.6 | 0.998 | 0.31, 0.13 | 73.4 | 0.998 | 0.33, 0.15 |
| -4 | 74.5 | 0.998 | 0.32, 0.14 | 74.3 | 0.998 | 0.34, 0.16 |
| -3 | 75.2 | 0.998 | 0.34, 0.16 | 74.6 | 0.998 | 0.34, 0.16 |
| -2 | 73.6 | 0.998 | 0.36, 0.18 | 73.2 | 0.998 | 0.36, 0.19 |
| -1 | 70.1 | 0.997 | 0.40, 0.31 | 69.3 | 0.997 | 0.42, 0.36 |
| +0 | 47.1 | 0.993 | 0.47, 1.37 | 46.5 | 0.993 | 0.49, 1.47 |
| +1 | 28.3 | 0.936 | 1.31, 8.33 | 28.5 | 0.935 | 1.31, 8.44 |

The model's OTA outputs bend by tanh alone and are not held by the supply rails, so its integrator peaks above full scale are larger than a circuit can reach. doc/overload.md gives overload on the transistors.

| Mode | Inputs with SNDR of at least 68 dB | Largest input that still converts (tone gain within 3% and both peaks within 0.64 V, from -40 dBFS up) |
|---|---|---|
| fast | -10 to -1 dBFS | -1 dBFS |
| slow | -10 to -1 dBFS | -1 dBFS |

## Peaks over the coefficient spread

The RC corners and the resistors' temperature coefficient move every K together, from 0.75 to 1.39 of its typical value. These rows scale the typical corner's coefficients by that factor (the delay zero by its inverse) and run 16,384 cycles of a -3 dBFS tone at 60 kHz in fast mode.

| K factor | x1 peak (V) | x2 peak (V) |
|---|---|---|
| 0.75 | 0.280 | 0.090 |
| 1.00 | 0.333 | 0.157 |
| 1.39 | 0.506 | 0.479 |
