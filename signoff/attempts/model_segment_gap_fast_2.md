# model_segment_gap_fast, attempt 2

Row: the mean model SNDR of the 16 consecutive 4096-cycle segments of the 65,536-cycle fast-mode record within 1 dB of the whole record.

The tail precharge device moved the drawn comparator's trip point at the fast corner from 16.4 mV to 7.76 mV (model bench of the CI runs of commits 84b2338 and 903b007), just before the row was first missed.

Change tried: the comparator's trip point, on the model with the block figures of the CI run of commit 903b007 at the fast corner (as printed), noise seeds 1 to 8.

| Trip point | Seeds 1 to 8 (dB) | Mean (dB) |
|---|---|---|
| +7.76 mV (as drawn) | +0.62, +0.72, +0.02, +0.86, +0.75, +0.85, +1.31, +0.63 | +0.72 |
| 0 | +1.22, +0.46, +1.18, +1.25, +0.54, +0.55, +1.43, +1.00 | +0.96 |
| +16.4 mV (before the tail device) | +0.73, +0.53, +1.30, +1.07, +0.46, +1.20, +0.80, +0.82 | +0.86 |
| -7.76 mV | +0.78, +0.87, +0.57, +0.44, +1.25, +1.03, +0.87, +1.04 | +0.86 |

The trip point does not set the gap: a comparator without offset reads no better, and the old trip point reads about as the new one does.
