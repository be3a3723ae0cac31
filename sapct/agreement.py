"""Agreement bench: the model's loop filter replaying the transistor swing run."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from sapct import blocks, model
from sapct.measure import MeasureError, dac_edges, read_columns, sample_bits
from sapct.post import run_value

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "swing_fast.sp"
CLOCK_HZ = model.CLOCK_HZ["fast"]
PREROLL = 64
CYCLES = 320


def swing_error_pct(first, second):
    """Difference of two peaks over their mean, so the figure is the same in either order."""
    if not (first > 0 and second > 0):
        raise MeasureError(f"peaks {first} and {second} must both be positive")
    return 100 * abs(first - second) / ((first + second) / 2)


def transistor_deck(header, netlist):
    """The swing_fast deck as signoff composes it, with its project includes made absolute."""
    lines = DECK.read_text().splitlines()
    body = []
    for line in blocks.own_copies(lines[1:], netlist):
        found = re.match(r"\.include\s+(\S+)", line, re.I)
        if found and not Path(found.group(1)).is_absolute():
            line = f".include {ROOT / found.group(1)}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


def run_transistors(folder, header, netlist):
    """The whole modulator over the swing window, in its own folder."""
    print("agreement: transistor swing run", flush=True)
    log = blocks.run_text("swing_fast", transistor_deck(header, netlist), folder, minutes=30)
    (folder / "run.log").write_text(log)


def replayed_peak(loop, folder, high):
    """First integrator peak of the model's filter over the window, and the transistors' own.

    The replay starts at the last clock edge before the window from the transistors' own x1, so
    the start-up before the window, which an integrator never forgets, stays out of the figure.
    The resonator path takes the transistors' own x2. An open replay of the second integrator
    walks away from the record, because x2 is the quantizer input that only the closed loop holds
    near zero: a 5% coefficient error took it to 0.44 V against 0.14 V, and through the resonator
    it doubled the first integrator's error.
    """
    window = run_value(folder, "window_start_s")
    measured = run_value(folder, "x1_peak_v")
    record = read_columns(Path(folder, "bits.txt"), 3)
    drive = read_columns(Path(folder, "dac.txt"), 2)
    swing = read_columns(Path(folder, "swing.txt"), 3)
    time, level, inputs = record[:, 0], record[:, 1], record[:, 2]

    # decisions from the last clock edge before the window to its end
    first = math.floor(window * CLOCK_HZ + 1e-6) / CLOCK_HZ
    count = math.ceil((window - first) * CLOCK_HZ + CYCLES) + 1
    bits, instants = sample_bits(time, level, CLOCK_HZ, first, count, high)
    edges = instants - 0.6 / CLOCK_HZ

    # DAC polarity and the record's own edge time
    after = np.sign(np.interp(instants, drive[:, 0], drive[:, 1]))
    if not (np.all(after == bits) or np.all(after == -bits)):
        raise MeasureError("the DAC drive does not follow the bitstream in every cycle")
    polarity = after[0] * bits[0]
    before = np.sign(np.interp(first - 0.02 / CLOCK_HZ, drive[:, 0], drive[:, 1])) * polarity
    delay, _ = dac_edges(drive[:, 0], drive[:, 1], CLOCK_HZ, first, count)
    edge = float(delay.mean() * CLOCK_HZ)

    # x2 polarity from the decisions it made about the comparator's trip point
    x2_at = np.interp(edges, swing[:, 0], swing[:, 2])
    agree = {sign: np.mean(np.where(sign * x2_at > loop.comparator_offset, 1.0, -1.0) == bits) for sign in (1.0, -1.0)}
    x2_sign = max(agree, key=agree.get)
    if agree[x2_sign] < 0.9:
        raise MeasureError(f"x2 agrees with only {agree[x2_sign]:.0%} of the decisions in either polarity")

    # x1 polarity from its steps against the input less the DAC
    x1_edges = np.interp(edges, swing[:, 0], swing[:, 1])
    drive_in = np.interp(edges, time, inputs)[:-1] - loop.full_scale * bits[:-1]
    correlation = np.corrcoef(np.diff(x1_edges), drive_in)[0, 1]
    if not abs(correlation) > 0.5:
        raise MeasureError(f"x1 steps follow the input less the DAC with a correlation of only {correlation:.2f}")
    x1_sign = math.copysign(1.0, correlation)

    # resonator path as part of the input, times in clock periods from the first edge
    share = loop.resonator / loop.input
    loop = model.replace(loop, resonator=0.0, loop_delay=edge)

    def input_at(t):
        at = first + t / CLOCK_HZ
        return float(np.interp(at, time, inputs) - share * x2_sign * np.interp(at, swing[:, 0], swing[:, 2]))

    trace = model.replay(loop, input_at, bits, before, x1=x1_sign * x1_edges[0])
    start = (window - first) * CLOCK_HZ
    inside = (trace[:, 0] >= start) & (trace[:, 0] <= start + CYCLES)
    return float(np.abs(trace[inside, 1]).max()), measured, edge


def main():
    high = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        folder, header, netlist = (Path(os.environ[name])
                                   for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        print(f"agreement: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        figures = blocks.characterise(folder, header, netlist, blocks=("ota", "sweep", "network", "edge"))

        # transistors are silent in transient, so the replay is too
        figures.update({"noise_fast_v2hz": 0.0, "noise_slow_v2hz": 0.0})
        loop = model.from_blocks(figures, "fast")
        run_transistors(folder / "swing", header, netlist)
        replayed, measured, edge = replayed_peak(loop, folder / "swing", high)
        print(f"edge_record_ts = {edge:.5f}")
        print(f"x1_peak_model_v = {replayed:.5f}")
        print(f"x1_peak_transistors_v = {measured:.5f}")
        print(f"swing_error_pct = {swing_error_pct(replayed, measured):.3f}")
    except (MeasureError, OSError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
