"""Datasheet plots from a transistor run's bitstream.

Usage: python3 scripts/plots.py RUN_FOLDER OUTPUT.png
RUN_FOLDER is the function bench's run folder, which holds the bitstream.txt its post script wrote.
"""
import sys
from pathlib import Path

import matplotlib
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sapct.measure import sndr_db  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CLOCK_HZ = 10.24e6


def main(folder, output):
    bits = np.loadtxt(Path(folder, "bitstream.txt"), ndmin=1)
    if bits.size < 4096 or not np.all(np.abs(bits) == 1):
        sys.exit("plots: bitstream.txt must hold at least 4096 values of +1 or -1")
    count = len(bits)

    # Hann-windowed spectrum in dB of full scale
    window = np.hanning(count)
    spectrum = np.abs(np.fft.rfft(bits * window)) / (np.sum(window) / 2)
    frequency = np.arange(len(spectrum)) * CLOCK_HZ / count
    level = 20 * np.log10(np.maximum(spectrum, 1e-9))

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.7)
    axes.axvline(80e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Bitstream (dBFS)")
    axes.set_title(f"Transistor bitstream, fast mode, tt, -6 dBFS: SNDR {sndr_db(bits, 5, 64):.1f} dB")
    axes.set_ylim(-140, 5)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
