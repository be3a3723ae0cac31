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

RESULTS_TABLE

## Using it

You need ngspice, GNU make, Python 3 with pip, the SKY130 kit under `$PDK_ROOT/sky130A`, and the `signoff` command, which is the project's sign-off tool. On a fresh machine these two commands do all the set-up that the project needs and then run:

| Command | What it does |
|---|---|
| `make main` | Simulates the whole modulator on transistors at the typical corner in fast mode (the swing_fast bench) and prints its figures |
| `make test` | Runs the tests of the measurement code (pytest) |

Other targets:

| Command | What it does |
|---|---|
| `make sim BENCH=wakeup CORNER=slow` | One bench at one corner |
| `make signoff` | `signoff run signoff/sapct.toml`: every row at every corner, with mismatch where a row asks for it |
| `make crossings` | Wake-up at four clock phases, with a full-scale input and from either rail, and the shortest benches at corners that the locked three do not cross; writes doc/crossings.md |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row still missed, with its best figure, and every part not built yet.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block: ota, network1, network2, integrator1, integrator2, bias, vcm, comparator, dac, and the top level sapct |
| benches/ | Plain ngspice decks, one a bench |
| sapct/ | Measurement code (bitstream sampling, sine fit, SNDR) and the idealised loop |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, with the project's own inputs in tests/cases |
| doc/ | Datasheet, plan review, design notes and recorded runs |
| scripts/ | Recorded runs outside CI |
