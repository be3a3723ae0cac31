# Harmonic distortion

These figures come from the transistor loop, make linearity on commit a8b1934. Each level is one 2048-cycle record in fast mode at tt, with a tone at bin 3 (15 kHz) so that its second to fifth harmonics fall in the 80 kHz band. The harmonics are fitted together with the tone under a Hann window, and THD sums the second to the fifth. The last column is the THD that the same record and fit read on the ideal loop, which is the floor of the measurement.

| Input (dBFS) | HD2 (dBc) | HD3 (dBc) | HD4 (dBc) | HD5 (dBc) | THD (dBc) | SNDR (dB) | DAC edge spread (ps) | Ideal loop THD (dBc) |
|---|---|---|---|---|---|---|---|---|
| -6 | -80.0 | -87.2 | -81.0 | -75.8 | -73.4 | 69.4 | 3.8 | -83.7 |
| -3 | -88.0 | -83.5 | -93.8 | -77.3 | -76.0 | 74.3 | 4.2 | -81.8 |
| -1 | -81.9 | -78.9 | -82.9 | -66.1 | -65.7 | 65.3 | 4.1 | -68.7 |
