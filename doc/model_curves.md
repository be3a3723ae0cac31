# Model SNDR against input level

Written by scripts/model_curves.py from the block figures of the model bench at tt (make model-curves). Each row is a 16384-cycle model record with the tone at bin 21, after a 256-cycle pre-roll.

| Input (dBFS) | Fast SNDR (dB) | Fast tone gain | Fast x1, x2 peak (V) | Slow SNDR (dB) | Slow tone gain | Slow x1, x2 peak (V) |
|---|---|---|---|---|---|---|
| -90 | -20.6 | 0.360 | 0.12, 0.08 | -27.5 | 0.288 | 0.12, 0.07 |
| -80 | -5.1 | 0.905 | 0.12, 0.08 | -11.4 | 0.347 | 0.12, 0.07 |
| -70 | 6.9 | 1.005 | 0.13, 0.08 | 8.6 | 1.049 | 0.12, 0.08 |
| -60 | 18.7 | 1.005 | 0.14, 0.08 | 20.0 | 1.004 | 0.13, 0.08 |
| -50 | 26.5 | 1.000 | 0.18, 0.09 | 26.8 | 1.000 | 0.18, 0.09 |
| -40 | 35.9 | 1.005 | 0.18, 0.09 | 32.3 | 0.999 | 0.18, 0.09 |
| -30 | 48.5 | 0.998 | 0.19, 0.09 | 48.4 | 0.996 | 0.19, 0.09 |
| -20 | 58.0 | 0.998 | 0.19, 0.09 | 59.2 | 0.998 | 0.19, 0.09 |
| -14 | 63.3 | 0.998 | 0.23, 0.10 | 65.8 | 0.997 | 0.22, 0.10 |
| -10 | 68.2 | 0.998 | 0.25, 0.10 | 69.0 | 0.997 | 0.25, 0.11 |
| -8 | 68.5 | 0.998 | 0.27, 0.11 | 68.5 | 0.997 | 0.28, 0.12 |
| -6 | 70.4 | 0.998 | 0.28, 0.12 | 72.8 | 0.997 | 0.30, 0.13 |
| -5 | 72.7 | 0.998 | 0.30, 0.13 | 72.9 | 0.997 | 0.29, 0.12 |
| -4 | 73.3 | 0.998 | 0.30, 0.13 | 74.7 | 0.997 | 0.30, 0.13 |
| -3 | 72.7 | 0.998 | 0.32, 0.14 | 73.7 | 0.997 | 0.31, 0.14 |
| -2 | 73.2 | 0.998 | 0.34, 0.16 | 74.9 | 0.997 | 0.34, 0.16 |
| -1 | 69.9 | 0.997 | 0.39, 0.30 | 69.0 | 0.997 | 0.41, 0.34 |
| +0 | 46.7 | 0.993 | 0.46, 1.36 | 46.6 | 0.992 | 0.47, 1.34 |
| +1 | 27.3 | 0.938 | 1.32, 7.92 | 27.8 | 0.938 | 1.25, 8.13 |

The model's OTA outputs bend by tanh alone and are not held by the supply rails, so its integrator peaks above full scale are larger than a circuit can reach. doc/overload.md gives overload on the transistors.

| Mode | Inputs with SNDR of at least 68 dB | Largest input that still converts (tone gain within 3% and both peaks within 0.64 V, from -40 dBFS up) |
|---|---|---|
| fast | -10 to -1 dBFS | -1 dBFS |
| slow | -10 to -1 dBFS | -1 dBFS |

## Peaks over the coefficient spread

The RC corners and the resistors' temperature coefficient move every K together, from 0.75 to 1.39 of its typical value. These rows scale the typical corner's coefficients by that factor (the delay zero by its inverse) and run 16,384 cycles of a -3 dBFS tone at 60 kHz in fast mode.

| K factor | x1 peak (V) | x2 peak (V) |
|---|---|---|
| 0.75 | 0.271 | 0.088 |
| 1.00 | 0.316 | 0.138 |
| 1.39 | 0.491 | 0.468 |
