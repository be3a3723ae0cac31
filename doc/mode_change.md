# Mode change while running

The fast pin sets the loop's RC time constants for one clock rate, 10.24 MHz in fast mode and 2.56 MHz in slow mode, so the pin must change only while en is low. This page shows what happens when the pin changes while the loop runs, in both directions, with the clock left at its old rate for 150 cycles and then switched to the new one. Every figure comes from the transistors at the typical corner (tt, 1.8 V, 27 C), with the OTA and network1 as their extracted layout and the other blocks as schematics.

The input is DC at -6 dBFS (0.4 V differential). The fast pin moves a quarter cycle after a clock edge, and the clock changes rate at a rising edge with no gap. Cycles are counted from the first clock edge after each step. The loop converts again at the first cycle after which both integrator peaks stay within 0.64 V and the bitstream mean of every 64-cycle window from that cycle on is within 5% of full scale of the input. The peaks x1 and x2 are differential, and an integrator clips when one of its outputs comes within 100 mV of a rail.

| Direction | Interval | Clock (MHz) | Cycles | x1 peak (V) | x2 peak (V) | Clips | ready stays high | Converts again after (cycles) |
|---|---|---|---|---|---|---|---|---|
| slow to fast | slow mode | 2.56 | 78 | 0.319 | 0.117 | no | yes | 0 |
| slow to fast | fast mode, old clock | 2.56 | 149 | 1.461 | 1.772 | yes | yes | not within the record |
| slow to fast | fast mode, new clock | 10.24 | 249 | 0.929 | 1.772 | yes | yes | 28 |
| fast to slow | fast mode | 10.24 | 83 | 0.259 | 0.097 | no | yes | 0 |
| fast to slow | slow mode, old clock | 10.24 | 149 | 0.189 | 0.038 | no | yes | 1 |
| fast to slow | slow mode, new clock | 2.56 | 159 | 0.277 | 0.109 | no | yes | 0 |

In the slow to fast run, with the old clock in fast mode the integrators peaked at 1.461 V and 1.772 V and clipped. The loop did not convert again before the clock changed. With the new clock it converted again after 28 cycles.

In the fast to slow run, with the old clock in slow mode the integrators peaked at 0.189 V and 0.038 V without clipping. The loop converted again 1 cycle after the fast pin moved. With the new clock it converted again after 0 cycles.

## Record

![Integrator outputs and input of both mode changes](mode_change.png)

The figure shows x1, x2 and the input of both runs, with the fast pin step and the clock step marked. scripts/records.py drew it from the runs of `make mode-change` at tt (transistors, OTA and network1 extracted). Each direction is one `signoff sim` of build/records/mode_change.toml, and its records are in build/records/runs/CASE. The deck is benches/records/mode_change.sp with its own clock, two pulse sources in series through 50 ohm. Run `make mode-change` to record them again. Side by side, the runs took 4 minutes in all, and each run took the wall time below.

| Run | Wall time (min) |
|---|---|
| slow_to_fast | 3.5 |
| fast_to_slow | 3.1 |
