# Harmonic distortion

These figures come from the transistor loop, make linearity on commit e858b5c. Each level is one 2048-cycle record in fast mode at tt, with a tone at bin 3 (15 kHz) so that its second to fifth harmonics fall in the 80 kHz band. The harmonics are fitted together with the tone under a Hann window, and THD sums the second to the fifth. The last column is the THD that the same record and fit read on the ideal loop, which is the floor of the measurement.

| Input (dBFS) | HD2 (dBc) | HD3 (dBc) | HD4 (dBc) | HD5 (dBc) | THD (dBc) | SNDR (dB) | DAC edge spread (ps) | Ideal loop THD (dBc) |
|---|---|---|---|---|---|---|---|---|
| -6 | -90.4 | -90.8 | -84.9 | -87.7 | -81.7 | 77.7 | 3.9 | -83.7 |
| -3 | -88.8 | -84.3 | -85.1 | -72.9 | -72.3 | 71.4 | 4.0 | -81.8 |
| -1 | -86.5 | -79.7 | -91.8 | -67.8 | -67.5 | 67.4 | 4.1 | -68.7 |
