# model_segment_gap_fast, attempt 1

Row: the mean model SNDR of the 16 consecutive 4096-cycle segments of the 65,536-cycle fast-mode record within 1 dB of the whole record.

The CI run of commit 903b007 read 1.04 dB at the fast corner (0.08 dB at tt, 0.09 dB at the slow corner). The row had held in every earlier CI run that measured it (0.45 dB at the fast corner in the run of commit 5166367). The commit before it added the comparator's tail precharge device, which moved the comparator's trip point and the edge figures that the model takes from the blocks, and so redrew the record.

The same block figures as that run printed them (six digits) read 0.62 dB with noise seed 1 instead of 1.04 dB: a change of a figure in its seventh digit redraws the record.

Change tried: the fast-mode DAC edge, set by the comparator's delay line, over the row's range. Each was run on the model with the block figures of that CI run at the fast corner (as printed), noise seeds 1 to 8.

| Edge (Ts) | Seeds 1 to 8 (dB) | Mean (dB) |
|---|---|---|
| 0.0766 (as drawn) | +0.62, +0.72, +0.02, +0.86, +0.75, +0.85, +1.31, +0.63 | +0.72 |
| 0.07 | +1.25, +1.32, +1.02, +0.59, +0.79, +0.80, +0.63, +0.96 | +0.92 |
| 0.085 | +0.73, +0.37, +1.04, +0.53, +0.43, +1.07, +0.90, +1.13 | +0.77 |
| 0.1 | +1.45, +0.71, +1.17, +0.52, +1.07, +1.24, +1.04, +0.90 | +1.01 |
| 0.115 | +1.14, +1.08, +0.52, +0.80, +1.33, +1.08, +1.15, +0.48 | +0.95 |
| 0.13 | +1.07, +0.70, +0.87, +0.80, +1.42, +0.29, +0.99, +1.05 | +0.90 |

No edge in the row's range holds every seed under 1 dB; the edge as drawn has the lowest mean. Seeds 9 to 16 at the drawn edge read +0.68, +0.74, +0.71, +0.06, +1.06, +0.49, +1.33 and +0.54 dB, so the gap of one record is a draw with a spread of about 0.35 dB about a mean of about 0.7 dB at this corner, and about one record in five misses.
