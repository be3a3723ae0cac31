"""Clock jitter tolerance and conditions of use.

Usage: python3 scripts/jitter.py MODEL_RUN_FOLDER RUN_NAME [REFERENCE_RUN_FOLDER]
       python3 scripts/jitter.py reference
MODEL_RUN_FOLDER is the model bench's run folder at tt, whose command.log holds the block figures.
RUN_NAME names the runs in the written page. The first form runs the harmonic deck with raised
reference resistance beside the model sweep, or reads that run from REFERENCE_RUN_FOLDER when
given. The second form runs only that deck and prints its figures.
"""
import math
import os
import re
import subprocess
import sys
import tomllib
from multiprocessing import Pool
from pathlib import Path

# Hold BLAS to one thread a process, since two sweep processes share the cores with a transistor run
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import matplotlib  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from linearity import figures as logged_figures, ideal_thd  # noqa: E402
from model_curves import block_figures  # noqa: E402
from sapct import model  # noqa: E402
from sapct.configs import write_configuration  # noqa: E402
from sapct.measure import MeasureError  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOC = ROOT / "doc"
WORK = ROOT / "build" / "jitter"
PROJECT = ROOT / "signoff" / "sapct.toml"
SOURCES = ROOT / "benches" / "sources.inc"
HARMONIC_DECK = ROOT / "benches" / "linearity.sp"
LINEARITY_PAGE = DOC / "linearity.md"
CORNER = "tt"
PROCESSES = 2

# Jitter sweep
JITTER_PS = {"fast": [0, 2, 5, 10, 20, 30, 50, 70, 100, 150, 200],
             "slow": [0, 2, 5, 10, 20, 30, 50, 70, 100, 150, 200, 300, 400, 600, 800]}
COUNT = 65536
TONE_BINS = range(72, 93)
LEVEL_DBFS = -6.0
SEED = 1
REQUIRED_DB = 68.0
ALLOWED_LOSS_DB = 1.0

# Reference source resistance of the harmonic run
PLAIN_REFERENCE_OHMS = 10
RAISED_REFERENCE_OHMS = 100
REFERENCE_BENCH = "linearity_reference"
REFERENCE_RESISTORS = ("Rrefp refp_src refp", "Rrefn refn_src refn")
REFERENCE_FIGURES = ["hd2_dbc", "hd3_dbc", "thd_dbc", "sndr_db", "dac_edge_spread_ps"]
PLAIN_COLUMNS = {"hd2_dbc": "HD2 (dBc)", "hd3_dbc": "HD3 (dBc)", "thd_dbc": "THD (dBc)", "sndr_db": "SNDR (dB)",
                 "dac_edge_spread_ps": "DAC edge spread (ps)"}
HARMONIC_LEVEL_DBFS = -3
SOURCE_OHMS = (100, 1000)
INPUT_BENCHES = ["function", "linearity", "swing_fast", "swing_slow", "wakeup", "dc_accuracy"]


# Jitter sweep

def record(task):
    """SNDR of one record, and its bits when it runs without jitter: task is (mode, jitter in ps, tone bin)."""
    mode, jitter_ps, tone_bin, figures = task
    loop = model.replace(model.from_blocks(figures, mode), jitter=jitter_ps * 1e-12)
    reading, bits, _, _ = model.sndr(loop, COUNT, tone_bin, LEVEL_DBFS, seed=SEED)
    return reading, bits if jitter_ps == 0 else None


def power_mean(readings):
    """SNDR of the mean in-band noise power of records that carry the same tone power."""
    readings = np.asarray(readings, dtype=float)
    if readings.ndim != 1 or len(readings) == 0 or not np.all(np.isfinite(readings)):
        raise MeasureError("a power mean needs one or more finite readings")
    return float(-10 * np.log10(np.mean(10 ** (-readings / 10))))


def predicted_sndr(clean_db, error_power):
    """SNDR with an in-band edge error power (full scale squared) added to the noise of the clean record."""
    signal = 10 ** (LEVEL_DBFS / 10) / 2
    return 10 * math.log10(signal / (signal * 10 ** (-clean_db / 10) + error_power))


def sweep(figures):
    """Power-mean SNDR at every jitter of each mode, and the figure that the edge error predicts.

    Returns {mode: [(jitter in ps, SNDR, predicted SNDR)]}. The prediction takes the edge error
    power of each record without jitter, so it holds the loop's own transition density.
    """
    tasks = [(mode, jitter, tone_bin, figures) for mode, jitters in JITTER_PS.items()
             for jitter in jitters for tone_bin in TONE_BINS]
    print(f"jitter: {len(tasks)} model records of {COUNT} cycles, {PROCESSES} at a time", flush=True)
    readings, errors = {}, {}
    with Pool(PROCESSES) as pool:
        for (mode, jitter, _, _), (reading, bits) in zip(tasks, pool.imap(record, tasks)):
            readings.setdefault((mode, jitter), []).append(reading)
            if bits is not None:
                clock = model.CLOCK_HZ[mode]
                errors.setdefault(mode, []).append(
                    [model.edge_error_power(bits, shown * 1e-12, clock) for shown in JITTER_PS[mode]])
            if len(readings[(mode, jitter)]) == len(TONE_BINS):
                print(f"jitter: {mode} mode, {jitter} ps, {power_mean(readings[(mode, jitter)]):.2f} dB", flush=True)

    results = {}
    for mode, jitters in JITTER_PS.items():
        clean = power_mean(readings[(mode, 0)])
        error_power = np.mean(errors[mode], axis=0)
        results[mode] = [(jitter, power_mean(readings[(mode, jitter)]), predicted_sndr(clean, power))
                         for jitter, power in zip(jitters, error_power)]
    return results


def largest_within(points, limit):
    """Largest jitter up to which the reading stays at or above limit, from (jitter, reading) pairs.

    The points are taken in rising jitter, and the figure is interpolated linearly between the
    last point that meets the limit and the first that does not.
    """
    points = sorted(points)
    if len(points) < 2:
        raise MeasureError("a threshold needs at least two points")
    jitters = [jitter for jitter, _ in points]
    if any(not math.isfinite(value) for point in points for value in point):
        raise MeasureError("a jitter or reading is not finite")
    if jitters[0] < 0 or len(set(jitters)) != len(jitters):
        raise MeasureError("jitters must be distinct and not negative")
    if points[0][1] < limit:
        raise MeasureError(f"the reading at {jitters[0]} is already below {limit}")
    for (low, above), (high, below) in zip(points, points[1:]):
        if below < limit:
            return low + (high - low) * (above - limit) / (above - below)
    raise MeasureError(f"every reading up to {jitters[-1]} meets {limit}, so the sweep does not reach it")


# Reference run

def replace_once(text, pattern, replacement, source):
    """Text with the one line matching pattern replaced; fails unless exactly one line matches."""
    changed, found = re.subn(pattern, replacement, text, flags=re.M)
    if found != 1:
        raise MeasureError(f"{source} holds {found} lines matching {pattern!r}, not one")
    return changed


def raised_sources(text, ohms=RAISED_REFERENCE_OHMS, source="benches/sources.inc"):
    """The bench sources with both reference resistors set to ohms in place of their plain value."""
    for resistor in REFERENCE_RESISTORS:
        text = replace_once(text, rf"^{re.escape(resistor)} {PLAIN_REFERENCE_OHMS}$", f"{resistor} {ohms:g}", source)
    return text


def reference_deck(folder=WORK / "decks"):
    """The harmonic deck and its sources with the raised reference resistance, written under folder."""
    folder.mkdir(parents=True, exist_ok=True)
    sources = folder / "sources_reference.inc"
    sources.write_text(raised_sources(SOURCES.read_text()))
    deck = folder / f"{REFERENCE_BENCH}.sp"
    text = replace_once(HARMONIC_DECK.read_text(), r"^\.include benches/sources\.inc$",
                        f".include {sources.relative_to(ROOT)}", "benches/linearity.sp")
    deck.write_text(text.replace("* Transistor harmonics,", "* Transistor harmonics, references through "
                                 f"{RAISED_REFERENCE_OHMS} ohm,", 1))
    return deck


def harmonic_entry(project):
    """The project's harmonic bench entry, whose post script and printed figures the variant keeps."""
    entries = [bench for bench in project.get("bench", []) if bench.get("name") == "linearity"]
    if len(entries) != 1:
        raise MeasureError(f"{PROJECT.relative_to(ROOT)} holds {len(entries)} linearity benches, not one")
    return entries[0]


def row_limit(project, figure):
    """The maximum of the one specification row that judges a figure."""
    rows = [row for row in project.get("spec", []) if row.get("figure") == figure and "max" in row]
    if len(rows) != 1:
        raise MeasureError(f"{PROJECT.relative_to(ROOT)} holds {len(rows)} rows with a maximum on {figure}, not one")
    return float(rows[0]["max"])


def reference_configuration():
    project = tomllib.loads(PROJECT.read_text())
    entry = dict(harmonic_entry(project))
    entry.update(name=REFERENCE_BENCH, deck=str(reference_deck().relative_to(ROOT)))
    return write_configuration(WORK / "reference.toml", project, [("[[bench]]", entry)], "jitter")


def start_reference():
    """Start one run of the harmonic deck with the raised reference resistance; returns the process."""
    config = reference_configuration()
    command = ["signoff", "sim", str(config.relative_to(ROOT)), REFERENCE_BENCH, "--corner", CORNER,
               "-j", "1", "--out", str((WORK / "reference").relative_to(ROOT))]
    print(f"jitter: {' '.join(command)}", flush=True)
    with open(WORK / "reference.log", "w") as log:
        return subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)


def finish_reference(process):
    """Wait for the reference run; returns its run folder."""
    code = process.wait()
    print(f"jitter: reference run ended with {code} (build/jitter/reference.log)", flush=True)
    return WORK / "reference" / "spec" / REFERENCE_BENCH / CORNER


def reference_figures(folder):
    """HD2, HD3, THD, SNDR and the DAC edge spread that the post script printed."""
    return logged_figures(folder, "post.log", REFERENCE_FIGURES)


# Conditions of use

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(word):
    """A plain SPICE number with an optional scale suffix, such as 1n or 0.5."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", word.lower())
    if not match:
        raise MeasureError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def element(text, name, source):
    """Node and value fields of the one element line of that name."""
    lines = re.findall(rf"^{re.escape(name)}\s+(.+)$", text, re.M)
    if len(lines) != 1:
        raise MeasureError(f"{source} holds {len(lines)} elements named {name}, not one")
    return lines[0].split()


def bench_conditions(sources, decks):
    """Source impedances, clock edges and output load that the modulator benches apply, in SI units.

    decks maps each modulator deck's name to its text, and every deck must drive the input alike.
    """
    found = {}
    for name in ("Rsup", "Cdec", "Rrefp", "Crefp", "Rrefn", "Crefn", "Rclk", "Cbs"):
        found[name] = spice_number(element(sources, name, "benches/sources.inc")[2])
    if not decks:
        raise MeasureError("no modulator deck to read the input source from")
    for deck, text in decks.items():
        for name in ("Rinp", "Rinn"):
            value = spice_number(element(text, name, f"benches/{deck}.sp")[2])
            if found.setdefault(name, value) != value:
                raise MeasureError(f"benches/{deck}.sp drives {name} through {value:g} ohm, unlike the other decks")
    pulse = re.fullmatch(r"pulse\((.*)\)", " ".join(element(sources, "Vclk", "benches/sources.inc")[2:]), re.I)
    if not pulse or len(pulse.group(1).split()) != 7:
        raise MeasureError("benches/sources.inc: the clock is not a pulse of seven fields")
    found["clock_rise"], found["clock_fall"] = (spice_number(word) for word in pulse.group(1).split()[3:5])
    for first, second in (("Rrefp", "Rrefn"), ("Crefp", "Crefn"), ("Rinp", "Rinn")):
        if found[first] != found[second]:
            raise MeasureError(f"{first} and {second} differ, so one figure cannot state them")
    return found


def gain_error(input_ohms, source_ohms):
    """Gain error in percent of a source resistance in series with the input resistor into a virtual ground."""
    if not input_ohms > 0 or not source_ohms >= 0:
        raise MeasureError("the input and source resistances must be positive")
    return -100 * source_ohms / (input_ohms + source_ohms)


def plain_run(text):
    """The run that the harmonic page names for its figures."""
    match = re.search(r"come from the transistor loop, (make linearity on commit \w+)\.", text)
    if not match:
        raise MeasureError("the harmonic page names no make linearity run")
    return match.group(1)


def plain_harmonics(text, level=HARMONIC_LEVEL_DBFS):
    """Figures of one input level's row in the harmonic page's table."""
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in text.splitlines() if line.startswith("|")]
    if len(rows) < 3:
        raise MeasureError("the harmonic page holds no table")
    header = rows[0]
    missing = [column for column in ["Input (dBFS)", *PLAIN_COLUMNS.values()] if column not in header]
    if missing:
        raise MeasureError(f"the harmonic table has no column {missing[0]}")
    found = []
    for row in rows[2:]:
        try:
            if len(row) == len(header) and float(row[header.index("Input (dBFS)")]) == level:
                found.append({name: float(row[header.index(column)]) for name, column in PLAIN_COLUMNS.items()})
        except ValueError:
            raise MeasureError(f"the harmonic table row {'|'.join(row)} holds a value that is not a number") from None
    if len(found) != 1:
        raise MeasureError(f"the harmonic table holds {len(found)} rows at {level} dBFS, not one")
    return found[0]


# Page

def ohms_text(ohms):
    return f"{ohms / 1e3:g} kOhm" if ohms >= 1e3 else f"{ohms:g} ohm"


def ps(value):
    return f"{value:.0f}" if value >= 10 else f"{value:.1f}"


def plot(results, path):
    figure, panes = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100)
    for pane, (mode, rows) in zip(panes, results.items()):
        jitters = [row[0] for row in rows]
        pane.plot(jitters, [row[1] for row in rows], marker="o", markersize=3, label="model")
        pane.plot(jitters, [row[2] for row in rows], linestyle="--", linewidth=0.8, label="edge error predicts")
        pane.axhline(REQUIRED_DB, color="grey", linestyle=":", linewidth=0.8)
        pane.set_title(f"{mode} mode, {model.CLOCK_HZ[mode] / 1e6:.2f} MHz")
        pane.set_xlabel("rms clock jitter (ps)")
        pane.grid(True, linewidth=0.3)
    panes[0].set_ylabel("SNDR (dB)")
    panes[0].legend()
    figure.suptitle(f"Model SNDR at {LEVEL_DBFS:g} dBFS against clock jitter, tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def jitter_lines(results, limits, run_name):
    lines = ["## Clock jitter", "",
             "The DAC is a 1-bit NRZ DAC that switches on every clock edge, so an error in the edge time moves "
             "the whole DAC step. An edge that lands d late holds the old level for d longer, and each DAC "
             "resistor carries the charge of a level error e_n = FS (b_(n-1) - b_n) d_n Fs over that cycle, "
             "with bits b_n of +1 or -1. The first DAC adds this error at the input, where the loop does not "
             "shape it. With white jitter of rms sigma its in-band power is "
             "E[(b_n - b_(n-1))^2] FS^2 (sigma Fs)^2 / OSR. The same jitter in seconds therefore costs 12 dB "
             "less in slow mode, whose period is four times longer. The sampling instant moves too, but the "
             "loop shapes that error like its quantisation noise.", "",
             f"The table gives the model's SNDR at {LEVEL_DBFS:g} dBFS against the clock's rms edge jitter at tt "
             f"(model, block figures of {run_name}). Each DAC edge is shifted by its own draw from a normal "
             f"distribution (seed {SEED}), and every point keeps the same draws of jitter and thermal noise, so "
             f"the points differ by the jitter alone. One {COUNT:,}-cycle record moves by 1 dB or more with any "
             f"change of the loop, so each point is the power mean of {len(TONE_BINS)} records of {COUNT:,} "
             f"cycles with the tone at bins {TONE_BINS[0]} to {TONE_BINS[-1]}, each after a 256-cycle pre-roll. "
             "The power mean is the SNDR of the mean in-band noise power. The predicted columns add the edge "
             "error power above, at the transition density of the records without jitter, to their noise.", "",
             "| rms jitter (ps) | Fast SNDR (dB) | Fast predicted (dB) | Slow SNDR (dB) | Slow predicted (dB) |",
             "|---|---|---|---|---|"]
    fast = {row[0]: row for row in results["fast"]}
    slow = {row[0]: row for row in results["slow"]}
    for jitter in sorted(set(fast) | set(slow)):
        cells = [f"{jitter:g}"]
        for rows in (fast, slow):
            cells += [f"{rows[jitter][1]:.2f}", f"{rows[jitter][2]:.2f}"] if jitter in rows else ["-", "-"]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "![Model SNDR against clock jitter in both modes](jitter.png)", "",
              "Your clock must keep its rms edge jitter within the figures below to hold the datasheet's SNDR. "
              "Each is interpolated linearly between the two points of the table around it (model, "
              f"{run_name}).", "",
              f"| Mode | SNDR without jitter (dB) | Largest jitter for {REQUIRED_DB:g} dB (ps rms) "
              f"| Largest jitter costing at most {ALLOWED_LOSS_DB:g} dB (ps rms) |", "|---|---|---|---|"]
    for mode, (clean, keeps, costs) in limits.items():
        lines.append(f"| {mode} | {clean:.2f} | {ps(keeps)} | {ps(costs)} |")
    return lines


def reference_lines(raised, plain, plain_name, run_name, rows):
    """rows holds the harmonic row's HD3 limit and DAC edge spread limit, and the ideal loop's THD."""
    hd3_limit, spread_limit, floor = rows
    lines = ["## Reference source", "",
             "The DAC draws a switched current from refp and refn every cycle, so the references move with the "
             "bitstream by an amount that their source resistance and decoupling set. That move multiplies the "
             "DAC step, which folds shaped noise into the band and turns the tone into harmonics. The table "
             f"gives the harmonic bench ({HARMONIC_LEVEL_DBFS} dBFS at 15 kHz, 2048 cycles, fast mode, tt, "
             "transistors with both integrators extracted) with the benches' own "
             f"{PLAIN_REFERENCE_OHMS} ohm source on each reference and with {RAISED_REFERENCE_OHMS} ohm, both "
             f"with 1 nF to ground. A record counts only while its DAC edge spread stays within "
             f"{spread_limit:g} ps, and one 2048-cycle record reads SNDR only to within a few dB.", "",
             "| Reference source | HD2 (dBc) | HD3 (dBc) | THD (dBc) | SNDR (dB) | DAC edge spread (ps) | Counts "
             "| Run |", "|---|---|---|---|---|---|---|---|"]
    for ohms, figures, run in ((PLAIN_REFERENCE_OHMS, plain, f"benches/linearity.sp, {plain_name}, transistors"),
                               (RAISED_REFERENCE_OHMS, raised,
                                f"benches/linearity.sp with {RAISED_REFERENCE_OHMS} ohm references, {run_name}, "
                                "transistors")):
        counts = "yes" if figures["dac_edge_spread_ps"] <= spread_limit else "no"
        lines.append(f"| {ohms} ohm, 1 nF | {figures['hd2_dbc']:.1f} | {figures['hd3_dbc']:.1f} "
                     f"| {figures['thd_dbc']:.1f} | {figures['sndr_db']:.1f} | {figures['dac_edge_spread_ps']:.1f} "
                     f"| {counts} | {run} |")
    meets = "still meets" if raised["hd3_dbc"] <= hd3_limit else "misses"
    lines += ["", f"With {RAISED_REFERENCE_OHMS} ohm on each reference, HD3 moves by "
              f"{raised['hd3_dbc'] - plain['hd3_dbc']:+.1f} dB and THD by {raised['thd_dbc'] - plain['thd_dbc']:+.1f} "
              f"dB against the benches' source, and HD3 {meets} the harmonic row's {hd3_limit:g} dBc. The ideal "
              f"loop reads {floor:.1f} dBc of THD on the same record and fit, so a move of a few dB lies near "
              "the floor of one record."]
    return lines


def condition_lines(conditions, input_ohms, limits, raised, run_name):
    errors = ", ".join(f"{gain_error(input_ohms, ohms):.3f}% at {ohms_text(ohms)}" for ohms in SOURCE_OHMS)
    benches = ", ".join(f"{name}.sp" for name in INPUT_BENCHES[:-1]) + f" and {INPUT_BENCHES[-1]}.sp"
    fast, slow = limits["fast"], limits["slow"]
    return ["## Conditions of use", "",
            "The datasheet's figures hold when you drive the chip as the benches do, through the sources below. "
            "The input is R1 to a virtual ground on each side, so a source resistance Rs in series gives a gain "
            f"of R1/(R1 + Rs), with R1 = {input_ohms / 1e3:.1f} kOhm (r_in1 of the model bench's network run, "
            f"{run_name}). The benches' own input source is already in every SNDR and gain figure. No bench "
            "applies clock jitter, so its limit comes from the model.", "",
            "| Condition | As the benches apply it | Bench file | Effect or limit |", "|---|---|---|---|",
            f"| Input source resistance | {ohms_text(conditions['Rinp'])} on each input | benches/{benches} "
            f"| gain error {errors} |",
            f"| Reference source | {conditions['Rrefp']:g} ohm and {conditions['Crefp'] * 1e9:g} nF to ground on "
            f"each of refp and refn | benches/sources.inc | at {RAISED_REFERENCE_OHMS} ohm, HD3 "
            f"{raised['hd3_dbc']:.1f} dBc and THD {raised['thd_dbc']:.1f} dBc (reference source table) |",
            f"| Supply | {conditions['Rsup']:g} ohm and {conditions['Cdec'] * 1e9:g} nF to ground | "
            "benches/sources.inc | |",
            f"| Clock edges | {conditions['clock_rise'] * 1e12:g} ps rise and {conditions['clock_fall'] * 1e12:g} "
            f"ps fall through {conditions['Rclk']:g} ohm | benches/sources.inc | |",
            f"| Clock jitter | none (ideal edges) | model | at most {ps(fast[1])} ps rms in fast mode and "
            f"{ps(slow[1])} ps in slow mode for {REQUIRED_DB:g} dB, {ps(fast[2])} and {ps(slow[2])} ps for at most "
            f"{ALLOWED_LOSS_DB:g} dB of loss (model, {run_name}) |",
            f"| Load on bs | {conditions['Cbs'] * 1e15:g} fF | benches/sources.inc | |"]


def page(results, limits, raised, plain, rows, conditions, input_ohms, run_name):
    """The whole page; plain is (figures, run name) of the harmonic page's row, rows as reference_lines takes."""
    lines = ["# Clock jitter and conditions of use", ""]
    lines += jitter_lines(results, limits, run_name) + [""]
    lines += reference_lines(raised, *plain, run_name, rows) + [""]
    lines += condition_lines(conditions, input_ohms, limits, raised, run_name)
    return "\n".join(lines) + "\n"


def main(argv):
    if argv == ["reference"]:
        try:
            figures = reference_figures(finish_reference(start_reference()))
        except (MeasureError, OSError) as error:
            print(f"jitter: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:g}")
        return 0
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    folder, run_name = argv[:2]
    try:
        figures = block_figures(folder)
        if "r_in1" not in figures:
            raise MeasureError(f"{folder}/command.log holds no r_in1")
        decks = {name: (ROOT / "benches" / f"{name}.sp").read_text() for name in INPUT_BENCHES}
        conditions = bench_conditions(SOURCES.read_text(), decks)
        harmonic_page = LINEARITY_PAGE.read_text()
        plain = plain_harmonics(harmonic_page), plain_run(harmonic_page)
        project = tomllib.loads(PROJECT.read_text())
        rows = (row_limit(project, "linearity.hd3_dbc"), row_limit(project, "linearity.dac_edge_spread_ps"),
                ideal_thd(HARMONIC_LEVEL_DBFS))

        # Run the transistor deck beside the model sweep, or read the given run before the sweep
        if len(argv) == 3:
            raised = reference_figures(Path(argv[2]))
            results = sweep(figures)
        else:
            # Wait for the transistor run even when the sweep fails, so that no run is left behind
            process = start_reference()
            try:
                results = sweep(figures)
            finally:
                reference_folder = finish_reference(process)
            raised = reference_figures(reference_folder)

        limits = {}
        for mode, swept in results.items():
            points = [(jitter, reading) for jitter, reading, _ in swept]
            clean = swept[0][1]
            limits[mode] = (clean, largest_within(points, REQUIRED_DB), largest_within(points, clean - ALLOWED_LOSS_DB))
    except (MeasureError, OSError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    for mode, (clean, keeps, costs) in limits.items():
        print(f"jitter: {mode} mode, {clean:.2f} dB without jitter, {REQUIRED_DB:g} dB up to {keeps:.1f} ps, "
              f"{ALLOWED_LOSS_DB:g} dB of loss at {costs:.1f} ps", flush=True)
    plot(results, DOC / "jitter.png")
    (DOC / "jitter.md").write_text(page(results, limits, raised, plain, rows, conditions, figures["r_in1"],
                                        run_name))
    print("jitter: wrote doc/jitter.md and doc/jitter.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
