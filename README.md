# SAPCT

SAPCT is a second-order continuous-time sigma-delta modulator for SKY130. It digitises a current-sense or bridge channel at 68 dB SNDR in an 80 kHz band (10.24 MHz clock) or a 20 kHz band (2.56 MHz clock), both at an oversampling ratio of 64, and wakes up within 4 us, so a sensor chip powered in bursts can convert right after enable. The output is a 1-bit NRZ bitstream.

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

Every figure below is from a transistor simulation made by `signoff run signoff/sapct.toml` in CI on a clean clone of commit e4f7bc3 (2026-12-22), the design of this release. The OTA (in both integrators) and the first integrator's network are their extracted layout (Magic, capacitance only, parallel units merged by scripts/reduce_extracted.py); the second integrator's network, the bias, the midpoint, the comparator and the DAC are schematics with estimated wire loads and junction areas. The worst value over the three corners (tt; ss, 1.7 V, -40 C with res and cap high; ff, 1.9 V, 85 C with res and cap low) is given. The model rows have no figure yet. doc/results.md holds the full table of that run.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| First integrator peak, fast mode, -3 dBFS at 60 kHz | at most 0.64 V | 0.429 V | fast | met |
| Second integrator peak, fast mode | at most 0.64 V | 0.253 V | fast | met |
| First integrator peak, slow mode, -3 dBFS at 15 kHz | at most 0.64 V | 0.403 V | fast | met |
| Second integrator peak, slow mode | at most 0.64 V | 0.184 V | fast | met |
| Tone gain, fast mode | 0.97 to 1.03 | 0.998 to 1.006 | all | met |
| Tone gain, slow mode | 0.97 to 1.03 | 1.003 to 1.009 | all | met |
| SNDR at -6 dBFS, 12.5 kHz, 4096 cycles | at least 68 dB | 72.68 dB | tt | met |
| DAC edge spread over that record (project row) | at most 10 ps | 3.8 ps | tt | met |
| DAC edge spread, fast / slow swing records (project rows) | at most 10 / 50 ps | 5.6 / 17.8 ps | slow | met |
| Wake-up time | at most 4 us | 2.03 us | tt | met |
| Common-mode error 4 us after enable | at most 20 mV | 0.32 mV | fast | met |
| Peak over 256 cycles after wake-up | at most 0.64 V | 0.394 V | fast | met |
| Bitstream mean error after wake-up, 5 mismatch samples | at most 2% | 1.65% | tt sample 3 | met |
| First integrator phase margin, fast / slow mode | at least 55 deg | 67.6 / 58.5 deg | fast | met |
| Second integrator phase margin, fast / slow mode | at least 55 deg | 62.0 / 61.5 deg | fast | met |
| Bias start-up time | at most 2 us | 0.29 us | slow | met |
| Input-referred noise, 10 Hz to 80 kHz (.noise estimate) | at most 60 uV | 34.4 uV | fast | met |
| Power, fast / slow mode | at most 1.2 / 0.4 mW | 0.98 / 0.29 mW | tt | met |
| Power-down current, 85 C, 1.7 to 1.9 V | at most 2 uA | 0.066 uA | 1.9 V | met |
| SNDR from the model, both modes | at least 68 dB | none | | pending, model not built |
| Model against transistors, first integrator peak | within 10% | none | | pending, model not built |

The same CI run passed `signoff run signoff/integrator1.toml` (DRC and LVS of ota and network1, their phase margin on Magic's extraction, the planted layout fault caught) and `signoff run signoff/core.toml` (DRC and LVS of the placed and wired integrator1, bank_ratio within 1.005 of one at every corner).

That whole CI run (`.ci/run`: set-up, tests, layout and extraction, and `signoff run` on each configuration) took 62 minutes on 8 cores, most of it the 4352-cycle SNDR record at tt, which runs on one core. The run before it, on commit 86e24f3 with the long resistors drawn as many short strips, timed out on that record and failed after 87 minutes.

## Using it

You need ngspice, Magic, GNU make, Python 3 with pip, the SKY130 kit under `$PDK_ROOT/sky130A`, KLayout's Python module for the layout plot, and the `signoff` command, which is the project's sign-off tool. On a fresh machine these two commands do all the set-up that the project needs and then run:

| Command | What it does |
|---|---|
| `make main` | Simulates the whole modulator on transistors at the typical corner in fast mode (the swing_fast bench) and prints its figures |
| `make test` | Runs the tests of the measurement code (pytest) |

Other targets:

| Command | What it does |
|---|---|
| `make layout` | Draws the first integrator's core (ota, network1 and the placed and wired integrator1) in Magic from layout/integrator1.tcl into build/layout |
| `make extracted` | Extracts the two drawn cells with `signoff extract` and writes the netlists that the whole-loop benches simulate (units merged, scripts/reduce_extracted.py) into build/reduced |
| `make layout-png` | Redraws doc/layout.png from the drawn core |
| `make sim BENCH=wakeup CORNER=slow` | One bench at one corner |
| `make signoff` | `signoff run signoff/sapct.toml`: every row at every corner, with mismatch where a row asks for it |
| `signoff run signoff/integrator1.toml` | DRC, LVS and the phase margin of the drawn OTA and network1 on Magic's extraction, and the planted layout fault |
| `signoff run signoff/core.toml` | DRC, LVS and the C1 bank ratio of the placed and wired integrator1 |
| `make crossings` | Wake-up at four clock phases, with a full-scale input and from either rail, and the shortest benches at corners that the locked three do not cross, 4 runs at a time (about 40 minutes); writes doc/crossings.md |

doc/crossings.md was last recorded by `make crossings` on the design of commit 86e24f3, before the long resistors were redrawn as fewer strips and the Miller capacitors widened, and it has not been recorded again on this design. Its two failed cases (wakeup_full_scale and ota_start_ff_hot_low_supply) are runs in which signoff printed its figures and then exited non-zero, as it does when a row is missed or not measured; that version of scripts/crossings.py listed them as failed and read no verdict. The script now reads signoff's verdict on each row instead.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row still missed, with its best figure, and every part not built yet.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block: ota, network1, network2, integrator1, integrator2, bias, vcm, comparator, dac, and the top level sapct |
| layout/ | The Magic Tcl script of the first integrator's core and its row-and-channel placement procedures |
| benches/ | Plain ngspice decks, one a bench |
| sapct/ | Measurement code (bitstream sampling, sine fit, SNDR) and the idealised loop |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, with the project's own inputs in tests/cases |
| doc/ | Datasheet, plan review, design notes and recorded runs |
| scripts/ | Recorded runs outside CI, the extracted-netlist reduction and the plots |
