# model_record_gap_slow, attempt 3

Row: the model's 4096-cycle SNDR within 2 dB of its 65,536-cycle SNDR.

The short record was taken as the first 4096 cycles of one run with the tone at bin 80 of 65,536 cycles, which is bin 5 of 4096, so both readings come from one bitstream. This is the form the model bench keeps.

| Run | Corner and mode | Gap |
|---|---|---|
| block figures of commit d847de4 | slow, fast mode | 2.74 dB |
| block figures of commit d847de4 | tt, slow mode | 2.03 dB |
| CI run of commit b48ad11 | tt, slow mode | 2.33 dB |
| CI run of commit b48ad11 | slow, slow mode | 2.37 dB |

Sixteen consecutive 4096-cycle segments of the same records spread by 0.93 to 1.78 dB (standard deviation) over both modes and the three corners, while their mean lies within 0.5 dB of the whole record. One record of 4096 cycles holds 32 in-band bins, so a 2 dB bound on a single record would need about four times its length. The estimator's bias is held instead by model_segment_gap_fast and model_segment_gap_slow.
