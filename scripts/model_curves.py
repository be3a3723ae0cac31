"""Model curves for the datasheet.

Usage: python3 scripts/model_curves.py MODEL_RUN_FOLDER RUN_NAME
MODEL_RUN_FOLDER is the model bench's run folder at one corner, whose command.log holds the block
figures it printed. RUN_NAME names that run in the written document.
"""
import math
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sapct import model  # noqa: E402
from sapct.measure import MeasureError, fit_tone  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOC = Path(__file__).resolve().parent.parent / "doc"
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


def converts(rows):
    """Highest level up to which every tone gain is within tolerance and both peaks within the swing.

    Below -40 dBFS the tone is too close to the noise for its gain to be read.
    """
    best = None
    for level, _, gain, x1_peak, x2_peak in rows:
        if level < LOWEST_FIT_DBFS:
            continue
        if abs(gain - 1) > GAIN_TOLERANCE or max(x1_peak, x2_peak) > SWING_V:
            break
        best = level
    return best


def main(folder, run_name):
    figures = block_figures(folder)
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
    lines += ["", "The model's OTA outputs bend by tanh alone and are not held by the supply rails, so its "
              "integrator peaks above full scale are larger than a circuit can reach. doc/overload.md gives "
              "overload on the transistors.", "",
              "| Mode | Inputs with SNDR of at least 68 dB | Largest input that still converts "
              "(tone gain within 3% and both peaks within 0.64 V, from -40 dBFS up) |", "|---|---|---|"]
    for mode, rows in results.items():
        span, top = meets(rows), converts(rows)
        span_text = f"{span[0]:+d} to {span[1]:+d} dBFS" if span else "none"
        top_text = f"{top:+d} dBFS" if top is not None else "none"
        lines.append(f"| {mode} | {span_text} | {top_text} |")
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

    (DOC / "model_curves.md").write_text("\n".join(lines) + "\n")
    print("model_curves: wrote doc/sndr_amplitude.png, doc/spectrum_model.png and doc/model_curves.md")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        sys.exit(f"model_curves: {error}")
