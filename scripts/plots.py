"""Datasheet plots from transistor runs."""
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sapct.measure import MeasureError, read_columns, sndr_db  # noqa: E402
from sapct.post import BITSTREAM, first_edge, read_bitstream, run_value  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CLOCK_HZ = 10.24e6
FULL_SCALE_V = 0.8
WAKE_LIMIT_S = 4e-6
CM_BAND_V = 0.020
SWING_LIMIT_V = 0.64
SWING_CYCLES = 320


def settled_level(time, level, clock_hz, cycles=32):
    """Mean of a waveform over the last whole clock cycles of its record."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    first = time[-1] - cycles / clock_hz
    if first < time[0]:
        raise MeasureError(f"the record is shorter than {cycles} cycles")
    grid = np.linspace(first, time[-1], 64 * cycles + 1)
    return np.trapezoid(np.interp(grid, time, level), grid) / (time[-1] - first)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)
    print(f"plots: wrote {output} ({Path(output).stat().st_size // 1024} kB)")


def spectrum(folder, output):
    """Bitstream spectrum of the function bench's SNDR record."""
    print(f"plots: reading {Path(folder, BITSTREAM)}")
    bits = read_bitstream(folder, 4096)
    count = len(bits)

    # Hann-windowed spectrum in dB of full scale
    window = np.hanning(count)
    magnitude = np.abs(np.fft.rfft(bits * window)) / (np.sum(window) / 2)
    frequency = np.arange(len(magnitude)) * CLOCK_HZ / count
    level = 20 * np.log10(np.maximum(magnitude, 1e-9))

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.7)
    axes.axvline(80e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Bitstream (dBFS)")
    axes.set_title(f"Transistor bitstream, fast mode, tt, -6 dBFS: SNDR {sndr_db(bits, 5, 64):.1f} dB")
    axes.set_ylim(-140, 5)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, output)


def wakeup(folder, output, span_us=10.0):
    """Enable, ready, bitstream and both integrators' outputs after enable."""
    path = Path(folder, "wake.txt")
    print(f"plots: reading {path}")
    data = read_columns(path, 7)
    enable = run_value(folder, "enable_s")
    ready = run_value(folder, "t_ready")
    wake_us = run_value(folder, "wake_time_us", "post.log")
    convert_us = run_value(folder, "convert_time_us", "post.log")
    if data[-1, 0] < enable + WAKE_LIMIT_S + 32 / CLOCK_HZ:
        raise MeasureError("the record ends before the settling window")
    time_us = (data[:, 0] - enable) * 1e6
    window_us = (first_edge(enable + WAKE_LIMIT_S, CLOCK_HZ) - enable) * 1e6

    # stack the logic traces, one unit each
    high = data[:, 1].max()
    logic = {
        "en": (time_us >= 0).astype(float),
        "ready": (data[:, 0] >= ready).astype(float),
        "bs": data[:, 1] / high,
    }

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 3.6), dpi=100, sharex=True,
                                gridspec_kw={"height_ratios": [1, 1.3, 1.3]})
    for offset, (name, trace) in enumerate(reversed(logic.items())):
        axes[0].plot(time_us, trace * 0.8 + 1.2 * offset, linewidth=0.6, color="black")
    axes[0].set_yticks([1.2 * k + 0.4 for k in range(3)])
    axes[0].set_yticklabels(list(reversed(logic)))
    axes[0].set_ylim(-0.2, 3.4)

    # draw common modes and settled bands
    colours = ("tab:blue", "tab:orange")
    for k, (first, second) in enumerate(((3, 4), (5, 6))):
        mode = (data[:, first] + data[:, second]) / 2
        settled = settled_level(data[:, 0], mode, CLOCK_HZ)
        axes[1].plot(time_us, mode, linewidth=0.7, color=colours[k], label=f"x{k + 1} common mode")
        axes[1].axhspan(settled - CM_BAND_V, settled + CM_BAND_V, color=colours[k], alpha=0.3, linewidth=0,
                        label=f"x{k + 1} settled ±20 mV")
        axes[2].plot(time_us, data[:, first] - data[:, second], linewidth=0.7, color=colours[k],
                     label=f"x{k + 1} differential")
    axes[1].set_ylabel("CM (V)")
    axes[2].set_ylabel("Diff. (V)")
    axes[2].set_xlabel("Time from enable (us)")

    # mark the converting edge, the limit and the bitstream window
    for panel in axes:
        panel.axvline(convert_us, color="tab:green", linestyle="--", linewidth=0.8)
        panel.axvline(WAKE_LIMIT_S * 1e6, color="red", linestyle="--", linewidth=0.8)
        panel.axvline(window_us, color="grey", linestyle=":", linewidth=0.9)
        panel.grid(True, linewidth=0.3)
        panel.tick_params(labelsize=7)
    axes[1].legend(fontsize=6, loc="upper right")
    axes[2].legend(fontsize=6, loc="upper right")
    axes[2].set_xlim(time_us[0], span_us)
    axes[1].annotate("4 us limit", (WAKE_LIMIT_S * 1e6, 0.02), xycoords=("data", "axes fraction"),
                     xytext=(-3, 0), textcoords="offset points", ha="right", fontsize=6, color="red")
    axes[1].annotate("converts", (convert_us, 0.02), xycoords=("data", "axes fraction"),
                     xytext=(3, 0), textcoords="offset points", fontsize=6, color="tab:green")
    axes[2].annotate("bitstream window", (window_us, 0.04), xycoords=("data", "axes fraction"),
                     xytext=(3, 0), textcoords="offset points", fontsize=6, color="grey")
    axes[1].yaxis.label.set_size(7)
    axes[2].yaxis.label.set_size(7)
    axes[2].xaxis.label.set_size(7)
    axes[0].set_title(f"Transistor wake-up, fast mode, tt, -6 dBFS DC: converts {convert_us:.2f} us "
                      f"after enable, CM settled at {wake_us:.2f} us", fontsize=8)
    save(figure, output)


def swing(folder, output):
    """Both integrators' differential outputs over the swing window against the input."""
    path = Path(folder, "swing.txt")
    print(f"plots: reading {path}")
    outputs = read_columns(path, 3)
    inputs = read_columns(Path(folder, "bits.txt"), 3)
    start = run_value(folder, "window_start_s")
    peaks = [run_value(folder, f"x{k}_peak_v") for k in (1, 2)]
    stop = start + SWING_CYCLES / CLOCK_HZ
    for record in (outputs, inputs):
        if record[0, 0] > start or record[-1, 0] < stop:
            raise MeasureError("the record does not cover the swing window")

    # convert the window to clock cycles
    inside = (outputs[:, 0] >= start) & (outputs[:, 0] <= stop)
    cycles = (outputs[inside, 0] - start) * CLOCK_HZ
    near = (inputs[:, 0] >= start) & (inputs[:, 0] <= stop)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot((inputs[near, 0] - start) * CLOCK_HZ, inputs[near, 2] / 2, color="grey", linewidth=0.8,
              label="input / 2")
    axes.plot(cycles, outputs[inside, 1], color="tab:blue", linewidth=0.6, label="x1 differential")
    axes.plot(cycles, outputs[inside, 2], color="tab:orange", linewidth=0.6, label="x2 differential")
    for limit in (SWING_LIMIT_V, -SWING_LIMIT_V):
        axes.axhline(limit, color="red", linestyle="--", linewidth=0.8)
    axes.annotate("0.64 V design swing", (2, SWING_LIMIT_V), xytext=(0, -9), textcoords="offset points",
                  fontsize=7, color="red")
    axes.set_xlim(0, SWING_CYCLES)
    axes.set_ylim(-0.8, 0.8)
    axes.set_xlabel("Clock cycles from the start of the window")
    axes.set_ylabel("Voltage (V)")
    axes.set_title(f"Transistor integrator swing, fast mode, tt, 60 kHz input at -3 dBFS: "
                   f"peaks x1 {peaks[0]:.3f} V, x2 {peaks[1]:.3f} V", fontsize=8)
    axes.legend(fontsize=7, loc="lower right", ncol=3)
    axes.grid(True, linewidth=0.3)
    save(figure, output)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    plots = {"spectrum": spectrum, "wakeup": wakeup, "swing": swing}

    # keep the plain two-argument form for the spectrum
    if len(argv) == 2 and argv[0] not in plots:
        argv.insert(0, "spectrum")
    parser = argparse.ArgumentParser(description="Draw a datasheet plot from a transistor run folder.")
    parser.add_argument("plot", choices=plots, help="spectrum (function bench), wakeup or swing (swing_fast bench)")
    parser.add_argument("folder", help="the bench's run folder")
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args(argv)
    try:
        plots[args.plot](args.folder, args.output)
    except (MeasureError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
