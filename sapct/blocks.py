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
FIT_LEAST_V = 1.0
SMALL_SIGNAL_V = 0.5
ONSET_GAIN = 0.9
ONSET_STEP_V = 0.02
ONSET_MARGIN_V = 0.1
CLIP_DRIVE_V = 2.0
CLIP_FLAT_V = 0.04
# the edge deck's binary search reaches about +-84 mV
SEARCH_V = 80e-3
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


SUBCKT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")
INCLUDE = re.compile(r'(?i)^\s*\.include\s+"?([^"\s]+)"?\s*$')


def own_copies(body, netlist, root=None):
    """The deck's lines less each include of a cell file that defines a subcircuit the netlist
    holds, as signoff drops a deck's own copies of its cells."""
    root = Path(root) if root else Path(__file__).resolve().parent.parent
    held = {name.lower() for name in SUBCKT.findall(Path(netlist).read_text())}
    kept = []
    for line in body:
        found = INCLUDE.match(line)
        if found:
            path = Path(found[1]) if Path(found[1]).is_absolute() else root / found[1]
            if not path.exists():
                raise BlockError(f"the deck includes {found[1]}, which does not exist")
            if held & {name.lower() for name in SUBCKT.findall(path.read_text())}:
                continue
        kept.append(line)
    return kept


def compose(deck, header, netlist):
    """The deck's title, the corner's header and the cells, then the deck's own lines."""
    lines = Path(deck).read_text().split("\n")
    title, body = lines[0], own_copies(lines[1:], netlist)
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


def clip_onset(ideal, measured):
    """Smallest drive, on either side, at which the incremental gain falls below ONSET_GAIN of its small-signal value.

    The incremental gain is the secant over ONSET_STEP_V of drive, and the small-signal gain the
    slope of a line fitted within SMALL_SIGNAL_V. None when the gain holds over the whole ramp.
    """
    centre = np.abs(ideal) <= SMALL_SIGNAL_V
    small = np.polyfit(ideal[centre], measured[centre], 1)[0]
    half = ONSET_STEP_V / 2
    drive = ideal[(ideal >= ideal[0] + half) & (ideal <= ideal[-1] - half)]
    gain = (np.interp(drive + half, ideal, measured) - np.interp(drive - half, ideal, measured)) / ONSET_STEP_V
    falling = np.abs(drive[gain < ONSET_GAIN * small])
    return float(falling.min()) if len(falling) else None


def fit_window(ramps):
    """Drive up to which the compression is fitted, and the clip's onset (None when the sweep shows none).

    The fit ends ONSET_MARGIN_V below the earliest onset of either ramp, and at most at FIT_V or the
    span that the supply allows.
    """
    onsets = [onset for ideal, measured, _ in ramps if (onset := clip_onset(ideal, measured)) is not None]
    onset = min(onsets) if onsets else None
    limit = min(FIT_V, *(2 * min(COMMON_MODE, float(supply.min()) - COMMON_MODE) for _, _, supply in ramps))
    if onset is not None:
        limit = min(limit, onset - ONSET_MARGIN_V)
    if limit < FIT_LEAST_V:
        cause = "the supply" if onset is None else f"a clip from {onset:.3f} V"
        raise BlockError(f"the compression fit would end at {limit:.3f} V, short of {FIT_LEAST_V} V, because of {cause}")
    return limit, onset


def sweep_figures(path):
    """Gain, alpha and output offset from one sweep record, fitted below the clip's onset.

    tanh holds the OTA's compression alone, so the fit must end before the clip bends the output.
    clip_level gives the clip itself.
    """
    ramps = read_sweep(path)
    limit, _ = fit_window(ramps)
    fits = []
    for ideal, measured, _ in ramps:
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
        path = Path(folder, f"sweep_{index}_{mode}.txt")
        gain, alpha, offset = sweep_figures(path)
        limit, onset = fit_window(read_sweep(path))
        onset_text = "no clip onset" if onset is None else f"clip onset {onset:.3f} V"
        print(f"blocks: sweep {index} {mode}: fitted to {limit:.3f} V ({onset_text}), gain {gain:.5f}, "
              f"alpha {alpha:.4f} /V, output offset {offset * 1e6:.3f} uV")
        results[f"alpha_{index}_{mode}"] = alpha
        results[f"clip_{index}_{mode}"] = clip_level(path)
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
