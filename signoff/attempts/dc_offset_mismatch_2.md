# dc_offset_mismatch, attempt 2

Row: the untrimmed input-referred offset, mean and 3 sigma over 30 mismatch samples at tt, within 8 mV.

Change tried: the twice-wide input pair of attempt 1, with the Miller zero resistor raised to restore the slow-mode margin (extracted, stability benches).

| Zero resistor | int1 fast / slow mode, slow corner | int1 fast / slow mode, fast corner | Other rows |
|---|---|---|---|
| 4.8 kOhm (l = 8.5, as built) | 78.7 / 67.5 deg | 68.8 / 56.1 deg | |
| 5.2 kOhm (l = 9.3) | 79.3 / 69.0 deg | 68.2 / 57.8 deg | |
| 6.1 kOhm (l = 11) | 73.4 / 72.0 deg | 62.6 / 61.2 deg | int2 58.8 / 59.6 deg at the fast corner; drawn core 45.1 deg at the slow corner with the nominal bias |
| 7.2 kOhm (l = 13) | 59.1 / 73.3 deg | 52.3 / 65.1 deg | |

No zero resistor holds every 60 degree row with the wider pair: the fast-mode margin falls as fast as the slow-mode margin rises, and the drawn core's row at the slow corner falls first.
