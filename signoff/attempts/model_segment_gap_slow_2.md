# model_segment_gap_slow, attempt 2

Row: the mean model SNDR of the 16 consecutive 4096-cycle segments of the 65,536-cycle slow-mode record within 1 dB of the whole record.

Change tried: a comparator without a trip-point offset, as a point-symmetric or trimmed StrongARM would give, against the drawn comparator's 20 mV at the fast corner. Run on the model with the block figures of the CI run of commit 84b2338 at the fast corner, the comparator offset set to 0, noise seeds 1 to 4.

| Edge (Ts) | Trip point 20 mV, mean of seeds 1 to 4 (dB) | Trip point 0, seeds 1 to 4 (dB) | Mean (dB) |
|---|---|---|---|
| 0.051 | +0.85 | +0.44, +0.42, +0.28, +0.84 | +0.49 |
| 0.065 | +0.58 | +0.70, +0.48, +0.37, +1.12 | +0.67 |
| 0.081 | +0.72 | +0.74, +1.31, +0.90, +0.82 | +0.94 |
| 0.1 | +0.69 | +0.73, +0.31, +0.82, +0.14 | +0.50 |

With the figures exactly as the CI run printed them, seed 1 read 1.23 dB with the offset and 0.74 dB without it, but over the table the offset moves the mean by no more than the seeds spread, and seeds still read 1.12 and 1.31 dB without it.
