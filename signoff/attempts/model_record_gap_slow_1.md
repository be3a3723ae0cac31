# model_record_gap_slow, attempt 1

Row: the model's 4096-cycle SNDR within 2 dB of its 65,536-cycle SNDR.

The short and the long record were run as separate model runs, the short one at bin 5 of 4096 cycles and the long one at bin 81 of 65,536 cycles, each after its own 256-cycle pre-roll, on the model bench's block figures of commit d847de4.

| Corner | Gap |
|---|---|
| slow | 2.47 dB |

Two independent records differ by the spread of one short record, so the gap stayed above 2 dB.
