# dc_offset_mismatch, attempt 1

Row: the untrimmed input-referred offset, mean and 3 sigma over 30 mismatch samples at tt, within 8 mV.

The CI run of commit f49e389 read a 3 sigma band of -8.79 to +8.18 mV (mean -0.30 mV, standard deviation 2.83 mV, worst sample -7.98 mV). The OTA and the loop are those that read -7.35 to +6.30 mV before, but the new ready timer added devices to the bias block, which the netlist lists first, so every later device took a new mismatch draw for the same seeds (the first OTA's offset in five samples moved from 0.79, -0.02, -0.14, 0.19, -0.14 mV to 3.02, 1.39, -0.62, -2.02, -0.90 mV).

A bench of the first OTA alone in its integrator's DC connection (unity noise gain of 2 at the modulator input) read the shares over 30 samples: 0.87 mV with the LVT NMOS mismatch alone (input pair), 0.72 mV with the LVT PMOS mismatch alone (loads, Avt 10.9 mV um on 18 um2 a side), 1.3 mV with all of it, and 1.09 mV over 200 samples. The modulator's offset is about twice the OTA's, so its 3 sigma lies near 6.5 to 7 mV and one draw of 30 samples reads up to about 8.5 mV.

Change tried: the input pair twice as wide (w = 144, l = 1.5, four fingers a unit in the drawn row). The OTA's offset over 200 samples fell from 1.09 to 0.89 mV (extracted), but the first integrator's slow-mode phase margin at the fast corner fell from 63.0 to 56.1 degrees, below its 60 degree row, because the wider pair loads the first stage's output, and the drawn row had a via2 spacing error.
