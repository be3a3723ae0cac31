# dc_offset_mismatch, attempt 3

Row: the untrimmed input-referred offset, mean and 3 sigma over 30 mismatch samples at tt, within 8 mV.

Change tried: the input pair twice as long instead (w = 72, l = 3), which doubles its gate area without adding drain capacitance to the first stage's output.

The OTA's offset over 200 samples fell only from 1.09 to 1.00 mV (extracted), because the longer pair's lower gm raises the loads' share referred to the input, and the first integrator's slow-mode margin at the fast corner fell to 57.7 degrees, below its 60 degree row.

Longer PMOS loads, the other large share, double the gate on the CMFB node and lower the CM loop's crossover, which the design notes record as 9 degrees of CM margin for the last doubling, and the faster wake-up now needs the common modes settled within about 0.56 us. Meeting the row with margin needs the OTA's pair, loads and compensation sized together, which was not done here.
