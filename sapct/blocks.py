"""Block characterisation runs."""
import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from sapct.measure import MeasureError, read_columns

DECKS = Path(__file__).resolve().parent.parent / "benches" / "model"
COMMON_MODE = 0.9
SPAN_V = 1.4
FIT_V = 1.6
CLIP_DRIVE_V = 2.0
CLIP_FLAT_V = 0.04
SEARCH_V = 4e-3
MINUTES = 20

SPICE_INIT = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]

ERROR_LINE = re.compile(r"^\s*(?:error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                        r"timestep too small|warning from checkvalid|no such command|no such vector|undefined parameter|unable to open|"
                        r"too (?:few|many) parameters for subcircuit|is not a valid .* line", re.I)

SWEEPS = [(index, mode) for index in (1, 2) for mode in ("fast", "slow")]

FIGURES = {
    "ota": [f"{kind}_{index}_{mode}" for kind in ("a0", "gbw") for index, mode in SWEEPS],
    "sweep": [],
    "noise": ["noise_fast_uv", "noise_slow_uv", "noise_fast_v2hz", "noise_slow_v2hz"],
    "network": ["r_in1", "r_dac1", "r_res", "c1_fast", "c1_slow", "r_12", "r_dac2", "r_s", "c2_fast", "c2_slow"],
    "edge": ["edge_fast_ts", "edge_slow_ts", "comparator_offset_v"],
}

RESULTS = {**FIGURES, "sweep": [f"{kind}_{index}_{mode}" for kind in ("alpha", "clip") for index, mode in SWEEPS]
           + ["offset_1_v", "offset_2_v"]}


class BlockError(MeasureError):
    """Raised when a block run cannot give its figures."""


def compose(deck, header, netlist):
    """The deck's title, the corner's header and the cells, then the deck's own lines."""
    lines = Path(deck).read_text().split("\n")
    title, body = lines[0], lines[1:]
    includes = [f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"']
    return "\n".join([title, *includes, *body])


def parse_figures(text, names):
    """The last value printed as name = number for each name."""
    figures = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S*)\s*$", text)
        if not found:
            raise BlockError(f"no figure {name} was printed")
        try:
            value = float(found[-1])
        except ValueError:
            raise BlockError(f"{name} = {found[-1]!r} is not a number") from None
        if not math.isfinite(value):
            raise BlockError(f"{name} = {found[-1]} is not finite")
        figures[name] = value
    return figures


def check_log(text):
    """Raise on the first line that voids an ngspice run."""
    for line in text.split("\n"):
        if ERROR_LINE.search(line):
            raise BlockError(f"ngspice: {line.strip()[:200]}")


def run_deck(name, folder, header, netlist):
    """Compose and run one deck in the folder; returns its log."""
    deck = DECKS / f"{name}.sp"
    if not deck.exists():
        raise BlockError(f"no deck {deck}")
    return run_text(name, compose(deck, header, netlist), folder)


def run_text(name, text, folder, minutes=MINUTES):
    """Run a composed deck as NAME.sp in the folder, with the settings signoff gives its own runs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")

    # Run with line buffering, because a message on stderr can otherwise split a printed number.
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{name}: ngspice ran longer than {minutes} minutes") from None
    (folder / f"{name}.log").write_text(done.stdout)
    for line in done.stdout.split("\n"):
        if line.startswith("blocks: "):
            print(line, flush=True)
    check_log(done.stdout)
    if done.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with code {done.returncode}")
    return done.stdout


def compression_shape(ideal, alpha):
    return ideal if alpha < 1e-9 else np.tanh(alpha * ideal) / alpha


def fit_compression(ideal, measured, largest=20.0):
    """Fit measured = gain * tanh(alpha * ideal) / alpha + offset; returns gain, alpha (1/V) and offset."""
    ideal = np.asarray(ideal, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if ideal.shape != measured.shape or ideal.ndim != 1 or len(ideal) < 10:
        raise BlockError("a compression fit needs at least 10 points")
    if not (np.all(np.isfinite(ideal)) and np.all(np.isfinite(measured))):
        raise BlockError("the sweep holds a non-finite value")

    def solve(alpha):
        basis = np.column_stack([compression_shape(ideal, alpha), np.ones_like(ideal)])
        coefficients, *_ = np.linalg.lstsq(basis, measured, rcond=None)
        return coefficients, float(np.sum((basis @ coefficients - measured) ** 2))

    # search a grid, then refine
    grid = np.linspace(0, largest, 2001)
    errors = [solve(alpha)[1] for alpha in grid]
    best = int(np.argmin(errors))
    if best == len(grid) - 1:
        raise BlockError(f"the compression fit runs to its limit of {largest} /V")
    low, high = grid[max(best - 1, 0)], grid[best + 1]
    alpha = minimize_scalar(lambda a: solve(a)[1], bounds=(low, high), method="bounded",
                            options={"xatol": 1e-9}).x
    (gain, offset), _ = solve(alpha)
    return float(gain), float(alpha), float(offset)


def ramp_part(data, first, last, path):
    """Ideal output, measured output and supply of rows first to last, in rising input order."""
    part = data[first:last + 1] if first <= last else data[last:first + 1][::-1]
    ideal, measured, supply = part[:, 1], part[:, 2], part[:, 3]
    if len(ideal) < 2 or np.any(np.diff(ideal) <= 0):
        raise BlockError(f"{path}: the input does not move steadily between its extremes")
    if ideal[0] > -SPAN_V or ideal[-1] < SPAN_V:
        raise BlockError(f"{path}: the sweep spans {ideal[0]:g} to {ideal[-1]:g} V, short of +-{SPAN_V} V")
    return ideal, measured, supply


def read_sweep(path):
    """The rising and the falling ramp of a sweep record, each as ideal output, measured output and supply."""
    try:
        data = read_columns(path, 4)
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error}") from None
    except MeasureError as error:
        raise BlockError(str(error)) from None

    # split at the extremes, leaving out the holds
    ideal = data[:, 1]
    highest = int(np.argmax(ideal))
    last_highest = len(ideal) - 1 - int(np.argmax(ideal[::-1]))
    lowest = highest - int(np.argmin(ideal[highest::-1]))
    if not lowest < highest <= last_highest < len(ideal) - 1:
        raise BlockError(f"{path}: the input does not ramp up and then down")
    return ramp_part(data, lowest, highest, path), ramp_part(data, len(ideal) - 1, last_highest, path)


def sweep_figures(path):
    """Gain, alpha and output offset from one sweep record, where the output is still nearly linear.

    The fit stops at 1.6 V or the span that the supply allows, because tanh cannot follow the
    sharp clip beyond it. clip_level gives the clip itself.
    """
    fits = []
    for ideal, measured, supply in read_sweep(path):
        limit = min(FIT_V, 2 * min(COMMON_MODE, float(supply.min()) - COMMON_MODE))
        inside = np.abs(ideal) <= limit + 1e-9
        fits.append(fit_compression(ideal[inside], measured[inside]))
    return tuple(float(np.mean(values)) for values in zip(*fits))


def clip_level(path):
    """Differential output where the OTA clips, the smaller of its two sides.

    Each side is the mean output while the drive lies beyond 2 V. The output there must be flat,
    or the sweep never reached the clip.
    """
    levels = []
    for ideal, measured, _ in read_sweep(path):
        for side in (1, -1):
            beyond = side * ideal >= CLIP_DRIVE_V
            if not np.any(beyond):
                raise BlockError(f"{path}: the sweep never drives the output {side * CLIP_DRIVE_V:+g} V")
            plateau = side * measured[beyond]
            if np.ptp(plateau) > CLIP_FLAT_V:
                raise BlockError(f"{path}: the output still moves by {np.ptp(plateau):.3f} V beyond "
                                 f"{side * CLIP_DRIVE_V:+g} V, so it never clips")
            levels.append(float(plateau.mean()))
    return min(levels)


def finish_sweep(folder):
    """Alpha of each OTA and mode, and the input-referred offsets in fast mode."""
    results = {}
    for index, mode in SWEEPS:
        gain, alpha, offset = sweep_figures(Path(folder, f"sweep_{index}_{mode}.txt"))
        print(f"blocks: sweep {index} {mode}: gain {gain:.5f}, alpha {alpha:.4f} /V, output offset {offset * 1e6:.3f} uV")
        results[f"alpha_{index}_{mode}"] = alpha
        results[f"clip_{index}_{mode}"] = clip_level(Path(folder, f"sweep_{index}_{mode}.txt"))
        print(f"blocks: sweep {index} {mode}: clips at {results[f'clip_{index}_{mode}']:.4f} V", flush=True)
        # The feedback network has a noise gain of 2, so half the output offset is the input offset.
        if mode == "fast":
            results[f"offset_{index}_v"] = offset / 2
    return results


def check_edge(figures):
    """Raise if an edge belongs to another clock edge or the offset search ran out of range."""
    for mode in ("fast", "slow"):
        edge = figures[f"edge_{mode}_ts"]
        if not 0 < edge < 0.5:
            raise BlockError(f"the {mode} DAC edge at {edge:g} Ts does not follow its own clock edge")
    offset = figures["comparator_offset_v"]
    if abs(offset) > SEARCH_V:
        raise BlockError(f"the comparator offset search ended at {offset:g} V, the edge of its +-{SEARCH_V:g} V range")


def run_block(name, folder, header, netlist):
    """Run benches/model/NAME.sp at the corner of the header and return its figures."""
    if name not in FIGURES:
        raise BlockError(f"no block run named {name}")
    text = run_deck(name, folder, header, netlist)
    figures = parse_figures(text, FIGURES[name])
    if name == "sweep":
        figures |= finish_sweep(folder)
    if name == "edge":
        check_edge(figures)
    return figures


def characterise(folder, header, netlist, blocks=("ota", "sweep", "noise", "network", "edge")):
    """Every figure of the chosen block runs."""
    figures = {}
    for name in blocks:
        print(f"blocks: running {name}", flush=True)
        start = time.monotonic()
        figures |= run_block(name, folder, header, netlist)
        print(f"blocks: {name} done in {time.monotonic() - start:.1f} s", flush=True)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block characterisation decks at one corner.")
    parser.add_argument("--blocks", default=",".join(FIGURES), help="comma-separated block runs")
    args = parser.parse_args(argv)
    blocks = [name.strip() for name in args.blocks.split(",") if name.strip()]
    try:
        header, netlist, folder = (Path(os.environ[key]) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        print(f"blocks: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        figures = characterise(folder, header, netlist, blocks)
    except (MeasureError, OSError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
