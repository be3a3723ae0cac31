# model_segment_gap_slow, attempt 3

Row: the mean model SNDR of the 16 consecutive 4096-cycle segments of the 65,536-cycle slow-mode record within 1 dB of the whole record.

Where the gap comes from: each group of block figures of the fast corner (CI run of commit 84b2338) replaced in turn by its tt value, on the model, noise seeds 1 to 3 (fast corner as printed: +1.23, +1.01, +0.85 dB).

| Figures at their tt value | Seeds 1 to 3 (dB) |
|---|---|
| OTA DC gains (17 to 22% higher) | +0.47, +0.57, +0.70 |
| OTA unity-gain frequencies | +0.71, +0.48, +1.14 |
| C1 | +0.47, +0.49, +0.03 |
| C2 | +0.73, +0.42, +0.42 |
| DAC edges | +1.28, +1.47, +1.13 |
| comparator trip point | +1.63, +0.70, +1.11 |
| resistors (all paths, about 11% higher) | -0.31, -0.12, +0.38 |

Change tried: a higher OTA gain, as a longer or cascoded output stage would give, is the only circuit figure in the table that moves every seed down, and it leaves them at 0.5 to 0.7 dB. Only the passives at their tt values bring the gap near zero. At the fast corner the resistors are about 11% and the capacitors about 11% low, so every coefficient is about 20% high. The whole record then holds 9.7% of its in-band noise within 16 bins of the tone and 7.8% below the first bin of a segment (6.4% and 3.1% for a flat spectrum, 5.9% and 3.6% at tt), which each segment's own tone and DC fit take away, so the mean of the segments reads higher than the whole.

Holding the gap under 1 dB in every draw would need the coefficients within about 10% of their design values at the fast corner, that is, a trim of the capacitor banks that the architecture does not have. The row stays open with its figure; the transistor SNDR record at tt, which the row supports, sees 0.24 dB of gap at tt.
