# model_record_gap_slow, attempt 2

Row: the model's 4096-cycle SNDR within 2 dB of its 65,536-cycle SNDR.

The two separate runs of attempt 1 were repeated without the model's thermal noise, as a transistor transient has none, on the block figures of commit d847de4.

| Corner | Gap |
|---|---|
| tt, slow mode | 3.59 dB |

Without the noise the in-band residual is quantisation noise alone, whose spread over one short record is larger, so the gap grew.
