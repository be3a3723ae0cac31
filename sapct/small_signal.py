"""Spurs and dynamic range of the bitstream."""
import math
from dataclasses import dataclass

import numpy as np

from sapct.measure import MeasureError

# Spur search
# The lowest bin searched is 3, because the Hann lobe of the record's DC reaches bin 2. A tone's
# level is the power of its lobe, the peak bin and two on each side, so it reads the same between bins.
FIRST_BIN = 3
LOBE = 2
FLOOR_REACH = 16


@dataclass(frozen=True)
class Spur:
    level_dbfs: float
    frequency_hz: float
    bin: float
    floor_dbfs: float
    prominence_db: float


def bin_powers(bits):
    """Mean-square power of each bin under a Hann window, after the windowed mean is removed.

    A full-scale sine (amplitude 1) sums to 0.5 over its lobe, so 10 log10(2 P) reads dBFS.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or len(bits) < 64:
        raise MeasureError("a spur search needs one row of at least 64 decisions")
    if not np.all(np.isfinite(bits)):
        raise MeasureError("the record holds a non-finite value")
    window = np.hanning(len(bits))
    centred = bits - np.sum(window * bits) / np.sum(window)
    spectrum = np.abs(np.fft.rfft(centred * window)) ** 2
    return 2 * spectrum / (len(bits) * np.sum(window ** 2))


def dbfs(power):
    return 10 * math.log10(max(2 * power, 1e-30))


def largest_spur(bits, oversampling, clock_hz):
    """The largest in-band bin from bin 3 to the band edge, its lobe level, frequency and local floor.

    The frequency is the power centroid of the lobe. The floor is the median bin power of the
    16 bins each side, less the spur's own lobe, and the prominence is the peak bin over that median.
    That reach keeps an idle tone's skirt, which the thermal noise spreads over a few bins, out of the median.
    """
    if clock_hz <= 0 or oversampling < 1:
        raise MeasureError("the clock and oversampling ratio must be positive")
    power = bin_powers(bits)
    count = len(bits)
    band = count // (2 * oversampling)
    if band < FIRST_BIN + 2 * FLOOR_REACH:
        raise MeasureError(f"a band of {band} bins is too narrow for a spur search")

    # largest bin in the band
    peak = FIRST_BIN + int(np.argmax(power[FIRST_BIN:band + 1]))
    lobe = np.arange(max(peak - LOBE, 1), min(peak + LOBE, len(power) - 1) + 1)
    lobe_power = float(power[lobe].sum())
    centre = float(np.sum(lobe * power[lobe]) / lobe_power) if lobe_power > 0 else float(peak)

    # median of the neighbours outside the lobe
    near = [k for k in range(peak - FLOOR_REACH, peak + FLOOR_REACH + 1)
            if FIRST_BIN <= k <= band and abs(k - peak) > LOBE]
    floor = float(np.median(power[near]))
    if floor <= 0:
        raise MeasureError("the in-band floor around the spur is zero")
    return Spur(level_dbfs=dbfs(lobe_power), frequency_hz=centre * clock_hz / count, bin=centre,
                floor_dbfs=dbfs(floor), prominence_db=10 * math.log10(power[peak] / floor))


def loudest(spurs):
    """Index of the spur with the highest level."""
    if not spurs:
        raise MeasureError("no spurs to compare")
    levels = [spur.level_dbfs for spur in spurs]
    if not all(math.isfinite(level) for level in levels):
        raise MeasureError("a spur level is not a number")
    return int(np.argmax(levels))


def dynamic_range(levels_dbfs, sndr_db):
    """Full scale over the input at which SNDR falls to 0 dB, in dB, read by linear interpolation.

    The crossing taken is the lowest level above which every SNDR is positive, so a dip below 0 dB
    at a higher level (an idle tone) sets the figure. Levels may come in any order.
    """
    levels = np.asarray(levels_dbfs, dtype=float)
    readings = np.asarray(sndr_db, dtype=float)
    if levels.ndim != 1 or levels.shape != readings.shape or len(levels) < 2:
        raise MeasureError("dynamic range needs at least two levels, each with one SNDR")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(readings))):
        raise MeasureError("a level or SNDR is not a number")
    if len(np.unique(levels)) != len(levels):
        raise MeasureError("a level is given twice")
    order = np.argsort(levels)
    levels, readings = levels[order], readings[order]

    # walk down from the top level to the first reading at or below 0 dB
    if readings[-1] <= 0:
        raise MeasureError("the SNDR at the highest level is not above 0 dB")
    below = np.flatnonzero(readings <= 0)
    if not len(below):
        raise MeasureError(f"the SNDR stays above 0 dB down to {levels[0]:g} dBFS, so the sweep is too short")
    low = below[-1]
    high = low + 1
    crossing = levels[low] + (0 - readings[low]) * (levels[high] - levels[low]) / (readings[high] - readings[low])
    return -float(crossing)


def tone_inputs(spurs, inputs, threshold_db):
    """The inputs whose spur stands at least threshold_db above its floor."""
    if len(spurs) != len(inputs):
        raise MeasureError("spurs and inputs differ in number")
    return [value for value, spur in zip(inputs, spurs) if spur.prominence_db >= threshold_db]
