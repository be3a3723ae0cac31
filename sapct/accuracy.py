"""DC offset and gain error"""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from sapct.measure import MeasureError, read_columns, sample_bits
from sapct.post import FULL_SCALE, cycle_means, dac_edge, first_edge, run_value


def smooth_window(count):
    """Sinc-cubed weights of unit sum, centred in a window of count cycles.

    A plain mean of the bitstream over N cycles moves in steps of about 2/N with the loop state at the
    window's ends, and the taper takes those ends out.
    """
    length = (count + 2) // 3
    if length < 8:
        raise MeasureError(f"a window of {count} cycles is too short for a sinc-cubed estimate")
    box = np.ones(length)
    weights = np.convolve(np.convolve(box, box), box)
    padding = count - len(weights)
    weights = np.pad(weights, (padding // 2, padding - padding // 2))
    return weights / weights.sum()


def dc_level(samples):
    """DC level of a bitstream or of per-cycle input means under the smooth window."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise MeasureError("a DC level needs one finite sample a cycle")
    return float(np.dot(smooth_window(len(samples)), samples))


def offset_and_gain(inputs, outputs, least_step=0.1 * FULL_SCALE):
    """Input at zero output and the slope over its ideal value minus one, from two DC levels in volts."""
    (first_input, second_input), (first_output, second_output) = inputs, outputs
    if abs(first_input - second_input) < least_step:
        raise MeasureError(f"the two input levels are {abs(first_input - second_input) * 1e3:.1f} mV apart, "
                           f"less than the {least_step * 1e3:.0f} mV that a slope needs")
    slope = (first_output - second_output) / (first_input - second_input)
    if slope <= 0:
        raise MeasureError(f"the output falls as the input rises (slope {slope:.4f})")
    return first_input - first_output / slope, slope - 1


def window_level(time, bitstream, difference, clock_hz, start, cycles, high):
    """Input and bitstream DC levels in volts over cycles clock periods from start."""
    bits, _ = sample_bits(time, bitstream, clock_hz, start, cycles, high)
    edges = start + np.arange(cycles + 1) / clock_hz
    if edges[-1] > time[-1]:
        raise MeasureError("the record ends inside the last cycle of a window")
    inputs = cycle_means(time, difference, edges, clock_hz)
    return dc_level(inputs), dc_level(bits) * FULL_SCALE


def measure(folder, clock_hz, settle, cycles, high):
    """Offset and gain error from the two DC levels of the accuracy record."""
    ready = run_value(folder, "ready_s")
    step = run_value(folder, "step_s")
    data = read_columns(Path(folder, "bits.txt"), 3)
    time = data[:, 0]

    # end the first window at the last edge before the step
    last = math.floor(step * clock_hz) / clock_hz
    first_start = last - cycles / clock_hz
    released = first_edge(ready, clock_hz) + settle / clock_hz
    if first_start < released - 1e-12:
        raise MeasureError(f"ready rises at {ready * 1e6:.3f} us, too late for {settle} cycles of settling "
                           f"before the first window at {first_start * 1e6:.3f} us")

    # start the second window after its own settling
    second_start = first_edge(step, clock_hz) + settle / clock_hz
    levels = [window_level(time, data[:, 1], data[:, 2], clock_hz, start, cycles, high)
              for start in (first_start, second_start)]
    inputs, outputs = zip(*levels)
    offset, gain_error = offset_and_gain(inputs, outputs)
    for label, (level_input, level_output) in zip(("first", "second"), levels):
        print(f"{label}_input_v = {level_input:.6f}")
        print(f"{label}_output_v = {level_output:.6f}")
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"gain_error_pct = {gain_error * 100:.4f}")

    # time the DAC edge over both windows
    span = round((second_start - first_start) * clock_hz) + cycles
    dac_edge(folder, clock_hz, first_start, span)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clock", type=float, required=True, help="clock frequency in Hz")
    parser.add_argument("--settle", type=int, required=True, help="cycles left out after ready and after the step")
    parser.add_argument("--cycles", type=int, required=True, help="cycles in each level's window")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    high = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        measure(args.folder, args.clock, args.settle, args.cycles, high)
    except (MeasureError, OSError, ValueError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
