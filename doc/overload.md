# Overload

The modulator's loop is second order, so an input near full scale can drive its integrators out of range, and the bitstream then no longer follows the input. This page gives the largest DC and sine input that still converts in fast mode, and how the loop recovers after an overload. Every figure comes from the transistors at the typical corner (tt, 1.8 V, 27 C), with the OTA and network1 as their extracted layout and the other blocks as schematics.

## Criteria

An input still converts when, over 256 clock cycles for DC or 512 for a sine, starting 64 cycles after ready, the bitstream mean is within 2% of full scale of the input mean (DC) or the tone gain is within 0.97 to 1.03 (sine), and no integrator output comes within 100 mV of either rail. Full scale is 0.8 V differential, and only positive inputs were recorded. The integrator peaks x1 and x2 are differential (xdut.x1p - xdut.x1n and xdut.x2p - xdut.x2n), and 0.64 V is their design swing limit. An input can convert while a peak exceeds that limit, but then the loop filter is outside the range its linearity was designed for.

## DC input

| Input (full scale) | Bitstream mean | Error (% of full scale) | x1 peak (V) | x2 peak (V) | Closest to a rail (V) | Longest run (cycles) | Converts |
|---|---|---|---|---|---|---|---|
| 0.6 | 0.6016 | 0.20 | 0.322 | 0.112 | 0.732 | 6 | yes |
| 0.8 | 0.7969 | -0.25 | 0.372 | 0.172 | 0.707 | 12 | yes |
| 0.85 | 0.8516 | 0.22 | 0.379 | 0.199 | 0.704 | 15 | yes |
| 0.9 | 0.8984 | -0.09 | 0.386 | 0.284 | 0.700 | 22 | yes |
| 0.95 | 0.9375 | -1.18 | 0.413 | 0.499 | 0.642 | 43 | yes |
| 1.0 | 0.9844 | -1.48 | 0.440 | 1.593 | 0.097 | 111 | no |
| 1.2 | 1.0000 | -19.91 | 1.750 | 1.776 | 0.001 | 256 | no |

The largest DC input that converts is 0.95 of full scale. The largest that converts with both peaks within 0.64 V is 0.95 of full scale.

## Sine input

The tone is at 20 kHz, so its record of 512 cycles holds exactly one period. The tone gain is fitted under a Hann window. A plain fit of one period weighs the decisions at the record's ends fully, and one decision more or less there moves it by about 1% at -3 dBFS.

| Level (dBFS) | Tone gain | x1 peak (V) | x2 peak (V) | Closest to a rail (V) | Longest run (cycles) | Converts |
|---|---|---|---|---|---|---|
| -3 | 0.9999 | 0.347 | 0.133 | 0.720 | 8 | yes |
| -2 | 0.9996 | 0.367 | 0.147 | 0.709 | 11 | yes |
| -1 | 0.9991 | 0.361 | 0.180 | 0.713 | 17 | yes |
| 0 | 0.9942 | 0.421 | 1.170 | 0.307 | 68 | yes |

The largest sine input that converts is 0 dBFS. The largest that converts with both peaks within 0.64 V is -1 dBFS.

## Recovery

Each recovery run holds the input at zero until 129 cycles after the clock starts and steps it to 1.5 times full scale for 100 cycles. The input then returns to zero, or to zero with a 20 kHz tone at -6 dBFS starting from its zero crossing. The loop has recovered at the first cycle after which both integrators stay within 0.64 V and the bitstream mean of every 64-cycle window from that cycle on is within 5% of full scale of the input mean. The 64-cycle mean of a loop in normal operation moves by a few percent, so this tolerance is wider than the DC criterion. Cycles are counted from the first clock edge after the step back.

| Run | Interval | Cycles | x1 peak (V) | x2 peak (V) | Closest to a rail (V) | Largest window error (% of full scale) |
|---|---|---|---|---|---|---|
| overload_recovery_tone | before the step | 102 | 0.171 | 0.094 | 0.807 | 3.1 |
| overload_recovery_tone | overload | 100 | 1.763 | 1.776 | 0.001 | 53.0 |
| overload_recovery_tone | back to tone | 322 | 1.729 | 1.778 | -0.001 | 18.4 |
| overload_recovery_zero | before the step | 102 | 0.171 | 0.094 | 0.807 | 3.1 |
| overload_recovery_zero | overload | 100 | 1.763 | 1.776 | 0.001 | 53.0 |
| overload_recovery_zero | back to zero | 322 | 1.729 | 1.778 | -0.001 | 15.6 |

After the step back to the -6 dBFS tone, the loop recovered in 56 cycles. After the input returns to zero, the loop recovered in 66 cycles.

## Record

![Integrator outputs and input of the recovery runs](overload.png)

The figure shows x1, x2 and the input of both recovery runs. scripts/records.py drew it from the run of `make overload` at tt (transistors, OTA and network1 extracted). Each case is one `signoff sim` of build/records/overload.toml, a configuration with the project's [spice], [library] and [[cell]] tables, and its records are in build/records/runs/CASE. The decks are in benches/records. Run `make overload` to record them again. With 3 runs at a time they took 15 minutes in all, and each run took the wall time below.

| Run | Wall time (min) |
|---|---|
| overload_tone_minus3dbfs | 4.5 |
| overload_tone_minus2dbfs | 4.4 |
| overload_tone_minus1dbfs | 4.2 |
| overload_tone_0dbfs | 4.1 |
| overload_recovery_tone | 3.9 |
| overload_recovery_zero | 3.8 |
| overload_dc_60 | 2.8 |
| overload_dc_80 | 2.6 |
| overload_dc_85 | 2.4 |
| overload_dc_90 | 2.3 |
| overload_dc_95 | 2.3 |
| overload_dc_100 | 2.3 |
| overload_dc_120 | 2.2 |
