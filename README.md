# SAPCT

SAPCT is a second-order continuous-time sigma-delta modulator for SKY130. It digitises a current-sense or bridge channel at 68 dB SNDR in an 80 kHz band (10.24 MHz clock) or a 20 kHz band (2.56 MHz clock), both at an oversampling ratio of 64, and converts within 1.2 us of enable, so a sensor chip powered in bursts can convert right after enable. The output is a 1-bit NRZ bitstream.

The loop is two fully differential active-RC integrators in a cascade with distributed feedback. A resonator resistor from the second integrator back to the first puts the noise-transfer zeros in the band. A series resistor Rs in the second integrator's feedback gives the direct path that compensates the loop delay. The coefficients are swing-scaled, with the first integrator's inputs scaled by F1 = 0.85 and everything into the quantizer by Fq = 0.6 (Zaky, Hosny, Omran and Elsayed, "A Systematic Method for Scaling Coefficients of the Continuous-Time Low-Pass ΣΔ Modulator Using a Simulink-Based Toolbox", Eng, 2024, sections 3 and 4). Capacitor banks of cap_mim_m3_1 hold every coefficient between the two modes. A StrongARM comparator with an SR latch and a retiming latch sets every DAC edge 0.1 Ts after the sampling edge.

```
          R1                         R12
 inp/inn ─/\/──┐               ┌────/\/───┐
               ▼               │          ▼
            ┌──────┐  x1       │       ┌──────┐  x2   ┌─────────────────┐
            │ INT1 │───────────┘       │ INT2 │──────►│ StrongARM, SR   │──► bs
            │ C1   │◄──/\/── Rg (T) ───│C2+Rs │       │ latch, retiming │
            └──────┘                   └──────┘       └───────┬─────────┘
               ▲ Rdac1                    ▲ Rdac2             │
               └───────────── DAC (inverters on refp/refn) ◄──┘
   BIAS (beta multiplier, start-up, power-down, mode ÷4, ready) ─► OTA1, OTA2, resets
   VCM = (refp + refn)/2 ─► both CMFB loops
```

## Results

Every whole-modulator bench simulates the drawn macro's flat extraction (Magic, capacitance only, parallel units and series strips merged to the schematic's pieces), and the block benches of blocks.toml simulate each drawn leaf cell's full extraction. The figures below come from one whole CI run (`.ci/run`) on a clean clone of commit a5dd8fb with an empty HOME, on 2026-12-25, which took 42 minutes on 8 cores (41 min 39 s, of which sign-off 40 min 51 s). The last whole CI run, on a clean clone of commit c693e46 (which changed documents only) with the locked limits beside it and an empty HOME on 2026-12-25, took 65 minutes (64 min 52 s, of which sign-off 63 min 26 s) and gave the same verdicts, with every lock comparison passed. A run of commit 27b05bb in a clone without the locked limits, where the lock comparison could not run, took 51 minutes, and scripts/results.py wrote the same table from it. CI runs the six configurations side by side; its longest part is sapct.toml, whose 4352-cycle SNDR record at tt runs on one core while the other benches share the rest. Its verdicts:

| Configuration | What it holds | Verdict |
|---|---|---|
| core.toml | DRC, LVS, bank ratios, coefficients and area goals of both placed integrators | SIGNOFF PASS |
| integrator1.toml | DRC, LVS and phase margins of the drawn OTA and networks, and the planted CMFB fault | SIGNOFF PASS |
| blocks.toml | DRC, LVS and one row each on the drawn comparator, DAC, bias block and midpoint | SIGNOFF PASS |
| macro.toml | DRC, LVS, LEF abstract and area goal of the macro sapct | SIGNOFF PASS |
| crossing.toml | The noise row at the crossing where resistor noise is largest | SIGNOFF PASS |
| sapct.toml | Every row of the specification at every corner, the mismatch samples and two planted faults | SIGNOFF OPEN |

sapct.toml ends SIGNOFF OPEN because one row stands in signoff/pending: the mean of the model's 16 fast-mode segments of 4096 cycles reads 1.04 dB above its 65,536-cycle record at the fast corner, against 1 dB. At that corner the passives set every coefficient about 20% high, and the gap of one record is a draw of about 0.35 dB spread about 0.7 dB; three attempts (signoff/attempts) show that only a trim of the capacitor banks would hold it. Both slow-mode record rows, which have three attempts of their own, are met in this run. The datasheet (doc/datasheet.md, its table written by scripts/results.py) gives every row at every corner with the run behind each figure, and doc/results.md holds every row. Transistor figures come from the drawn macro's extraction; model figures come from the model bench of the same run, whose block figures are simulated on the drawn blocks at each corner. In short:

| Row | Limit | Worst figure | Run |
|---|---|---|---|
| SNDR at -6 dBFS, fast mode, 65,536 cycles | at least 68 dB | 70.45 dB (fast) | model |
| SNDR at -6 dBFS, slow mode, 65,536 cycles | at least 68 dB | 70.26 dB (fast) | model |
| Stretch: SNDR, fast mode, tt | at least 72 dB | 73.06 dB | model |
| Mean of 16 records of 4096 cycles against 65,536 cycles | at most 1 dB | 1.04 dB (fast mode, fast; open), 0.42 dB (slow mode, tt) | model |
| Model against transistors, first integrator peak | within 10% | 4.45% (slow) | model and transistors |
| SNDR at -6 dBFS, 4096 cycles, tt | at least 68 dB | 70.93 dB | transistors |
| Third harmonic at -3 dBFS, 2048 cycles, tt | at most -80 dBc | -84.67 dBc | transistors |
| Integrator peaks, both modes | at most 0.64 V | 0.461 V (slow mode, fast) | transistors |
| Wake-up time, enable until the loop converts | at most 1.2 us | 1.05 us (slow), 0.95 us over 5 mismatch samples | transistors |
| Common modes within 20 mV of settled after enable | at most 4 us | 0.56 us (slow) | transistors |
| Reference midpoint from 1 us after enable, and common modes when ready rises | within 5 mV and 20 mV of settled | 0.70 mV and 10.7 mV (slow) | transistors |
| Phase margins, every corner | at least 55 deg | 61.6 deg (fast) | transistors |
| Offset and gain error, 3 sigma band of 30 mismatch samples at tt | within 8 mV and 2% | -7.95 mV and -0.47% | transistors |
| Input-referred noise, 10 Hz to 80 kHz | at most 60 uV (34 uV budget at tt) | 29.6 uV (tt), 30.5 uV (fast), 34.94 uV (ff, 85 C, res and cap high) | .noise estimate |
| Power, fast / slow mode | at most 1.2 / 0.4 mW at tt | 0.97 / 0.29 mW (tt), 1.38 / 0.42 mW (fast) | transistors |
| Power-down current | at most 2 uA | 0.078 uA | transistors |
| Macro area | at most 200,000 um2 | 199,700 um2 (861.1 by 231.9 um) | layout |

All three planted faults were caught (the retiming clock gate and the copied Rs strip in sapct.toml, the swapped CMFB gates in integrator1.toml), and every DAC edge row held in every whole-loop run. blocks.toml runs its benches with Gear, reltol 1e-5 and bypass off, since they decide 10 uV inputs on the comparator's full extraction; sapct.toml keeps the default reltol and bypass for its whole-loop records (design notes). doc/linearity.md, doc/overload.md and doc/model_curves.md come from make targets on commits e858b5c and 10eeae6, doc/jitter.md from commit f49e389 and doc/small_signal.md from commit b9d4e42 (its transistor idle tone from 21cf7cd), all before any block was drawn, so they record the schematics of the same circuit.

## Using it

You need ngspice, Magic, GNU make, Python 3 with pip, the SKY130 kit under `$PDK_ROOT/sky130A`, KLayout's Python module for the layout plot, and the `signoff` command, which is the project's sign-off tool. On a fresh machine these two commands do all the set-up that the project needs and then run:

| Command | What it does |
|---|---|
| `make main` | Simulates the whole modulator on transistors at the typical corner in fast mode (the swing_fast bench) and prints its figures |
| `make test` | Runs the tests of the measurement code (pytest) |

Other targets:

| Command | What it does |
|---|---|
| `make layout` | Draws every leaf cell (ota, network1, network2, comparator, dac, bias, vcm), the placed and wired integrator1 and integrator2, and the macro sapct with its LEF abstract in Magic from layout/*.tcl into build/layout and build/lef |
| `make extracted` | Extracts the drawn leaf cells and the flat macro with `signoff extract` and writes the netlists that the benches simulate (units merged, series strips merged back to the schematic's pieces, scripts/reduce_extracted.py) into build/reduced |
| `make layout` then `make lef` | Copies the LEF abstract written from the layout to lef/sapct.lef, which signoff checks against the one rebuilt |
| `make layout-png` | Redraws doc/layout.png from the drawn macro, with each block outlined and named |
| `make sim BENCH=wakeup CORNER=slow` | One bench at one corner |
| `make signoff` | `signoff run signoff/sapct.toml`: every row at every corner, with mismatch where a row asks for it |
| `signoff run signoff/integrator1.toml` | DRC, LVS and both integrators' phase margins of the drawn OTA and networks on Magic's extraction, and the planted layout fault |
| `signoff run signoff/blocks.toml` | DRC, LVS and one row each on the extraction of the drawn comparator (DAC edge in both modes), DAC (on-resistance), bias block (ready time) and midpoint (accuracy) |
| `signoff run signoff/macro.toml` | DRC, LVS, the LEF abstract and the area goal of the placed and wired macro sapct |
| `signoff run signoff/core.toml` | DRC, LVS, bank ratios, every path's coefficient and the area goals of the placed and wired integrator1 and integrator2 |
| `signoff run signoff/crossing.toml` | The noise row at ff, 85 C with high resistors and capacitors, the crossing where the resistor noise is largest |
| `make noise-breakdown` | The noise bench at tt with every device's share printed; writes doc/noise.md |
| `make model-curves` | The model bench at tt, then the model's SNDR against input level in both modes, its spectrum, its peaks over the K spread and the model on the terms of every `make overload` case beside the transistors (doc/sndr_amplitude.png, doc/spectrum_model.png, doc/model_curves.md); run `make overload` first |
| `make curves` | The wakeup and swing_fast benches at tt and their plots (doc/wakeup.png, doc/swing.png) |
| `make overload` | DC and sine inputs up to and beyond full scale and two overload recoveries on the transistors at tt, 3 runs at a time (about 15 minutes); writes doc/overload.md |
| `make linearity` | The harmonic bench at -6, -3 and -1 dBFS on the transistors at tt, 3 runs at a time (about 20 minutes); writes doc/linearity.md |
| `make mode-change` | A change of the fast pin while running, in both directions, on the transistors at tt (about 7 minutes); writes doc/mode_change.md |
| `make small-signal` | The model bench at tt, then the model's SNDR from -90 to 0 dBFS at four tone bins a level, its dynamic range and the idle tones of DC inputs from 0 to 2% of full scale, in both modes (doc/small_signal.md, doc/small_signal.png). `python3 scripts/small_signal.py transistors` first adds one 0.5 mV idle tone on the transistors (about an hour) |
| `make jitter` | The model bench at tt, then the model's SNDR against rms clock jitter in both modes, the harmonic bench with 100 ohm references on the transistors and the conditions of use (doc/jitter.md, doc/jitter.png, about 20 minutes); run `make linearity` first, whose -3 dBFS row it compares against |
| `make crossings` | Wake-up at four clock phases, with a full-scale input and from either rail, and the shortest benches at corners that the locked three do not cross, 4 runs at a time (about 35 minutes); writes doc/crossings.md |

doc/crossings.md was recorded by `make crossings` on the design of commit 903b007, the drawn macro with the comparator's tail precharge device (reduced extraction, the settings of sapct.toml). All 55 cases ran and every case that rows judge is within them, with the noise, reset, margin, DAC edge and wake-up rows included: the loop converts 0.66 to 1.15 us after enable over the crossings and 0.86 to 0.93 us over the four enable phases at tt, and the slow-mode DAC edge reads 0.082 to 0.112 Ts. The wake-up case with a full-scale DC input is listed unjudged, because the wake-up rows are stated at -6 dBFS. Of the crossings, only the noise case at ff, 85 C with high resistors and capacitors also runs in CI, by signoff/crossing.toml.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row still missed, with its best figure, and every part not built yet.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block: ota, network1, network2, integrator1, integrator2, bias, vcm, comparator, dac, and the top level sapct, which is also the macro's LVS reference |
| lef/ | The macro's LEF abstract, written from the layout by `make lef` |
| layout/ | The Magic Tcl scripts of every leaf cell, of both placed integrators and of the macro, and their shared row-and-channel placement and assembly procedures (core.tcl) |
| benches/ | Plain ngspice decks, one a bench; benches/model holds the model's block runs and benches/records the recorded overload and mode-change runs |
| sapct/ | Measurement code (bitstream sampling, sine fit, SNDR), the idealised loop, the error-and-noise model with its block runs, and the model and agreement benches |
| signoff/ | The sign-off configurations, the locked limits, the pending list and the records of attempts at rows out of reach (signoff/attempts) |
| tests/ | pytest tests, with the project's own inputs in tests/cases |
| doc/ | Datasheet, plan review, design notes and recorded runs |
| scripts/ | Recorded runs outside CI, the extracted-netlist reduction and the plots |
