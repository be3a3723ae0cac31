"""Figures that the SAPCT decks cannot take with meas, from the data they write."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from sapct.measure import (MeasureError, dac_edges, edge_figures, harmonics, read_columns, sample_bits, sndr_db,
                           thd_db, tone_gain)

FULL_SCALE = 0.8
BITSTREAM = "bitstream.txt"


def run_value(folder, name, log_name="run.log"):
    """A figure that the deck (or its post script, in post.log) printed, as name = number."""
    log = Path(folder, log_name)
    if not log.exists():
        raise MeasureError(f"{log} is missing")
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log.read_text(), re.M)
    if not found:
        raise MeasureError(f"{log_name} holds no {name}")
    return float(found[-1])


def log_figures(folder, log_name="run.log"):
    """Every name = value line of a log, as (name, value text) pairs in the order printed."""
    log = Path(folder, log_name)
    if not log.exists():
        raise MeasureError(f"{log} is missing")
    return re.findall(r"^(\w+)\s*=\s*(\S+)", log.read_text(), re.M)


def write_bitstream(folder, bits):
    np.savetxt(Path(folder, BITSTREAM), bits, fmt="%d")


def read_bitstream(folder, minimum):
    """The decisions that function or linearity saved, each +1 or -1, at least minimum of them."""
    path = Path(folder, BITSTREAM)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    bits = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        word = line.strip()
        if not word:
            continue
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a decision in {word!r}") from None
        if value not in (1, -1):
            raise MeasureError(f"{path}:{number}: {word} is neither +1 nor -1")
        bits.append(value)
    if len(bits) < minimum:
        raise MeasureError(f"{path} holds {len(bits)} decisions, fewer than {minimum}")
    return np.array(bits)


def first_edge(time_s, clock_hz):
    """The first clock edge at or after a time, since the bench clock rises at whole periods."""
    return math.ceil(time_s * clock_hz - 1e-6) / clock_hz


def dac_edge(folder, clock_hz, start, cycles):
    """Mean, spread and rise-fall skew of the DAC edge over the window, from the record of dp - dn."""
    data = read_columns(Path(folder, "dac.txt"), 2)
    mean, spread, skew = edge_figures(*dac_edges(data[:, 0], data[:, 1], clock_hz, start, cycles))
    print(f"dac_edge_mean_ts = {mean * clock_hz:.5f}")
    print(f"dac_edge_spread_ps = {spread * 1e12:.3f}")
    print(f"dac_edge_skew_ps = {skew * 1e12:.3f}")


def swing(folder, clock_hz, tone_hz, cycles, high):
    """Tone gain of the bitstream over the swing record."""
    start = first_edge(run_value(folder, "window_start_s"), clock_hz)
    data = read_columns(Path(folder, "bits.txt"), 3)
    bits, instants = sample_bits(data[:, 0], data[:, 1], clock_hz, start, cycles, high)
    inputs = np.interp(instants - 0.6 / clock_hz, data[:, 0], data[:, 2]) / FULL_SCALE

    # Fit under a Hann window, because a plain fit weighs the decisions at the record's ends fully,
    # and on the ideal loop it then reads 0.979 to 1.017 over 320-cycle windows of one record.
    print(f"tone_gain = {tone_gain(bits, inputs, tone_hz / clock_hz, np.hanning(cycles)):.5f}")
    dac_edge(folder, clock_hz, start, cycles)


def coherent_bits(folder, clock_hz, cycles, high):
    """Decisions of the coherent record from its window start, saved as the bitstream; returns them and the start."""
    start = first_edge(run_value(folder, "window_start_s"), clock_hz)
    data = read_columns(Path(folder, "bits.txt"), 2)
    bits, _ = sample_bits(data[:, 0], data[:, 1], clock_hz, start, cycles, high)
    write_bitstream(folder, bits)
    return bits, start


def function(folder, clock_hz, tone_bin, cycles, high):
    """SNDR of the coherent record."""
    bits, start = coherent_bits(folder, clock_hz, cycles, high)
    print(f"sndr_db = {sndr_db(bits, tone_bin, 64):.2f}")
    dac_edge(folder, clock_hz, start, cycles)


def linearity(folder, clock_hz, tone_bin, cycles, high):
    """Harmonics, THD and SNDR of the coherent record."""
    bits, start = coherent_bits(folder, clock_hz, cycles, high)
    levels = harmonics(bits, tone_bin, 64)
    for order, level in levels.items():
        print(f"hd{order}_dbc = {level:.2f}")
    print(f"thd_dbc = {thd_db(levels):.2f}")
    print(f"sndr_db = {sndr_db(bits, tone_bin, 64):.2f}")
    dac_edge(folder, clock_hz, start, cycles)


def cycle_means(time, level, edges, clock_hz):
    """Mean of a trace over each clock cycle between the given edges."""
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (level[1:] + level[:-1]) / 2)])
    return np.diff(np.interp(edges, time, cumulative)) * clock_hz


def rising_crossing(time, level, threshold):
    """The first rising crossing of a threshold, interpolated between points."""
    rises = np.flatnonzero((level[:-1] < threshold) & (level[1:] >= threshold))
    if not len(rises):
        return None
    k = rises[0]
    return time[k] + (threshold - level[k]) * (time[k + 1] - time[k]) / (level[k + 1] - level[k])


def read_reset(folder, time):
    """The reference midpoint and ready record, on the time points of the wake record."""
    path = Path(folder, "reset.txt")
    if not path.exists():
        raise MeasureError(f"{path} is missing, so the deck wrote no vcm and ready record")
    data = read_columns(path, 3)
    if len(data) != len(time) or np.any(np.abs(data[:, 0] - time) > 1e-12):
        raise MeasureError(f"{path} is not on the time points of wake.txt")
    return data


def sliding_mean(values, length):
    """Mean of every run of length consecutive values."""
    total = np.concatenate([[0.0], np.cumsum(values)])
    return (total[length:] - total[:-length]) / length


def converting_edge(time, data, clock_hz, earliest, cycles, high, mean_limit=0.02, peak_limit=0.64):
    """The first clock edge at or after earliest whose next cycles convert: bitstream mean within
    mean_limit of full scale of the input, and both integrator outputs within peak_limit.

    data holds the wake record's columns: bitstream, input, x1p, x1n, x2p and x2n. Raises when no
    window that the record holds meets both.
    """
    start = first_edge(earliest, clock_hz)
    count = int(math.floor((time[-1] - start) * clock_hz - 0.6)) + 1
    if count < cycles:
        raise MeasureError(f"the record ends {count} cycles after {start * 1e6:.4f} us, short of one window of {cycles}")

    # decisions and input at each sampling instant
    bits, instants = sample_bits(time, data[:, 0], clock_hz, start, count, high)
    inputs = np.interp(instants, time, data[:, 1]) / FULL_SCALE

    # largest differential output in each cycle
    edges = start + np.arange(count + 1) / clock_hz
    outputs = np.maximum(np.abs(data[:, 2] - data[:, 3]), np.abs(data[:, 4] - data[:, 5]))
    index = np.searchsorted(time, edges)
    peaks = np.array([outputs[max(first - 1, 0):last + 1].max() for first, last in zip(index[:-1], index[1:])])

    # every window of the given length
    errors = np.abs(sliding_mean(bits, cycles) - sliding_mean(inputs, cycles))
    windows = np.lib.stride_tricks.sliding_window_view(peaks, cycles).max(axis=1)
    meeting = np.flatnonzero((errors <= mean_limit) & (windows <= peak_limit))
    if not len(meeting):
        raise MeasureError(f"no window of {cycles} cycles from {start * 1e6:.4f} us to the end of the record converts "
                           f"(smallest mean error {errors.min() * 100:.3f}% of full scale)")
    return edges[meeting[0]]


def wakeup(folder, clock_hz, cycles, high, limit_s=4e-6, band_v=0.020, vcm_after_s=1e-6):
    """Common-mode settling after enable, the reset state when ready rises, and the bitstream mean after it."""
    enable = run_value(folder, "enable_s")
    data = read_columns(Path(folder, "wake.txt"), 7)
    time = data[:, 0]

    # cycle-averaged output common modes
    edges = np.arange(time[0], time[-1], 1 / clock_hz)
    if len(edges) < cycles + 16:
        raise MeasureError("the record is too short for the settling window")
    reset = read_reset(folder, time)
    levels = [(data[:, first] + data[:, second]) / 2 for first, second in ((3, 4), (5, 6))]
    modes = [cycle_means(time, level, edges, clock_hz) for level in levels]
    centres = edges[:-1] + 0.5 / clock_hz

    # settled value from the last 32 cycles, settling time from the last excursion
    after = centres > enable
    wake, error = 0.0, 0.0
    settled_modes = []
    for mode in modes:
        settled = mode[-32:].mean()
        settled_modes.append(settled)
        outside = np.flatnonzero(after & (np.abs(mode - settled) > band_v))
        if len(outside):
            wake = max(wake, centres[outside[-1]] + 0.5 / clock_hz - enable)
        late = after & (centres >= enable + limit_s)
        error = max(error, np.abs(mode[late] - settled).max())

    # compare vcm with its settled value
    vcm_settled = cycle_means(time, reset[:, 1], edges, clock_hz)[-32:].mean()
    window = time >= enable + vcm_after_s
    if not window.any():
        raise MeasureError("the record ends before the vcm window")
    vcm_error = np.abs(reset[window, 1] - vcm_settled).max()

    # take both common modes when ready rises
    # The clock is stopped until ready, so the common mode there is the instantaneous one.
    ready = rising_crossing(time, reset[:, 2], high / 2)
    if ready is None:
        raise MeasureError("ready never rises in the record")
    if ready < enable:
        raise MeasureError(f"ready rises at {ready * 1e6:.4f} us, before enable")
    ready_error = max(abs(np.interp(ready, time, level) - settled)
                      for level, settled in zip(levels, settled_modes))

    # bitstream mean against the input over the cycles after the limit
    start = first_edge(enable + limit_s, clock_hz)
    bits, instants = sample_bits(time, data[:, 1], clock_hz, start, cycles, high)
    target = np.interp(instants, time, data[:, 2]).mean() / FULL_SCALE
    print(f"wake_time_us = {wake * 1e6:.4f}")
    print(f"cm_error_mv = {error * 1e3:.3f}")
    print(f"mean_error_pct = {abs(bits.mean() - target) * 100:.3f}")
    print(f"vcm_settled_v = {vcm_settled:.5f}")
    print(f"vcm_error_mv = {vcm_error * 1e3:.3f}")
    print(f"ready_time_us = {(ready - enable) * 1e6:.4f}")
    print(f"ready_cm_error_mv = {ready_error * 1e3:.3f}")

    # first edge from which the loop converts
    # It waits for ready and for both common modes, then for a window that meets the wake-up rows.
    converting = converting_edge(time, data[:, 1:], clock_hz, max(ready, enable + wake), cycles, high)
    print(f"convert_time_us = {(converting - enable) * 1e6:.4f}")

    # DAC edges from the cycle after that edge to the end of the late window
    # The first edge after release starts the delay line from the level it held in reset, and
    # lands about 0.1 ns later than the rest at tt, so the spread starts one cycle later.
    first = min(converting + 1 / clock_hz, start)
    dac_edge(folder, clock_hz, first, round((start - first) * clock_hz) + cycles)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["swing", "function", "linearity", "wakeup"])
    parser.add_argument("--clock", type=float, required=True, help="clock frequency in Hz")
    parser.add_argument("--tone", type=float, help="tone frequency in Hz (swing)")
    parser.add_argument("--bin", type=int, help="tone bin (function, linearity)")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    high = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        if args.bench == "swing":
            swing(args.folder, args.clock, args.tone, args.cycles, high)
        elif args.bench == "function":
            function(args.folder, args.clock, args.bin, args.cycles, high)
        elif args.bench == "linearity":
            linearity(args.folder, args.clock, args.bin, args.cycles, high)
        else:
            wakeup(args.folder, args.clock, args.cycles, high)
    except (MeasureError, OSError, ValueError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
