"""Small-signal records: low-level SNDR, dynamic range and idle tones.

Usage: python3 scripts/small_signal.py model MODEL_RUN_FOLDER RUN_NAME
       python3 scripts/small_signal.py transistors
"""
import math
import subprocess
import sys
import time as clock
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import matplotlib
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from model_curves import block_figures  # noqa: E402
from sapct import model  # noqa: E402
from sapct.configs import write_configuration  # noqa: E402
from sapct.measure import MeasureError, dac_edges, edge_figures, read_columns  # noqa: E402
from sapct.post import coherent_bits  # noqa: E402
from sapct.small_signal import (FIRST_BIN, FLOOR_REACH, LOBE, bin_powers, dbfs, dynamic_range,  # noqa: E402
                                largest_spur, loudest, tone_inputs)

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOC = ROOT / "doc"
WORK = ROOT / "build" / "small_signal"
PROJECT = ROOT / "signoff" / "sapct.toml"
WORKERS = 2
MODES = ("fast", "slow")
SEED = 1

# Model records
COUNT, PREROLL = 16384, 256
TONE_BINS = (17, 19, 21, 23)
LEVELS_DBFS = (-90, -85, -80, -75, -70, -65, -60, -50, -40, -30, -20, -14, -10, -6, -3, -1, 0)
DC_TOP_V, DC_STEPS = 0.02 * model.FULL_SCALE, 64
THRESHOLD_DB = 16
REFERENCE_MV = (24, 32, 40, 48, 56, 64, 80, 100, 120, 160)
SHOWN_MV = (0.0, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0)

# Transistor idle-tone run
BENCH = "idle_tone"
DECK = "benches/records/idle_tone.sp"
CORNER = "tt"
IDLE_INPUT_V = 0.5e-3
IDLE_CYCLES = 8192
IDLE_CLOCK = model.CLOCK_HZ["fast"]
EDGE_LIMIT_PS = 10
HIGH = 1.8
RUN_FOLDER = WORK / BENCH
RECORD_FOLDER = RUN_FOLDER / "spec" / BENCH / CORNER
COMMIT_FILE = RUN_FOLDER / "commit.txt"


# Model runs, two processes at a time

LOOPS = {}


def prepare(figures):
    for mode in MODES:
        LOOPS[mode] = model.from_blocks(figures, mode)


def tone_task(task):
    mode, level, tone_bin = task
    reading = model.sndr(LOOPS[mode], COUNT, tone_bin, level, PREROLL, SEED)[0]
    return task, reading


def dc_task(task):
    mode, level_v, count = task
    loop = LOOPS[mode]
    bits = model.run(loop, lambda t: level_v, PREROLL + count, SEED)[0][PREROLL:]
    return task, largest_spur(bits, model.OVERSAMPLING, loop.clock_hz), bin_powers(bits)


def dc_inputs():
    return [DC_TOP_V * step / DC_STEPS for step in range(DC_STEPS + 1)]


def sweeps(figures):
    """SNDR of every level and bin, and the spur of every DC input, in both modes.

    The reference records lie far above the sweep, where the idle tone is beyond the band, and show
    how far a record without a tone stands above its floor.
    """
    tones = {mode: {} for mode in MODES}
    spurs = {mode: [] for mode in MODES}
    reference = {mode: [] for mode in MODES}
    with ProcessPoolExecutor(max_workers=WORKERS, initializer=prepare, initargs=(figures,)) as pool:
        # run every level at each tone bin
        tasks = [(mode, level, tone_bin) for mode in MODES for level in LEVELS_DBFS for tone_bin in TONE_BINS]
        for (mode, level, tone_bin), reading in pool.map(tone_task, tasks):
            tones[mode].setdefault(level, []).append(reading)
            if len(tones[mode][level]) == len(TONE_BINS):
                readings = tones[mode][level]
                print(f"small_signal: {mode} {level:+d} dBFS, SNDR {np.mean(readings):.1f} dB "
                      f"({min(readings):.1f} to {max(readings):.1f})", flush=True)

        # run the DC sweep, the references and the idle-tone record
        sweep = [(mode, level, COUNT) for mode in MODES for level in dc_inputs()]
        references = [(mode, level * 1e-3, COUNT) for mode in MODES for level in REFERENCE_MV]
        idle = ("fast", IDLE_INPUT_V, IDLE_CYCLES)
        results = pool.map(dc_task, sweep + references + [idle])
        for index, ((mode, level, count), spur, powers) in enumerate(results):
            print(f"small_signal: {mode} DC {level * 1e3:.2f} mV, {count} cycles, spur {spur.level_dbfs:.1f} dBFS "
                  f"at {spur.frequency_hz / 1e3:.2f} kHz, {spur.prominence_db:.1f} dB over its floor", flush=True)
            if index < len(sweep):
                spurs[mode].append(spur)
            elif index < len(sweep) + len(references):
                reference[mode].append(spur)
            else:
                idle_record = (spur, powers)
    return tones, spurs, reference, idle_record


# Transistor run

def transistors():
    """Write the throwaway configuration and run the idle-tone deck at tt on one core."""
    WORK.mkdir(parents=True, exist_ok=True)

    # write the configuration beside the run
    project = tomllib.loads(PROJECT.read_text())
    config = write_configuration(WORK / f"{BENCH}.toml", project,
                                 [("[[bench]]", {"name": BENCH, "deck": DECK, "minutes": 180})], "small_signal")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()

    # run the deck and note the commit it ran on
    command = ["signoff", "sim", str(config.relative_to(ROOT)), BENCH, "--corner", CORNER, "-j", "1",
               "--out", str(RUN_FOLDER.relative_to(ROOT))]
    print(f"small_signal: {' '.join(command)}", flush=True)
    began = clock.monotonic()
    done = subprocess.run(command, cwd=ROOT)
    COMMIT_FILE.write_text(f"{commit or 'unknown'}\n")
    print(f"small_signal: {BENCH} ended with {done.returncode} after {(clock.monotonic() - began) / 60:.0f} min",
          flush=True)
    if not (RECORD_FOLDER / "bits.txt").exists():
        print(f"small_signal: {RECORD_FOLDER.relative_to(ROOT)} holds no bits.txt", file=sys.stderr)
        return 1
    return 0


def transistor_record(folder=RECORD_FOLDER):
    """Spur, bin powers and DAC edge of the idle-tone run; None before it has finished, else the reason it fails."""
    if not Path(folder, "bits.txt").exists():
        return None
    try:
        bits, start = coherent_bits(folder, IDLE_CLOCK, IDLE_CYCLES, HIGH)
        drive = read_columns(Path(folder, "dac.txt"), 2)
        mean, spread, skew = edge_figures(*dac_edges(drive[:, 0], drive[:, 1], IDLE_CLOCK, start, IDLE_CYCLES))
        spur = largest_spur(bits, model.OVERSAMPLING, IDLE_CLOCK)
    except (MeasureError, OSError, ValueError) as error:
        return {"error": str(error)}
    commit_file = Path(folder).parents[2] / COMMIT_FILE.name
    commit = commit_file.read_text().strip() if commit_file.exists() else "unknown"
    return {"spur": spur, "powers": bin_powers(bits), "mean": float(bits.mean()), "edge_ts": mean * IDLE_CLOCK,
            "spread_ps": spread * 1e12, "skew_ps": skew * 1e12, "commit": commit}


# Document

def spans(values, step):
    """Runs of consecutive inputs as text, in millivolts."""
    if not values:
        return "none"
    groups, first, last = [], values[0], values[0]
    for value in values[1:]:
        if value - last > 1.5 * step:
            groups.append((first, last))
            first = value
        last = value
    groups.append((first, last))
    return ", ".join(f"{a * 1e3:.2f} mV" if a == b else f"{a * 1e3:.2f} to {b * 1e3:.2f} mV" for a, b in groups)


def level_rows(tones):
    rows = []
    for level in LEVELS_DBFS:
        cells = [f"{level:+d}"]
        for mode in MODES:
            readings = tones[mode][level]
            cells += [f"{np.mean(readings):.1f}", f"{min(readings):.1f} to {max(readings):.1f}"]
        rows.append("| " + " | ".join(cells) + " |")
    return rows


def dc_row(level, spurs_at):
    cells = [f"{level * 1e3:.2f}"]
    for spur in spurs_at:
        tone = "yes" if spur.prominence_db >= THRESHOLD_DB else "no"
        cells += [f"{spur.level_dbfs:.1f}", f"{spur.frequency_hz / 1e3:.2f}", f"{spur.prominence_db:.1f}", tone]
    return "| " + " | ".join(cells) + " |"


def transistor_lines(record, idle_spur):
    bin_khz = IDLE_CLOCK / IDLE_CYCLES / 1e3
    lines = ["## Idle tone on the transistors", "",
             f"The idle_tone deck (benches/records/idle_tone.sp) is the function deck with a DC input of "
             f"{IDLE_INPUT_V * 1e3:.1f} mV differential in place of the tone. It keeps that deck's source impedances, "
             f"integration settings, 256-cycle pre-roll after ready and record of the DAC drive. The record holds "
             f"{IDLE_CYCLES} cycles in fast mode, so a bin is {bin_khz:.2f} kHz wide and the tone near 6 kHz is "
             "resolved. The model row runs the same input over the same record length and is read the same way. "
             "A transient figure counts only where the DAC edge spread over its record stays within "
             f"{EDGE_LIMIT_PS} ps, which shows that the simulator placed every DAC edge where the circuit puts it.",
             ""]
    header = ["| Run | Largest spur (dBFS) | Frequency (kHz) | Above floor (dB) | DAC edge spread (ps) | Counts |",
              "|---|---|---|---|---|---|"]
    model_row = (f"| Model, fast mode, tt, seed {SEED} | {idle_spur.level_dbfs:.1f} | "
                 f"{idle_spur.frequency_hz / 1e3:.2f} | {idle_spur.prominence_db:.1f} | n/a | n/a |")
    if record is None:
        return lines + ["The transistor run has not been run, or has not finished, so only the model row is given. "
                        "Run `python3 scripts/small_signal.py transistors` and then `make small-signal` to add it.",
                        "", *header, model_row, ""]
    if "error" in record:
        return lines + [f"The transistor run in {RECORD_FOLDER.relative_to(ROOT)} could not be read "
                        f"({record['error']}), so only the model row is given.", "", *header, model_row, ""]
    spur = record["spur"]
    counts = "yes" if record["spread_ps"] <= EDGE_LIMIT_PS else "no"
    lines += [f"The transistor row is `python3 scripts/small_signal.py transistors` at tt on the design of commit "
              f"{record['commit']} (transistors, both integrators extracted, other blocks schematics). Its DAC edge "
              f"lands {record['edge_ts']:.4f} Ts after the clock, with a rise-fall skew of {record['skew_ps']:.1f} ps, "
              f"and its bitstream mean reads {record['mean'] * model.FULL_SCALE * 1e3:.2f} mV of input, in steps of "
              f"{2 * model.FULL_SCALE / IDLE_CYCLES * 1e3:.2f} mV over this record. The tone frequency over the clock, "
              f"times full scale, gives the input that the loop sees, about "
              f"{equivalent(spur):.2f} mV on the transistors and {equivalent(idle_spur):.2f} mV in the model.", "",
              *header,
              f"| Transistors, fast mode, tt | {spur.level_dbfs:.1f} | {spur.frequency_hz / 1e3:.2f} | "
              f"{spur.prominence_db:.1f} | {record['spread_ps']:.2f} | {counts} |", model_row, ""]
    return lines


def equivalent(spur):
    """The DC input in millivolts whose idle tone lies at the spur's frequency."""
    return spur.frequency_hz / IDLE_CLOCK * model.FULL_SCALE * 1e3


def quiet_zero(spurs):
    """Modes whose record at zero input has a floor far under the floors of the other inputs."""
    quiet = []
    for mode in MODES:
        floors = [spur.floor_dbfs for spur in spurs[mode][1:]]
        if spurs[mode][0].floor_dbfs < np.median(floors) - 10:
            quiet.append(mode)
    return quiet


def document(run_name, tones, spurs, reference, idle, record):
    inputs = dc_inputs()
    step = DC_TOP_V / DC_STEPS
    ranges = {mode: dynamic_range(LEVELS_DBFS, [np.mean(tones[mode][level]) for level in LEVELS_DBFS])
              for mode in MODES}
    bin_hz = {mode: model.CLOCK_HZ[mode] / COUNT for mode in MODES}
    zeros = {mode: math.sqrt(LOOPS[mode].resonator * LOOPS[mode].coupling) / (2 * math.pi) * LOOPS[mode].clock_hz
             for mode in MODES}
    reference_top = max(spur.prominence_db for mode in MODES for spur in reference[mode])
    lines = [
        "# Small-signal behaviour",
        "",
        "SAPCT is a second-order loop with a 1-bit quantizer, so a small DC input does not give a flat noise "
        "floor. The bitstream settles into a pattern that repeats, and the pattern shows as an in-band tone whose "
        "frequency follows the input, close to the input over full scale times the clock. If your decimation "
        "filter passes DC, these tones lie in your passband, and they also set the SNDR of the smallest tones.",
        "",
        f"Unless a row says otherwise, every figure is from the model at tt, built from the block figures of "
        f"{run_name}, in both modes at an oversampling ratio of {model.OVERSAMPLING}. Each model record holds "
        f"{COUNT:,} cycles after a {PREROLL}-cycle pre-roll from zero state, with the first integrator's thermal "
        f"noise as the model bench gives it (seeded, seed {SEED}). A bin is {bin_hz['fast']:.0f} Hz wide in fast "
        f"mode and {bin_hz['slow']:.0f} Hz in slow mode.",
        "",
        "## Dynamic range",
        "",
        "The dynamic range is full scale over the input level at which the SNDR falls to 0 dB. It is read from "
        "the mean SNDR of the sweep below, by linear interpolation in dB between the two levels around the "
        "crossing of 0 dB above which every mean reading is positive.",
        "",
        "| Mode | Dynamic range | Band | Run |",
        "|---|---|---|---|",
    ]
    for mode in MODES:
        band = model.CLOCK_HZ[mode] / (2 * model.OVERSAMPLING)
        lines.append(f"| {mode} | {ranges[mode]:.1f} dB | {band / 1e3:.0f} kHz | model (make small-signal) |")
    lines += [
        "",
        "## SNDR against input level",
        "",
        f"At each level the tone is placed in turn at bins {', '.join(map(str, TONE_BINS))} of the record, all "
        "below a fifth of the band, and the table gives the mean of the four readings in dB and their range. The "
        "SNDR is read as the transistor record is read, with the tone and DC fitted and removed under a Hann "
        "window. Below about -70 dBFS the four readings spread widely, since the loop's own idle tones are then "
        "about as large as the test tone.",
        "",
        "| Input (dBFS) | Fast mean (dB) | Fast range (dB) | Slow mean (dB) | Slow range (dB) |",
        "|---|---|---|---|---|",
        *level_rows(tones),
        "",
        "![Model SNDR against level, the largest in-band spur against DC input, and the spectrum at 0.5 mV, "
        "tt](small_signal.png)",
        "",
        "## Idle tones",
        "",
        f"Each DC input from 0 to {DC_TOP_V * 1e3:.0f} mV differential (2% of full scale) in {DC_STEPS} steps of "
        f"{step * 1e3:.2f} mV gives one record. Its largest in-band spur is the highest bin from bin {FIRST_BIN} to "
        f"the band edge, after the record's mean is removed. Bins below {FIRST_BIN} are left out, because the "
        f"Hann lobe of the mean reaches them. The spur's level is the power of its lobe ({2 * LOBE + 1} bins) in "
        "dBFS, with a full-scale sine at 0 dBFS, and its frequency is the power centroid of the lobe.",
        "",
        f"A spur counts as an idle tone when its peak bin stands at least {THRESHOLD_DB} dB above the record's "
        f"in-band floor, taken as the median bin power of the {FLOOR_REACH} bins on each side outside its lobe. "
        "The floor is read near the spur because the shaped noise rises towards the band edge, and over "
        f"{FLOOR_REACH} bins each side because the thermal noise spreads an idle tone over a few bins each side. "
        f"The threshold is set from reference records at {REFERENCE_MV[0]} to {REFERENCE_MV[-1]} mV, where the "
        f"idle tone lies far beyond the band. Their largest bins stand at most {reference_top:.1f} dB above the "
        "floor. On a flat floor the largest of about a hundred bins of noise stands about 8 dB above their median "
        "and passes 11 dB in one record of a hundred, and the shaped noise adds a little near the band edge. "
        + (f"The threshold leaves a margin of {THRESHOLD_DB - reference_top:.1f} dB over the reference records."
           if reference_top < THRESHOLD_DB else
           f"Note that the reference records reach the threshold, so a spur flagged as an idle tone may be noise."),
        "",
        "| Mode | Largest spur (dBFS) | At input | Frequency (kHz) | Inputs with an idle tone | Run |",
        "|---|---|---|---|---|---|",
    ]
    for mode in MODES:
        worst = loudest(spurs[mode])
        spur = spurs[mode][worst]
        toned = tone_inputs(spurs[mode], inputs, THRESHOLD_DB)
        lines.append(f"| {mode} | {spur.level_dbfs:.1f} | {inputs[worst] * 1e3:.2f} mV | "
                     f"{spur.frequency_hz / 1e3:.2f} | {spans(toned, step)} | model (make small-signal) |")
    lines += [
        "",
        "The idle tone runs from the smallest inputs up to the input whose tone reaches the band edge "
        f"({model.FULL_SCALE / (2 * model.OVERSAMPLING) * 1e3:.2f} mV in both modes). Where the tone would fall "
        f"near the noise-transfer zero that the resonator puts in the band ({zeros['fast'] / 1e3:.1f} kHz in fast "
        f"mode and {zeros['slow'] / 1e3:.1f} kHz in slow mode, from the model's coefficients), it does not stand out. "
        "At larger inputs the largest bin is mostly the shaped noise near the band edge.",
    ]
    for mode in quiet_zero(spurs):
        zero = spurs[mode][0]
        lines.append("")
        lines.append(f"At zero input in {mode} mode the record's floor lies at {zero.floor_dbfs:.0f} dBFS a bin, far "
                     "under the thermal noise. The loop holds one fixed pattern there and does not pass the noise, "
                     "the dead zone of integrators that leak through the OTA's finite gain.")
    lines += [
        "",
        "The table below gives a few inputs of the sweep. Every input is listed at the end of the page.",
        "",
        *dc_header(),
    ]
    shown = [index for index, level in enumerate(inputs) if round(level * 1e3, 6) in SHOWN_MV]
    lines += [dc_row(inputs[index], [spurs[mode][index] for mode in MODES]) for index in shown]
    lines += ["", *transistor_lines(record, idle[0])]
    lines += [
        "## Running it again",
        "",
        "`make small-signal` runs the model bench at tt into build/small_signal/model and then this page's model "
        "sweeps, two processes at a time, in a few minutes. The transistor run is separate, because it takes about "
        "an hour of one core. `python3 scripts/small_signal.py transistors` writes a configuration with the "
        "project's [spice], [library] and [[cell]] tables into build/small_signal and runs the deck there with "
        "`signoff sim`. The next `make small-signal` reads its folder and adds its row.",
        "",
        "## Every DC input",
        "",
        *dc_header(),
    ]
    lines += [dc_row(level, [spurs[mode][index] for mode in MODES]) for index, level in enumerate(inputs)]
    lines += ["", "The reference records, far above the sweep:", "",
              "| DC input (mV) | Fast spur (dBFS) | Fast frequency (kHz) | Fast above floor (dB) | Fast idle tone "
              "| Slow spur (dBFS) | Slow frequency (kHz) | Slow above floor (dB) | Slow idle tone |",
              "|---|---|---|---|---|---|---|---|---|"]
    lines += [dc_row(level * 1e-3, [reference[mode][index] for mode in MODES])
              for index, level in enumerate(REFERENCE_MV)]
    return "\n".join(lines) + "\n", ranges


def dc_header():
    return ["| DC input (mV) | Fast spur (dBFS) | Fast frequency (kHz) | Fast above floor (dB) | Fast idle tone "
            "| Slow spur (dBFS) | Slow frequency (kHz) | Slow above floor (dB) | Slow idle tone |",
            "|---|---|---|---|---|---|---|---|---|"]


def figure(tones, spurs, idle, record, path):
    inputs_mv = np.array(dc_inputs()) * 1e3
    panels = 3
    plot, axes = plt.subplots(panels, 1, figsize=(6.4, 3.0 * panels), dpi=100)

    # SNDR against level
    for mode in MODES:
        readings = np.array([tones[mode][level] for level in LEVELS_DBFS])
        axes[0].plot(LEVELS_DBFS, readings.mean(axis=1), marker="o", markersize=3, label=f"{mode} mode, mean")
        axes[0].fill_between(LEVELS_DBFS, readings.min(axis=1), readings.max(axis=1), alpha=0.25)
    axes[0].axhline(0, color="grey", linewidth=0.8)
    axes[0].set_xlabel("Input (dBFS)")
    axes[0].set_ylabel("SNDR (dB)")
    axes[0].set_title(f"Model SNDR, tt, {COUNT:,} cycles, bins {', '.join(map(str, TONE_BINS))}", fontsize=9)

    # largest spur against DC input
    for mode in MODES:
        levels = np.array([spur.level_dbfs for spur in spurs[mode]])
        toned = np.array([spur.prominence_db >= THRESHOLD_DB for spur in spurs[mode]])
        line, = axes[1].plot(inputs_mv, levels, linewidth=0.8, label=f"{mode} mode")
        axes[1].plot(inputs_mv[toned], levels[toned], "o", markersize=3, color=line.get_color(),
                     label=f"{mode} mode, idle tone")
    axes[1].set_xlabel("DC input (mV differential)")
    axes[1].set_ylabel("Largest in-band spur (dBFS)")
    axes[1].set_title(f"Model, tt, {COUNT:,} cycles", fontsize=9)

    # spectra at 0.5 mV
    spur, powers = idle
    frequency = np.arange(len(powers)) * IDLE_CLOCK / IDLE_CYCLES / 1e3
    band = IDLE_CYCLES // (2 * model.OVERSAMPLING)
    shown = slice(1, band + 1)
    axes[2].plot(frequency[shown], [dbfs(power) for power in powers[shown]], linewidth=0.8, label="model")
    title = f"{IDLE_INPUT_V * 1e3:.1f} mV DC, fast mode, tt, {IDLE_CYCLES} cycles"
    if record is not None and "error" not in record:
        axes[2].plot(frequency[shown], [dbfs(power) for power in record["powers"][shown]], linewidth=0.8,
                     label="transistors")
    else:
        title += " (model only)"
    axes[2].set_xlabel("Frequency (kHz)")
    axes[2].set_ylabel("Bin power (dBFS)")
    axes[2].set_title(title, fontsize=9)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    plot.tight_layout()
    plot.savefig(path)
    plt.close(plot)


def write(folder, run_name):
    figures = block_figures(folder)
    prepare(figures)
    tones, spurs, reference, idle = sweeps(figures)
    record = transistor_record()
    if record is None:
        print(f"small_signal: {RECORD_FOLDER.relative_to(ROOT)} holds no bits.txt, so the transistor row is left out",
              flush=True)
    elif "error" in record:
        print(f"small_signal: the transistor run cannot be read: {record['error']}", flush=True)
    text, ranges = document(run_name, tones, spurs, reference, idle, record)
    figure(tones, spurs, idle, record, DOC / "small_signal.png")
    (DOC / "small_signal.md").write_text(text)
    for mode in MODES:
        print(f"small_signal: {mode} mode dynamic range {ranges[mode]:.1f} dB", flush=True)
    print("small_signal: wrote doc/small_signal.md and doc/small_signal.png", flush=True)
    return 0


if __name__ == "__main__":
    arguments = sys.argv[1:]
    try:
        if arguments == ["transistors"]:
            sys.exit(transistors())
        if len(arguments) == 3 and arguments[0] == "model":
            sys.exit(write(*arguments[1:]))
    except (MeasureError, OSError, ValueError) as error:
        sys.exit(f"small_signal: {error}")
    sys.exit(__doc__)
