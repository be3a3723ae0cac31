# model_segment_gap_slow, attempt 1

Row: the mean model SNDR of the 16 consecutive 4096-cycle segments of the 65,536-cycle slow-mode record within 1 dB of the whole record.

The CI run of commit 84b2338 read 1.23 dB at the fast corner (0.24 dB at tt, 0.07 dB at the slow corner). Its slow-mode DAC edge at the fast corner was 0.081 Ts, after the stacked MIM had moved it from 0.051 Ts, and the CI run of commit 5166367 (edge about 0.1 Ts on the schematic comparator) had read 0.50 dB there.

Change tried: the slow-mode DAC edge, set by the comparator's delay line, at 0.051, 0.065, 0.081 and 0.1 Ts. Each was run on the model with the block figures of that CI run at the fast corner, with the comparator's trip point at 20 mV, noise seeds 1 to 4.

| Edge (Ts) | Seeds 1 to 4 (dB) | Mean (dB) |
|---|---|---|
| 0.051 | +0.49, +0.57, +1.56, +0.79 | +0.85 |
| 0.065 | +0.33, +0.25, +0.81, +0.93 | +0.58 |
| 0.081 | +0.64, +0.86, +0.25, +1.13 | +0.72 |
| 0.1 | +0.10, +1.34, +0.96, +0.36 | +0.69 |

No edge in the row's range holds every seed under 1 dB. Nudging one figure by less than a percent moves a seed's gap by up to 0.6 dB, so the gap of one record is a draw with a spread of about 0.35 dB about a mean of 0.6 to 0.9 dB at this corner.
