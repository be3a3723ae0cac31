"""Overload and mode-change records"""
import argparse
import dataclasses
import itertools
import math
import re
import subprocess
import sys
import time as clock
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sapct.configs import write_configuration  # noqa: E402
from sapct.measure import MeasureError, read_columns, sample_bits, tone_gain  # noqa: E402
from sapct.post import first_edge, run_value  # noqa: E402

WORK = ROOT / "build" / "records"
PROJECT = ROOT / "signoff" / "sapct.toml"
WORKERS = 3
CORNER = "tt"
HIGH = 1.8
FAST_CLOCK = 10.24e6
SLOW_CLOCK = 2.56e6
FULL_SCALE = 0.8
SWING_LIMIT = 0.64
RAIL_MARGIN = 0.1
SETTLE = 64
RECORD = 256
WINDOW = 64
MEAN_TOLERANCE = 0.02
TRACK_TOLERANCE = 0.05
GAIN_TOLERANCE = 0.03
TONE_HZ = 20e3
TONE_RECORD = 512
AFTER_DBFS = -6
RECORD_COLUMNS = 8

# Overload levels
DC_LEVELS = [0.6, 0.8, 0.85, 0.9, 0.95, 1.0, 1.2]
TONE_LEVELS_DBFS = [-3, -2, -1, 0]
RECOVERY_LEVEL = 1.5
RECOVERY_START = 128.25
RECOVERY_CYCLES = 100

# Mode changes, as cycles of the first clock before the fast pin moves, cycles of it after, and
# cycles of the second clock
MODE_CHANGES = {
    "slow_to_fast": {"fclk1": SLOW_CLOCK, "fclk2": FAST_CLOCK, "fast1": 0, "fast2": 1,
                     "cycles1": 100, "cycles2": 150, "cycles3": 250},
    "fast_to_slow": {"fclk1": FAST_CLOCK, "fclk2": SLOW_CLOCK, "fast1": 1, "fast2": 0,
                     "cycles1": 120, "cycles2": 150, "cycles3": 160},
}


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    deck: str
    params: dict
    kind: str
    minutes: int = 60


# Measurements

def cycle_peaks(time, value, edges):
    """Largest magnitude of a record within each cycle between consecutive edges."""
    time = np.asarray(time, dtype=float)
    value = np.abs(np.asarray(value, dtype=float))
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2 or edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("the record does not cover the requested cycles")
    first = np.searchsorted(time, edges[:-1], side="left")
    last = np.searchsorted(time, edges[1:], side="left")
    if np.any(last <= first):
        raise MeasureError("a cycle holds no time point of the record")
    return np.maximum.reduceat(value[: last[-1]], first)


def rail_distance(time, columns, start, stop, high):
    """Closest approach of any single-ended output to either rail between two times."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError("no time point lies between the requested times")
    values = np.asarray(columns)[:, inside]
    return float(min(values.min(), high - values.max()))


def longest_run(bits):
    """Length of the longest stretch of equal decisions."""
    bits = np.asarray(bits)
    if len(bits) == 0:
        raise MeasureError("no decisions")
    changes = np.flatnonzero(bits[1:] != bits[:-1])
    bounds = np.concatenate([[-1], changes, [len(bits) - 1]])
    return int(np.diff(bounds).max())


def window_errors(bits, inputs, window=WINDOW):
    """Bitstream mean minus input mean over every window of consecutive cycles, in full scale."""
    bits = np.asarray(bits, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    if len(bits) != len(inputs):
        raise MeasureError("bits and inputs differ in length")
    if len(bits) < window:
        raise MeasureError(f"fewer than {window} cycles")
    kernel = np.ones(window) / window
    return np.convolve(bits, kernel, "valid") - np.convolve(inputs, kernel, "valid")


def recovery_cycle(x1_peaks, x2_peaks, errors, limit=SWING_LIMIT, tolerance=TRACK_TOLERANCE):
    """First cycle from which both integrators stay within the limit and every later window tracks.

    A window starts at each of the first len(errors) cycles. None when no window start qualifies.
    """
    errors = np.asarray(errors, dtype=float)
    count = len(x1_peaks)
    if len(x2_peaks) != count or not 0 < len(errors) <= count:
        raise MeasureError("peaks and window errors do not belong to one record")
    bad = (np.asarray(x1_peaks) > limit) | (np.asarray(x2_peaks) > limit)
    bad[: len(errors)] |= np.abs(errors) > tolerance
    flagged = np.flatnonzero(bad)
    first = int(flagged[-1]) + 1 if len(flagged) else 0
    return first if first < len(errors) else None


# Records

@dataclasses.dataclass
class Segment:
    start: float
    clock_hz: float
    bits: np.ndarray
    inputs: np.ndarray
    x1_peaks: np.ndarray
    x2_peaks: np.ndarray
    rail_v: float
    ready_low: bool

    @property
    def x1_peak(self):
        return float(self.x1_peaks.max())

    @property
    def x2_peak(self):
        return float(self.x2_peaks.max())

    @property
    def clipped(self):
        return self.rail_v < RAIL_MARGIN

    def recovery(self):
        return recovery_cycle(self.x1_peaks, self.x2_peaks, window_errors(self.bits, self.inputs))


def segment(data, start, count, clock_hz, high=HIGH):
    """Decisions, inputs and integrator peaks of count cycles from a clock edge."""
    time = data[:, 0]
    bits, instants = sample_bits(time, data[:, 1], clock_hz, start, count, high)
    inputs = np.interp(instants, time, data[:, 2]) / FULL_SCALE
    edges = start + np.arange(count + 1) / clock_hz
    x1 = data[:, 4] - data[:, 5]
    x2 = data[:, 6] - data[:, 7]
    rail = rail_distance(time, data[:, 4:8].T, edges[0], edges[-1], high)
    inside = (time >= edges[0]) & (time <= edges[-1])
    ready_low = bool(np.any(data[inside, 3] < 0.5 * high))
    return Segment(start, clock_hz, bits, inputs, cycle_peaks(time, x1, edges), cycle_peaks(time, x2, edges),
                   rail, ready_low)


def record_of(folder):
    return read_columns(Path(folder, "record.txt"), RECORD_COLUMNS)


def measure_dc(folder):
    data = record_of(folder)
    start = first_edge(run_value(folder, "t_ready") + SETTLE / FAST_CLOCK, FAST_CLOCK)
    part = segment(data, start, RECORD, FAST_CLOCK)
    error = float(part.bits.mean() - part.inputs.mean())
    return {"input": float(part.inputs.mean()), "mean": float(part.bits.mean()), "error_pct": 100 * error,
            "x1": part.x1_peak, "x2": part.x2_peak, "rail_v": part.rail_v, "run": longest_run(part.bits),
            "ready_low": part.ready_low,
            "converts": abs(error) <= MEAN_TOLERANCE and not part.clipped and not part.ready_low}


def measure_tone(folder):
    data = record_of(folder)
    start = first_edge(run_value(folder, "t_ready") + SETTLE / FAST_CLOCK, FAST_CLOCK)
    part = segment(data, start, TONE_RECORD, FAST_CLOCK)

    # Fit the input at the instant each decision starts, as the swing benches do
    instants = start + np.arange(TONE_RECORD) / FAST_CLOCK
    inputs = np.interp(instants, data[:, 0], data[:, 2]) / FULL_SCALE

    # Fit the gain under a Hann window, because a plain fit of one period weighs the decisions at the
    # record's ends fully, and one decision more or less there moves it by about 1% at -3 dBFS.
    gain = tone_gain(part.bits, inputs, TONE_HZ / FAST_CLOCK, np.hanning(TONE_RECORD))
    return {"gain": gain, "x1": part.x1_peak, "x2": part.x2_peak, "rail_v": part.rail_v,
            "run": longest_run(part.bits), "ready_low": part.ready_low,
            "converts": abs(gain - 1) <= GAIN_TOLERANCE and not part.clipped and not part.ready_low}


def measure_recovery(folder):
    data = record_of(folder)
    ready = run_value(folder, "t_ready")
    on = math.ceil(RECOVERY_START) / FAST_CLOCK
    off = on + RECOVERY_CYCLES / FAST_CLOCK
    first = first_edge(ready + 16 / FAST_CLOCK, FAST_CLOCK)
    before = segment(data, first, round((on - first) * FAST_CLOCK) - 1, FAST_CLOCK)
    during = segment(data, on, RECOVERY_CYCLES, FAST_CLOCK)
    after_count = int((data[-1, 0] - off) * FAST_CLOCK) - 1
    after = segment(data, off, after_count, FAST_CLOCK)
    return {"before": before, "during": during, "after": after, "recovery": after.recovery()}


def mode_times(params):
    clock1, clock2 = params["fclk1"], params["fclk2"]
    change = (params["cycles1"] + 1) / clock1
    switch = (params["cycles1"] + params["cycles2"]) / clock1
    end = switch + params["cycles3"] / clock2
    return change, switch, end


def measure_mode(folder, params):
    data = record_of(folder)
    clock1, clock2 = params["fclk1"], params["fclk2"]
    change, switch, _ = mode_times(params)
    first = first_edge(run_value(folder, "t_ready") + 16 / clock1, clock1)
    before = segment(data, first, round((change - first) * clock1) - 1, clock1)
    moved = segment(data, change, params["cycles2"] - 1, clock1)
    switched = segment(data, switch, params["cycles3"] - 1, clock2)
    return {"before": before, "moved": moved, "switched": switched}


# Runs

def deck_variant(case):
    """The case's deck with its parameters set, written under build/records/decks."""
    source = ROOT / "benches" / "records" / f"{case.deck}.sp"
    text = source.read_text()
    for name, value in case.params.items():
        shown = value if isinstance(value, str) else repr(value)
        text, found = re.subn(rf"^(\.param\b.*\s{name}=)\S+", rf"\g<1>{shown}", text, count=1, flags=re.M)
        if not found:
            sys.exit(f"records: {source.relative_to(ROOT)} has no parameter {name}")
    path = WORK / "decks" / f"{case.name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def configuration(cases, target):
    project = tomllib.loads(PROJECT.read_text())
    tables = []
    for case in cases:
        deck = deck_variant(case).relative_to(ROOT)
        tables.append(("[[bench]]", {"name": case.name, "deck": str(deck), "minutes": case.minutes}))
    return write_configuration(WORK / f"{target}.toml", project, tables, "records")


def run(config, case, finished):
    """One signoff sim of the case; returns its run folder, its wall time and why it failed."""
    print(f"records: {case.name} started", flush=True)
    out = WORK / "runs" / case.name
    command = ["signoff", "sim", str(config.relative_to(ROOT)), case.name, "--corner", CORNER,
               "--out", str(out.relative_to(ROOT)), "-j", "1"]
    began = clock.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return None, 0.0, f"signoff could not start: {error}"
    seconds = clock.monotonic() - began
    folder = out / "spec" / case.name / CORNER
    summary = re.search(rf"^{re.escape(case.name)} {CORNER}: ", done.stdout, re.M)
    reason = ""
    if not summary or not (folder / "record.txt").exists():
        lines = (done.stdout + done.stderr).strip().splitlines()
        reason = lines[-1] if lines else f"signoff exited with {done.returncode}"
    print(f"records: {case.name} {'failed' if reason else 'done'} in {seconds / 60:.1f} min "
          f"({next(finished)} finished)", flush=True)
    return folder, seconds, reason


def run_all(cases, target):
    WORK.mkdir(parents=True, exist_ok=True)
    config = configuration(cases, target)
    print(f"records: {len(cases)} runs of {config.relative_to(ROOT)}, {WORKERS} at a time", flush=True)
    finished = itertools.count(1)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda case: run(config, case, finished), cases)), config


def measured(function, folder, reason, *args):
    """The case's figures, or the reason there are none."""
    if reason:
        return None, reason
    try:
        return function(folder, *args), ""
    except (MeasureError, OSError, ValueError) as error:
        return None, f"measurement failed: {error}"


# Documents

def fmt(value, digits=3):
    if value is None:
        return "n/a"
    return f"{value + 0.0 if abs(value) >= 0.5 * 10 ** -digits else 0.0:.{digits}f}"


def yes(flag):
    return "yes" if flag else "no"


def cycles_text(value):
    return "not within the record" if value is None else str(value)


def counted(cycles):
    return f"{cycles} cycle" if cycles == 1 else f"{cycles} cycles"


def time_table(cases, runs):
    lines = ["| Run | Wall time (min) |", "|---|---|"]
    lines += [f"| {case.name} | {seconds / 60:.1f} |" for case, (_, seconds, _) in zip(cases, runs)]
    return lines


def overload_cases():
    cases = []
    for level in TONE_LEVELS_DBFS:
        name = f"overload_tone_{'minus' if level < 0 else ''}{abs(level)}dbfs"
        cases.append(Case(name, "overload_tone", {"dbfs": level, "fin": TONE_HZ}, "tone"))
    for after, name in ((1, "overload_recovery_tone"), (0, "overload_recovery_zero")):
        cases.append(Case(name, "overload_recovery",
                          {"level": RECOVERY_LEVEL, "ton": f"{{{RECOVERY_START}/fclk}}", "cycles": RECOVERY_CYCLES,
                           "dbfs": AFTER_DBFS, "after": after, "fin": TONE_HZ}, "recovery"))
    cases += [Case(f"overload_dc_{round(level * 100)}", "overload_dc", {"level": level}, "dc") for level in DC_LEVELS]
    return cases


def overload_document(cases, runs, results, config, figure, total):
    dc_rows, tone_rows, recovery = [], [], []
    for case, result in zip(cases, results):
        if case.kind == "dc":
            dc_rows.append((case, result))
        elif case.kind == "tone":
            tone_rows.append((case, result))
        else:
            recovery.append((case, result))

    lines = [
        "# Overload",
        "",
        "The modulator's loop is second order, so an input near full scale can drive its integrators out of range, "
        "and the bitstream then no longer follows the input. This page gives the largest DC and sine input that "
        "still converts in fast mode, and how the loop recovers after an overload. Every figure comes from "
        "the transistors at the typical corner (tt, 1.8 V, 27 C), with both integrators as their extracted "
        "layout and the other blocks as schematics.",
        "",
        "## Criteria",
        "",
        f"An input still converts when, over {RECORD} clock cycles for DC or {TONE_RECORD} for a sine, starting "
        f"{SETTLE} cycles after ready, the "
        f"bitstream mean is within {MEAN_TOLERANCE:.0%} of full scale of the input mean (DC) or the tone gain is within "
        f"{1 - GAIN_TOLERANCE:.2f} to {1 + GAIN_TOLERANCE:.2f} (sine), and no integrator output comes within "
        f"{RAIL_MARGIN * 1e3:.0f} mV of either rail. Full scale is 0.8 V differential, and only positive inputs "
        "were recorded. The integrator peaks x1 and x2 "
        f"are differential (xdut.x1p - xdut.x1n and xdut.x2p - xdut.x2n), and {SWING_LIMIT} V is their design swing "
        "limit. An input can convert while a peak exceeds that limit, but then the loop filter is outside the range "
        "its linearity was designed for.",
        "",
        "## DC input",
        "",
        "| Input (full scale) | Bitstream mean | Error (% of full scale) | x1 peak (V) | x2 peak (V) | "
        "Closest to a rail (V) | Longest run (cycles) | Converts |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for case, (values, reason) in dc_rows:
        level = case.params["level"]
        if reason:
            lines.append(f"| {level} | failed: {reason} | | | | | | no |")
            continue
        lines.append(f"| {level} | {fmt(values['mean'], 4)} | {fmt(values['error_pct'], 2)} | {fmt(values['x1'])} | "
                     f"{fmt(values['x2'])} | {fmt(values['rail_v'])} | {values['run']} | "
                     f"{yes(values['converts'])} |")
    lines += ["", *largest_text(dc_rows, "DC input", lambda case: f"{case.params['level']} of full scale"), ""]

    lines += [
        "## Sine input",
        "",
        f"The tone is at {TONE_HZ / 1e3:.0f} kHz, so its record of {TONE_RECORD} cycles holds exactly one period. "
        "The tone gain is fitted under a Hann window. A plain fit of one period weighs the decisions at the "
        "record's ends fully, and one decision more or less there moves it by about 1% at -3 dBFS.",
        "",
        "| Level (dBFS) | Tone gain | x1 peak (V) | x2 peak (V) | Closest to a rail (V) | Longest run (cycles) | "
        "Converts |",
        "|---|---|---|---|---|---|---|",
    ]
    for case, (values, reason) in tone_rows:
        level = case.params["dbfs"]
        if reason:
            lines.append(f"| {level} | failed: {reason} | | | | | no |")
            continue
        lines.append(f"| {level} | {fmt(values['gain'], 4)} | {fmt(values['x1'])} | {fmt(values['x2'])} | "
                     f"{fmt(values['rail_v'])} | {values['run']} | {yes(values['converts'])} |")
    lines += ["", *largest_text(tone_rows, "sine input", lambda case: f"{case.params['dbfs']} dBFS"), ""]

    lines += [
        "## Recovery",
        "",
        f"Each recovery run holds the input at zero until {math.ceil(RECOVERY_START)} cycles after the clock starts "
        f"and steps it to {RECOVERY_LEVEL} times full scale for {RECOVERY_CYCLES} cycles. The input then returns to "
        f"zero, or to zero with a {TONE_HZ / 1e3:.0f} kHz tone at {AFTER_DBFS} dBFS starting from its zero crossing. "
        f"The loop has recovered at the first cycle after which both integrators stay within {SWING_LIMIT} V and the "
        f"bitstream mean of every {WINDOW}-cycle window from that cycle on is within {TRACK_TOLERANCE:.0%} of full "
        f"scale of the input mean. The {WINDOW}-cycle mean of a loop in normal operation moves by a few percent, so "
        "this tolerance is wider than the DC criterion. Cycles are counted from the first clock edge after the step "
        "back.",
        "",
        "| Run | Interval | Cycles | x1 peak (V) | x2 peak (V) | Closest to a rail (V) | Largest window error "
        "(% of full scale) |",
        "|---|---|---|---|---|---|---|",
    ]
    summaries = []
    for case, (values, reason) in recovery:
        after = "tone" if case.params["after"] else "zero"
        if reason:
            lines.append(f"| {case.name} | failed: {reason} | | | | | |")
            summaries.append(f"The {case.name} run failed, so recovery to {after} is not recorded.")
            continue
        for label, key in (("before the step", "before"), ("overload", "during"), (f"back to {after}", "after")):
            part = values[key]
            worst = np.abs(window_errors(part.bits, part.inputs)).max() if len(part.bits) >= WINDOW else None
            lines.append(f"| {case.name} | {label} | {len(part.bits)} | {fmt(part.x1_peak)} | {fmt(part.x2_peak)} | "
                         f"{fmt(part.rail_v)} | {fmt(None if worst is None else 100 * worst, 1)} |")
        event = "the input returns to zero" if after == "zero" else f"the step back to the {AFTER_DBFS} dBFS tone"
        summaries.append(recovery_text(values["recovery"], event))
    lines += ["", " ".join(summaries), ""]

    lines += [
        "## Record",
        "",
        f"![Integrator outputs and input of the recovery runs]({figure.name})",
        "",
        f"The figure shows x1, x2 and the input of both recovery runs. scripts/records.py drew it from the run of "
        f"`make overload` at tt (transistors, both integrators extracted). Each case is one `signoff sim` of "
        f"{config.relative_to(ROOT)}, a configuration with the project's [spice], [library] and [[cell]] tables, and "
        f"its records are in build/records/runs/CASE. The decks are in benches/records. Run `make overload` to "
        f"record them again. With {WORKERS} runs at a time they took {total / 60:.0f} minutes in all, and each run "
        "took the wall time below.",
        "",
        *time_table(cases, runs),
        "",
    ]
    return "\n".join(lines)


def largest_text(rows, kind, label):
    """The largest recorded level that converts, with and without the swing limit, from rows in rising order."""
    measured_rows = [(case, values) for case, (values, reason) in rows if not reason]
    failed = len(rows) - len(measured_rows)
    converting = [index for index, (_, values) in enumerate(measured_rows) if values["converts"]]
    within = [case for case, values in measured_rows
              if values["converts"] and max(values["x1"], values["x2"]) <= SWING_LIMIT]
    if not converting:
        text = [f"No {kind} that was recorded converts."]
    else:
        top = converting[-1]
        text = [f"The largest {kind} that converts is {label(measured_rows[top][0])}."]
        lower = [label(case) for case, values in measured_rows[:top] if not values["converts"]]
        if lower:
            text.append(f"Note that {', '.join(lower)} did not convert.")
    if within:
        text.append(f"The largest that converts with both peaks within {SWING_LIMIT} V is {label(within[-1])}.")
    else:
        text.append(f"None converts with both peaks within {SWING_LIMIT} V.")
    if failed:
        text.append(f"{failed} of these runs failed, so a level that was not measured may convert.")
    return [" ".join(text)]


def recovery_text(cycles, event):
    if cycles is None:
        return f"After {event}, the loop did not recover within the record."
    return f"After {event}, the loop recovered in {counted(cycles)}."


def mode_cases():
    return [Case(name, "mode_change", params, "mode", minutes=90) for name, params in MODE_CHANGES.items()]


def mode_document(cases, runs, results, config, figure, total):
    lines = [
        "# Mode change while running",
        "",
        "The fast pin sets the loop's RC time constants for one clock rate, 10.24 MHz in fast mode and 2.56 MHz in "
        "slow mode, so the pin must change only while en is low. This page shows what happens "
        "when the pin changes while the loop runs, in both directions, with the clock left at its old rate for "
        "150 cycles and then switched to the new one. Every figure comes from the transistors at the typical corner "
        "(tt, 1.8 V, 27 C), with both integrators as their extracted layout and the other blocks as schematics.",
        "",
        "The input is DC at -6 dBFS (0.4 V differential). The fast pin moves a quarter cycle after a clock edge, and "
        "the clock changes rate at a rising edge with no gap. Cycles are counted from the first clock edge after each "
        f"step. The loop converts again at the first cycle after which both integrator peaks stay within {SWING_LIMIT} "
        f"V and the bitstream mean of every {WINDOW}-cycle window from that cycle on is within "
        f"{TRACK_TOLERANCE:.0%} of full scale of the input. The peaks x1 and x2 are differential, and an integrator "
        f"clips when one of its outputs comes within {RAIL_MARGIN * 1e3:.0f} mV of a rail.",
        "",
        "| Direction | Interval | Clock (MHz) | Cycles | x1 peak (V) | x2 peak (V) | Clips | ready stays high | "
        "Converts again after (cycles) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    summaries = []
    for case, (values, reason) in zip(cases, results):
        direction = case.name.replace("_", " ")
        if reason:
            lines.append(f"| {direction} | failed: {reason} | | | | | | | |")
            summaries.append(f"The {direction} run failed, so that direction is not recorded.")
            continue
        params = case.params
        new_mode = "fast" if params["fast2"] else "slow"
        old_mode = "slow" if params["fast2"] else "fast"
        steps = (("before", f"{old_mode} mode"), ("moved", f"{new_mode} mode, old clock"),
                 ("switched", f"{new_mode} mode, new clock"))
        for key, label in steps:
            part = values[key]
            lines.append(f"| {direction} | {label} | {part.clock_hz / 1e6:.2f} | {len(part.bits)} | "
                         f"{fmt(part.x1_peak)} | {fmt(part.x2_peak)} | {yes(part.clipped)} | "
                         f"{yes(not part.ready_low)} | {cycles_text(part.recovery())} |")
        summaries.append(mode_summary(direction, values, old_mode, new_mode))

    for summary in summaries:
        lines += ["", summary]
    lines += [
        "",
        "## Record",
        "",
        f"![Integrator outputs and input of both mode changes]({figure.name})",
        "",
        f"The figure shows x1, x2 and the input of both runs, with the fast pin step and the clock step marked. "
        f"scripts/records.py drew it from the runs of `make mode-change` at tt (transistors, both integrators "
        f"extracted). Each direction is one `signoff sim` of {config.relative_to(ROOT)}, and its records are in "
        "build/records/runs/CASE. The deck is benches/records/mode_change.sp with its own clock, two pulse sources in "
        "series through 50 ohm. Run `make mode-change` to record them again. Side by side, the runs took "
        f"{total / 60:.0f} minutes in all, and each run took the wall time below.",
        "",
        *time_table(cases, runs),
        "",
    ]
    return "\n".join(lines)


def mode_summary(direction, values, old_mode, new_mode):
    moved, switched = values["moved"], values["switched"]
    text = [f"In the {direction} run, with the old clock in {new_mode} mode the integrators peaked at "
            f"{moved.x1_peak:.3f} V and {moved.x2_peak:.3f} V"]
    text[0] += " and clipped." if moved.clipped else " without clipping."
    cycles = moved.recovery()
    text.append("The loop did not convert again before the clock changed." if cycles is None
                else f"The loop converted again {counted(cycles)} after the fast pin moved.")
    cycles = switched.recovery()
    text.append("With the new clock it did not convert within the record." if cycles is None
                else f"With the new clock it converted again after {counted(cycles)}.")
    return " ".join(text)


# Figures

def waveform_figure(panels, path):
    """One panel of x1, x2 and the input for each run, against time, with its steps marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not panels:
        raise MeasureError("no run finished, so there is nothing to draw")
    figure, axes = plt.subplots(len(panels), 1, figsize=(8, 2.3 * len(panels)), dpi=72, squeeze=False)
    for axis, (title, data, marks) in zip(axes[:, 0], panels):
        time = data[:, 0] * 1e6
        axis.plot(time, data[:, 4] - data[:, 5], lw=0.6, label="x1")
        axis.plot(time, data[:, 6] - data[:, 7], lw=0.6, label="x2")
        axis.plot(time, data[:, 2], lw=1.0, color="black", label="input")
        for level in (SWING_LIMIT, -SWING_LIMIT):
            axis.axhline(level, color="grey", lw=0.5, ls="--")
        for (label, at), color in zip(marks, ("red", "green")):
            axis.axvline(at * 1e6, color=color, lw=0.7, ls=":", label=label)
        axis.set_ylabel("differential (V)", fontsize=8)
        axis.set_title(title, fontsize=9)
        axis.tick_params(labelsize=8)
        axis.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=7)
    axes[-1, 0].set_xlabel("time (us)", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def finished_panels(cases, runs, marks_of, target):
    panels = []
    for case, (folder, _, reason) in zip(cases, runs):
        if reason:
            continue
        try:
            data = record_of(folder)
        except (MeasureError, OSError):
            continue
        panels.append((f"{case.name}, make {target}, tt, transistors", data, marks_of(case)))
    return panels


def recovery_marks(case):
    on = RECOVERY_START / FAST_CLOCK
    return [("overload", on), ("step back", on + case.params["cycles"] / FAST_CLOCK)]


def mode_marks(case):
    change, switch, _ = mode_times(case.params)
    return [("fast pin", change - 0.75 / case.params["fclk1"]), ("clock", switch)]


# Targets

def overload():
    cases = overload_cases()
    began = clock.monotonic()
    runs, config = run_all(cases, "overload")
    total = clock.monotonic() - began
    functions = {"dc": measure_dc, "tone": measure_tone, "recovery": measure_recovery}
    results = [measured(functions[case.kind], folder, reason) for case, (folder, _, reason) in zip(cases, runs)]
    figure = ROOT / "doc" / "overload.png"
    shown = [(case, run) for case, run in zip(cases, runs) if case.kind == "recovery"]
    try:
        waveform_figure(finished_panels(*zip(*shown), recovery_marks, "overload"), figure)
    except MeasureError as error:
        print(f"records: no figure, {error}", flush=True)
    document = ROOT / "doc" / "overload.md"
    document.write_text(overload_document(cases, runs, results, config, figure, total))
    return report(document, cases, results)


def mode_change():
    cases = mode_cases()
    began = clock.monotonic()
    runs, config = run_all(cases, "mode_change")
    total = clock.monotonic() - began
    results = [measured(measure_mode, folder, reason, case.params) for case, (folder, _, reason) in zip(cases, runs)]
    figure = ROOT / "doc" / "mode_change.png"
    try:
        waveform_figure(finished_panels(cases, runs, mode_marks, "mode-change"), figure)
    except MeasureError as error:
        print(f"records: no figure, {error}", flush=True)
    document = ROOT / "doc" / "mode_change.md"
    document.write_text(mode_document(cases, runs, results, config, figure, total))
    return report(document, cases, results)


def report(document, cases, results):
    failed = [case.name for case, (_, reason) in zip(cases, results) if reason]
    print(f"records: wrote {document.relative_to(ROOT)}, {len(failed)} of {len(cases)} runs failed"
          + (f" ({', '.join(failed)})" if failed else ""), flush=True)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target", choices=["overload", "mode-change"])
    args = parser.parse_args(argv)
    if args.target == "overload":
        return overload()
    return mode_change()


if __name__ == "__main__":
    sys.exit(main())
