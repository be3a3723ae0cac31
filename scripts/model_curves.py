"""Model curves for the datasheet.

Usage: python3 scripts/model_curves.py MODEL_RUN_FOLDER RUN_NAME [OVERLOAD_RUNS]
MODEL_RUN_FOLDER is the model bench's run folder at one corner, whose command.log holds the block
figures it printed. RUN_NAME names that run in the written document. OVERLOAD_RUNS holds make
overload's run folders (build/records/runs by default).
"""
import math
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import records  # noqa: E402
from sapct import model  # noqa: E402
from sapct.measure import MeasureError, fit_tone, tone_gain  # noqa: E402
from sapct.post import first_edge, run_value  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
OVERLOAD_RUNS = ROOT / "build" / "records" / "runs"
COUNT, TONE_BIN = 16384, 21
LEVELS_DBFS = [-90, -80, -70, -60, -50, -40, -30, -20, -14, -10, -8, -6, -5, -4, -3, -2, -1, 0, 1]
REQUIRED_DB = 68
GAIN_TOLERANCE = 0.03
SWING_V = 0.64
LOWEST_FIT_DBFS = -40


def block_figures(folder):
    """Every name = value line of the model bench's log."""
    log = Path(folder, "command.log")
    if not log.exists():
        raise MeasureError(f"{log} is missing")
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasureError(f"{log}: {name} = {value} is not a number") from None
    return figures


def sweep(loop):
    """SNDR, tone gain and integrator peaks at each level."""
    rows = []
    for level in LEVELS_DBFS:
        reading, bits, x1_peak, x2_peak = model.sndr(loop, COUNT, TONE_BIN, level)
        amplitude = fit_tone(bits, TONE_BIN / COUNT)[0] * loop.full_scale
        gain = amplitude / (loop.full_scale * 10 ** (level / 20))
        rows.append((level, reading, gain, x1_peak, x2_peak))
        print(f"model_curves: {level:+d} dBFS, SNDR {reading:.1f} dB, tone gain {gain:.3f}", flush=True)
    return rows


def spread_peaks(loop, factor, cycles=16384):
    """Integrator peaks at -3 dBFS and 60 kHz with every K moved by one factor, as the RC corners do."""
    moved = model.replace(loop, input=loop.input * factor, dac1=loop.dac1 * factor,
                          resonator=loop.resonator * factor, coupling=loop.coupling * factor,
                          dac2=loop.dac2 * factor, delay_zero=loop.delay_zero / factor)
    amplitude = loop.full_scale * 10 ** (-3 / 20)
    rate = 2 * math.pi * 60e3 / loop.clock_hz
    _, x1, x2 = model.run(moved, lambda t: amplitude * math.sin(rate * t), cycles)
    return float(np.abs(x1).max()), float(np.abs(x2).max())


def meets(rows):
    """Lowest and highest level whose SNDR meets the required figure."""
    passing = [row[0] for row in rows if row[1] >= REQUIRED_DB]
    return (min(passing), max(passing)) if passing else None


def converts(rows, limits=(SWING_V, SWING_V)):
    """Highest level up to which every tone gain is within tolerance and each peak within its limit.

    Below -40 dBFS the tone is too close to the noise for its gain to be read.
    """
    best = None
    for level, _, gain, x1_peak, x2_peak in rows:
        if level < LOWEST_FIT_DBFS:
            continue
        if abs(gain - 1) > GAIN_TOLERANCE or x1_peak > limits[0] or x2_peak > limits[1]:
            break
        best = level
    return best


def level_text(level):
    return f"{level:+d} dBFS" if level is not None else "none"


def highest_converting(levels):
    """Highest level up to which every recorded level converts, from (level, converts) pairs."""
    best = None
    for level, converted in sorted(levels):
        if not converted:
            break
        best = level
    return best


def rail_limits(loop):
    """Largest peaks that keep each output a rail margin inside its clip, as make overload asks."""
    return tuple(amplifier.clip - 2 * records.RAIL_MARGIN for amplifier in (loop.first, loop.second))


def overload_case(loop, case, ready_s):
    """The model on a make overload case's own terms: its input, start and window, without thermal noise.

    The model starts from zero at the first clock edge after the transistors' ready.
    """
    quiet = model.replace(loop, noise_density=0.0)
    clock = loop.clock_hz
    start = first_edge(ready_s, clock)
    if case.kind == "dc":
        level = case.params["level"]
        length = records.RECORD

        def input_at(time):
            return level * loop.full_scale
    else:
        amplitude = loop.full_scale * 10 ** (case.params["dbfs"] / 20)
        rate = 2 * math.pi * case.params["fin"] / clock
        length = records.TONE_RECORD

        def input_at(time):
            return amplitude * math.sin(rate * (time + start * clock))
    settle = round((first_edge(ready_s + records.SETTLE / clock, clock) - start) * clock)
    peaks = []
    bits, _, _ = model.run(quiet, input_at, settle + length, peaks=peaks)
    trace = np.array(peaks)
    inside = trace[:, 0] > settle
    x1_peak, x2_peak = (float(np.abs(trace[inside, k]).max()) for k in (1, 2))
    window = bits[settle:]
    inputs = np.array([input_at(n) for n in range(settle, settle + length)]) / loop.full_scale
    inside_rails = x1_peak <= rail_limits(loop)[0] and x2_peak <= rail_limits(loop)[1]
    if case.kind == "dc":
        error = float(window.mean() - inputs.mean())
        return {"figure": 100 * error, "x1": x1_peak, "x2": x2_peak,
                "converts": abs(error) <= records.MEAN_TOLERANCE and inside_rails}
    # fit under the same Hann window as make overload
    gain = tone_gain(window, inputs, case.params["fin"] / clock, np.hanning(len(window)))
    return {"figure": gain, "x1": x1_peak, "x2": x2_peak,
            "converts": abs(gain - 1) <= records.GAIN_TOLERANCE and inside_rails}


def overload_rows(loop, runs):
    """Model and transistor figures for every DC and sine case of make overload."""
    rows = []
    for case in records.overload_cases():
        if case.kind == "recovery":
            continue
        folder = Path(runs, case.name, "spec", case.name, records.CORNER)
        if not (folder / "record.txt").exists():
            raise MeasureError(f"{folder} holds no record; run make overload first")
        transistor = (records.measure_dc if case.kind == "dc" else records.measure_tone)(folder)
        figure = transistor["error_pct"] if case.kind == "dc" else transistor["gain"]
        rows.append((case, overload_case(loop, case, run_value(folder, "t_ready")),
                     {"figure": figure, "x1": transistor["x1"], "x2": transistor["x2"],
                      "converts": transistor["converts"]}))
        print(f"model_curves: {case.name}, model {rows[-1][1]['figure']:.4f}, transistors {figure:.4f}", flush=True)
    return rows


def overload_lines(rows, loop):
    """The overload comparison as a table."""
    limits = rail_limits(loop)
    lines = ["", "## Overload against the transistors", "",
             "Each row runs the model on the terms of one make overload case at tt in fast mode: the same input, "
             "started at the first clock edge after the transistors' ready and read over the same window "
             f"({records.RECORD} cycles for DC, {records.TONE_RECORD} for the 20 kHz sine, "
             f"{records.SETTLE} cycles after ready). The model runs without thermal noise, as the transient "
             "has none. The transistor figures are read again here from make overload's run folders by its own "
             "measurements. A case converts when the DC error is within 2% of full scale or the tone gain "
             f"within 3%, and no output comes within {records.RAIL_MARGIN * 1e3:.0f} mV of a rail. For the model "
             f"that means x1 and x2 peaks of at most {limits[0]:.3f} V and {limits[1]:.3f} V, each OTA's clip "
             "less the margin on both outputs.", "",
             "| Input | Model error (% FS) or tone gain | Transistors | Model x1, x2 peak (V) "
             "| Transistor x1, x2 peak (V) | Model converts | Transistors convert |",
             "|---|---|---|---|---|---|---|"]
    for case, ours, theirs in rows:
        shown = f"{case.params['level']} FS DC" if case.kind == "dc" else f"{case.params['dbfs']:+d} dBFS sine"
        digits = 2 if case.kind == "dc" else 4
        lines.append(f"| {shown} | {ours['figure']:.{digits}f} | {theirs['figure']:.{digits}f} "
                     f"| {ours['x1']:.3f}, {ours['x2']:.3f} | {theirs['x1']:.3f}, {theirs['x2']:.3f} "
                     f"| {records.yes(ours['converts'])} | {records.yes(theirs['converts'])} |")
    return lines


def main(folder, run_name, runs=OVERLOAD_RUNS):
    figures = block_figures(folder)
    comparison = overload_rows(model.from_blocks(figures, "fast"), runs)
    results = {}
    for mode in ("fast", "slow"):
        print(f"model_curves: {mode} mode", flush=True)
        results[mode] = sweep(model.from_blocks(figures, mode))

    # SNDR against input level
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for mode, rows in results.items():
        axes.plot([r[0] for r in rows], [r[1] for r in rows], marker="o", markersize=3, label=f"{mode} mode")
    axes.axhline(REQUIRED_DB, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Input (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("Model SNDR against input level, tt, 16,384 cycles")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(DOC / "sndr_amplitude.png")

    # model bitstream spectrum, fast mode, -6 dBFS
    loop = model.from_blocks(figures, "fast")
    reading, bits, _, _ = model.sndr(loop, 65536, 80, -6.0)
    window = np.hanning(len(bits))
    spectrum = np.abs(np.fft.rfft(bits * window)) / (np.sum(window) / 2)
    frequency = np.arange(len(spectrum)) * loop.clock_hz / len(bits)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency[1:], 20 * np.log10(np.maximum(spectrum[1:], 1e-9)), linewidth=0.5)
    axes.axvline(80e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Bitstream (dBFS)")
    axes.set_title(f"Model bitstream, fast mode, tt, -6 dBFS, 65,536 cycles: SNDR {reading:.1f} dB")
    axes.set_ylim(-160, 5)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "spectrum_model.png")

    # table for the datasheet
    lines = ["# Model SNDR against input level", "",
             f"Written by scripts/model_curves.py from the block figures of {run_name}. Each row is a "
             f"{COUNT}-cycle model record with the tone at bin {TONE_BIN}, after a 256-cycle pre-roll.", "",
             "| Input (dBFS) | Fast SNDR (dB) | Fast tone gain | Fast x1, x2 peak (V) "
             "| Slow SNDR (dB) | Slow tone gain | Slow x1, x2 peak (V) |", "|---|---|---|---|---|---|---|"]
    for fast, slow in zip(results["fast"], results["slow"]):
        lines.append(f"| {fast[0]:+d} | {fast[1]:.1f} | {fast[2]:.3f} | {fast[3]:.2f}, {fast[4]:.2f} "
                     f"| {slow[1]:.1f} | {slow[2]:.3f} | {slow[3]:.2f}, {slow[4]:.2f} |")
    fast_loop, slow_loop = (model.from_blocks(figures, mode) for mode in ("fast", "slow"))
    lines += ["", f"The model's OTA outputs bend by tanh and clip where the OTA sweep in its feedback network "
              f"clips, at {fast_loop.first.clip:.3f} V and {fast_loop.second.clip:.3f} V in fast mode and "
              f"{slow_loop.first.clip:.3f} V and {slow_loop.second.clip:.3f} V in slow mode (first and second "
              "integrator, differential). A clipped integrator holds its charge at the clip. The peaks in the "
              "table are read at the decisions.", "",
              "| Mode | Inputs with SNDR of at least 68 dB | Largest input that converts (tone gain within 3%, "
              "outputs 100 mV inside the rails) | Largest with both peaks within 0.64 V |", "|---|---|---|---|"]
    for (mode, rows), loop in zip(results.items(), (fast_loop, slow_loop)):
        span, top, inside = meets(rows), converts(rows, rail_limits(loop)), converts(rows)
        span_text = f"{span[0]:+d} to {span[1]:+d} dBFS" if span else "none"
        lines.append(f"| {mode} | {span_text} | {level_text(top)} | {level_text(inside)} |")
    tones = [(case.params["dbfs"], theirs["converts"]) for case, _, theirs in comparison if case.kind == "tone"]
    lines += ["", f"make overload's transistors at tt in fast mode convert a 20 kHz sine up to "
              f"{level_text(highest_converting(tones))}, the highest level that it records."]
    # peaks over the K spread of the RC corners and temperature
    lines += ["", "## Peaks over the coefficient spread", "",
              "The RC corners and the resistors' temperature coefficient move every K together, from 0.75 "
              "to 1.39 of its typical value. These rows scale the typical corner's coefficients by that "
              "factor (the delay zero by its inverse) and run 16,384 cycles of a -3 dBFS tone at 60 kHz "
              "in fast mode.", "", "| K factor | x1 peak (V) | x2 peak (V) |", "|---|---|---|"]
    for factor in (0.75, 1.0, 1.39):
        x1_peak, x2_peak = spread_peaks(model.from_blocks(figures, "fast"), factor)
        lines.append(f"| {factor:.2f} | {x1_peak:.3f} | {x2_peak:.3f} |")
        print(f"model_curves: K x {factor}, peaks {x1_peak:.3f} V and {x2_peak:.3f} V", flush=True)

    lines += overload_lines(comparison, fast_loop)
    (DOC / "model_curves.md").write_text("\n".join(lines) + "\n")
    print("model_curves: wrote doc/sndr_amplitude.png, doc/spectrum_model.png and doc/model_curves.md")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except (MeasureError, OSError, ValueError) as error:
        sys.exit(f"model_curves: {error}")
