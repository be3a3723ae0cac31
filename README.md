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

The macro is now drawn, and every whole-modulator bench simulates its flat extraction. A whole CI run on a clean clone of commit 6cc6eee, with an empty HOME, started at 15:47 on 2026-12-24: core.toml, integrator1.toml, crossing.toml and macro.toml ended SIGNOFF PASS and blocks.toml SIGNOFF OPEN (the drawn comparator's two timing rows in signoff/pending), while sapct.toml was still running its mismatch samples 30 minutes into sign-off when these documents were written, so its time and verdict are not known here. The last whole CI run that finished (`.ci/run` on a clean clone of commit 5166367, 2026-12-24, with an empty HOME) took 40 minutes on 8 cores. It runs the four configurations side by side, and its longest part is the 4352-cycle SNDR record at tt, which runs on one core (about 30 minutes) while the harmonic record and the 30 mismatch samples of the DC accuracy bench share the other cores. Its table at every corner, with the run behind each figure, is in the datasheet (doc/datasheet.md, written by scripts/results.py), and doc/results.md holds every row. Transistor figures simulate both integrators (the OTA and both networks) as their extracted layout and the other blocks as schematics; model figures come from the model bench of the same run. In short (the worst figures of the table below are from the CI run of commit 2652489, before both integrators were drawn; doc/results.md and the datasheet's table hold this run's figures):

| Row | Limit | Worst figure | Run |
|---|---|---|---|
| SNDR at -6 dBFS, fast mode, 65,536 cycles | at least 68 dB | 70.97 dB (fast) | model |
| SNDR at -6 dBFS, slow mode, 65,536 cycles | at least 68 dB | 70.85 dB (fast) | model |
| Stretch: SNDR, fast mode, tt | at least 72 dB | 72.45 dB | model |
| Mean of 16 records of 4096 cycles against 65,536 cycles, both modes | at most 1 dB | 0.48 dB (slow) | model |
| Model against transistors, first integrator peak | within 10% | 4.41% (tt) | model and transistors |
| SNDR at -6 dBFS, 4096 cycles, tt | at least 68 dB | 70.6 dB | transistors |
| Third harmonic at -3 dBFS, 2048 cycles, tt | at most -80 dBc | -84.3 dBc | transistors |
| Integrator peaks, both modes | at most 0.64 V | 0.468 V (fast) | transistors |
| Wake-up time, enable until the loop converts | at most 1.2 us (project row) | 0.95 us (slow), 0.86 us over 5 mismatch samples | transistors |
| Common modes within 20 mV of settled after enable | at most 4 us | 0.46 us (slow) | transistors |
| Reference midpoint from 1 us after enable, and common modes when ready rises | within 5 mV and 20 mV of settled | 0.14 mV and 3.7 mV | transistors |
| Phase margins, every corner | at least 55 deg (60 deg project rows) | 63.0 deg (fast) | transistors |
| Offset and gain error, 3 sigma band of 30 mismatch samples at tt | within 8 mV and 2% | -8.79 mV (open, see below) and 0.50% | transistors |
| Input-referred noise, 10 Hz to 80 kHz | at most 60 uV (34 uV budget at tt) | 29.6 uV (tt), 30.5 uV (fast), 34.94 uV (ff, 85 C, res and cap high) | .noise estimate |
| Power, fast / slow mode | at most 1.2 / 0.4 mW at tt (1.08 / 0.36 mW project rows) | 0.95 / 0.28 mW (tt), 1.36 / 0.41 mW (fast) | transistors |
| Power-down current | at most 2 uA | 0.066 uA | transistors |

That run ended SIGNOFF PASS for core.toml, integrator1.toml and crossing.toml, and SIGNOFF OPEN for sapct.toml, whose one failure is the offset row in signoff/pending, out of reach with its three attempts in signoff/attempts. The offset's 3 sigma band over 30 mismatch samples reads -8.61 to +7.63 mV against 8 mV: every change of the netlists redraws the mismatch samples, the band met the row on the redraw's intermediate netlists, and the OTA's own 200-sample spread puts the modulator's 3 sigma near 6.5 to 7 mV, so whether 30 samples meet the row depends on their draw. The three attempts at a larger input pair each lowered a 60 degree phase-margin row below its limit (design notes). The slow-mode record row, open before both integrators were drawn, now reads 1.42 dB at tt against 2 dB. All three planted faults were caught (the retiming clock gate and the copied Rs strip, now drawn too, in sapct.toml, the swapped CMFB gates in integrator1.toml), and every DAC edge spread row held. Both placed integrators meet their area goals (74,920 um2 and 62,465 um2 against 75,000 and 65,000) and every path's coefficient is within 1% of its design value (core.toml). The commit after it adds only the documents written from that run (results, datasheet tables, spectrum, this section) and the design notes. doc/linearity.md, doc/overload.md and doc/model_curves.md come from make targets on commits e858b5c and 10eeae6, doc/jitter.md from commit f49e389, doc/small_signal.md from commit b9d4e42 (its transistor idle tone from 21cf7cd) and doc/crossings.md from commit 90f2b56, all before both integrators were drawn, so they record the earlier layout of the same circuit.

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

doc/crossings.md was recorded by `make crossings` on the design of commit 90f2b56, before any block was drawn, so its figures are those of the schematics of the same circuit before the comparator was resized for its drawn wiring. `make crossings` has not been run on the drawn macro. Every case that rows judge is within them, with the noise, reset, margin and wake-up rows included: the loop converts 0.66 to 1.15 us after enable over the crossings and 0.78 to 0.86 us over the four enable phases at tt. The wake-up case with a full-scale DC input is listed unjudged, because the wake-up rows are stated at -6 dBFS. Of the crossings, only the noise case at ff, 85 C with high resistors and capacitors also runs in CI, by signoff/crossing.toml.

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
