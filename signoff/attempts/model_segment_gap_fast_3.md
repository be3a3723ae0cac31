# model_segment_gap_fast, attempt 3

Row: the mean model SNDR of the 16 consecutive 4096-cycle segments of the 65,536-cycle fast-mode record within 1 dB of the whole record.

Where the gap comes from, on the model with the block figures of the CI run of commit 903b007 at the fast corner (as printed), noise seeds 1 to 8 (as printed: +0.62, +0.72, +0.02, +0.86, +0.75, +0.85, +1.31, +0.63 dB, mean +0.72 dB):

| Figures changed | Seeds 1 to 8 (dB) | Mean (dB) |
|---|---|---|
| no thermal noise | -0.09 in every seed | -0.09 |
| capacitors and resistors at their tt values | +0.04, +0.24, +0.68, +0.88, +0.78, +0.19, +0.56, +0.02 | +0.42 |
| capacitors at their tt values | +0.55, +0.11, +0.36, +0.86, -0.07, +0.89, +0.53, +0.44 | +0.46 |
| resistors at their tt values | +0.87, +1.16, +0.86, +0.47, +0.87, +0.50, -0.08, +0.90 | +0.69 |
| both OTAs without compression | +0.81, +0.45, +0.32, +0.68, +0.38, +0.15, +0.89, -0.23 | +0.43 |

At the fast corner every coefficient is about 20% high, which moves the resonator's notch from 46 kHz to about 59 kHz. The whole record then holds 10 to 14% of its in-band noise within 16 bins of the tone and about 5% below the first bin of a segment, and only 20 to 28% in the top half of the band (60% at tt). A segment's own tone and DC fit take away what lies within about one of its bins of the tone and of DC, so the mean of the segments reads higher than the whole record once thermal noise spreads the quantisation noise.

Changes tried, each a circuit change the model can stand for:

| Change | Seeds 1 to 8 (dB) | Mean (dB) |
|---|---|---|
| both OTAs' DC gain four times higher (a cascoded output stage) | +1.00, +0.70, +0.38, +0.50, +0.39, +0.69, +0.51, +0.96 | +0.64 |
| both OTAs' compression halved (a larger output stage) | +0.77, +0.61, +0.12, +0.84, +1.02, +0.26, +1.17, +0.38 | +0.65 |
| first OTA without compression | +0.81, +0.52, +0.36, +0.68, +1.46, +0.47, +1.30, -0.29 | +0.67 |
| resonator resistor 30% higher (notch back towards 46 kHz) | +0.49, +1.00, +0.70, +0.16, +1.00, +0.69, +0.88, +0.36 | +0.66 |
| Rs at its tt value | +0.80, +0.46, +0.20, +0.50, +1.80, +1.45, +1.16, +0.87 | +0.90 |

Each lowers the mean by less than the spread of one record and leaves seeds at or above 1 dB. Only the passives at their tt values or an ideally linear pair of OTAs hold every seed under 1 dB, and neither is a circuit the architecture offers: the first needs a trim of the capacitor banks, the second an OTA without output compression. The row stays open with its figure; at tt the same row reads 0.08 dB (CI run of commit 903b007) and 0.32 dB over seeds 1 to 4, so the transistor SNDR record at tt, which the row supports, carries little bias.
