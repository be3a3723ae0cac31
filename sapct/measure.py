"""Bitstream measurements for the SAPCT benches."""
import math

import numpy as np


class MeasureError(ValueError):
    """Raised when a record cannot give a trustworthy figure."""


def read_columns(path, columns):
    """Read an ngspice wrdata file as an array of shape (rows, columns)."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != columns:
                raise MeasureError(f"{path}:{number}: expected {columns} columns, found {len(words)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return data


def sample_bits(time, level, clock_hz, start, count, high, phase=0.6):
    """Take one decision a clock cycle, as +1 or -1, at the given phase after each edge."""
    instants = start + (np.arange(count) + phase) / clock_hz
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("the record does not cover the requested cycles")
    values = np.interp(instants, time, level)
    undecided = (values > 0.2 * high) & (values < 0.8 * high)
    if np.any(undecided):
        raise MeasureError(f"{int(undecided.sum())} decisions are between logic levels")
    return np.where(values > 0.5 * high, 1.0, -1.0), instants


def dac_edges(time, difference, clock_hz, start, count, window=0.5):
    """Zero crossings of dp - dn after each sampling edge: seconds after that edge, and +1 or -1.

    Crossings are interpolated between the simulator's own time points, and the sign is that of
    dp - dn after the crossing. A cycle whose decision holds has no crossing. Every crossing in
    the record must fall early in a cycle, at most one a cycle, or the edges cannot be trusted.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    first, last = start, start + count / clock_hz
    if time[0] > first or time[-1] < last:
        raise MeasureError("the record does not cover the requested cycles")

    # every sign change in the span
    inside = np.flatnonzero((time >= first) & (time <= last))
    span = slice(max(inside[0] - 1, 0), inside[-1] + 1)
    t, d = time[span], difference[span]
    t, d = t[d != 0], d[d != 0]
    changes = np.flatnonzero(np.sign(d[1:]) != np.sign(d[:-1]))
    crossings = t[changes] - d[changes] * (t[changes + 1] - t[changes]) / (d[changes + 1] - d[changes])
    direction = np.sign(d[changes + 1])
    kept = (crossings >= first) & (crossings < last)
    crossings, direction = crossings[kept], direction[kept]

    # one crossing at most, early in its cycle
    cycle = np.floor((crossings - first) * clock_hz).astype(int)
    delay = crossings - first - cycle / clock_hz
    late = delay > window / clock_hz
    if np.any(late):
        raise MeasureError(f"{int(late.sum())} DAC edges fall later than {window} Ts after their clock edge")
    if len(np.unique(cycle)) != len(cycle):
        raise MeasureError("a cycle holds more than one DAC edge")
    if np.sum(direction > 0) < 2 or np.sum(direction < 0) < 2:
        raise MeasureError("the record holds fewer than two DAC edges each way")
    return delay, direction


def edge_figures(delay, direction):
    """Mean edge, spread about each direction's own mean, and rising minus falling, in seconds.

    The rising and falling edges differ by a fixed skew that mismatch sets. The spread leaves it
    out, so that it measures how far each edge moves from cycle to cycle.
    """
    rising, falling = delay[direction > 0], delay[direction < 0]
    residual = np.concatenate([rising - rising.mean(), falling - falling.mean()])
    return delay.mean(), math.sqrt(np.mean(residual ** 2)), rising.mean() - falling.mean()


def fit_tone(samples, cycles_per_sample, weights=None):
    """Least-squares fit of a sine of known frequency plus DC; returns amplitude, phase, dc and the fit."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 8:
        raise MeasureError("a tone fit needs at least 8 samples")
    if not 0 < cycles_per_sample < 0.5:
        raise MeasureError("the tone frequency must lie between DC and half the sample rate")
    if weights is not None and np.shape(weights) != samples.shape:
        raise MeasureError(f"{np.size(weights)} weights for {len(samples)} samples")
    angle = 2 * math.pi * cycles_per_sample * np.arange(len(samples))
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    root = np.ones_like(angle) if weights is None else np.sqrt(weights)
    (sine, cosine, dc), *_ = np.linalg.lstsq(basis * root[:, None], samples * root, rcond=None)
    return math.hypot(sine, cosine), math.atan2(cosine, sine), dc, basis @ np.array([sine, cosine, dc])


def tone_gain(bits, inputs, cycles_per_sample, weights=None):
    """Bitstream tone amplitude over input tone amplitude, both in units of full scale, from fits under the same weights."""
    bit_amplitude = fit_tone(bits, cycles_per_sample, weights)[0]
    input_amplitude = fit_tone(inputs, cycles_per_sample, weights)[0]
    if input_amplitude <= 0:
        raise MeasureError("the input carries no tone")
    return bit_amplitude / input_amplitude


def sndr_db(bits, tone_bin, oversampling):
    """In-band SNDR of a coherent record: fit and remove the tone and DC, then integrate the residual.

    The fit is weighted by the analysis window. A plain fit removes the record's own mean, which a
    1-bit record quantises to steps of 2/N, and the Hann window then turns that step into in-band
    power: an ideal loop read 53 dB in one record of three instead of 73 dB.
    """
    bits = np.asarray(bits, dtype=float)
    count = len(bits)
    if count < 4 * oversampling:
        raise MeasureError("the record is too short for the band")
    band = count // (2 * oversampling)
    if not 1 <= tone_bin < band:
        raise MeasureError(f"tone bin {tone_bin} is outside the band of {band} bins")
    # fit under the same Hann window that the residual spectrum uses
    window = np.hanning(count)
    amplitude, _, _, fit = fit_tone(bits, tone_bin / count, window)

    # residual spectrum, scaled to mean-square power
    spectrum = np.abs(np.fft.rfft((bits - fit) * window)) ** 2
    noise = 2 * spectrum[1:band + 1].sum() / (count * np.sum(window ** 2))
    if noise <= 0:
        raise MeasureError("the in-band residual is zero")
    return 10 * math.log10(amplitude ** 2 / 2 / noise)


def segment_sndr(bits, segments, length, tone_bin, oversampling):
    """SNDR of consecutive segments of a record; returns the mean and sample deviation in dB and each reading.

    The tone must be coherent in each segment, so tone_bin is its bin in a segment.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or not np.all(np.isfinite(bits)):
        raise MeasureError("a segmented record must be one row of finite values")
    if segments < 2:
        raise MeasureError("a spread needs at least two segments")
    if len(bits) < segments * length:
        raise MeasureError(f"the record of {len(bits)} cycles is too short for {segments} segments of {length}")
    readings = np.array([sndr_db(bits[k * length:(k + 1) * length], tone_bin, oversampling) for k in range(segments)])
    return float(readings.mean()), float(readings.std(ddof=1)), readings


def harmonics(bits, tone_bin, oversampling, highest=5):
    """Level of each in-band harmonic against the tone, in dBc, from one joint fit.

    DC, the tone and every harmonic up to the highest order that lies in the band are fitted
    together under a Hann window, so the tone's window skirt does not leak into a harmonic.
    Returns {order: dBc} for orders 2 up, and needs at least the third in the band.
    """
    bits = np.asarray(bits, dtype=float)
    count = len(bits)
    if bits.ndim != 1 or count < 4 * oversampling:
        raise MeasureError("the record is too short for the band")
    if not np.all(np.isfinite(bits)):
        raise MeasureError("the record holds a non-finite value")
    band = count // (2 * oversampling)
    orders = [order for order in range(1, highest + 1) if order * tone_bin <= band]
    if tone_bin < 1 or len(orders) < 3:
        raise MeasureError(f"the third harmonic of bin {tone_bin} is outside the band of {band} bins")

    # joint weighted fit of DC and every in-band harmonic
    angle = 2 * math.pi * tone_bin / count * np.arange(count)
    columns = [np.ones(count)]
    for order in orders:
        columns += [np.sin(order * angle), np.cos(order * angle)]
    root = np.sqrt(np.hanning(count))
    terms, *_ = np.linalg.lstsq(np.column_stack(columns) * root[:, None], bits * root, rcond=None)
    amplitudes = np.hypot(terms[1::2], terms[2::2])
    if amplitudes[0] <= 0:
        raise MeasureError("the record carries no tone")
    return {order: 20 * math.log10(max(level, 1e-300) / amplitudes[0])
            for order, level in zip(orders[1:], amplitudes[1:])}


def thd_db(levels):
    """Total harmonic distortion in dBc from the levels of the harmonics in dBc."""
    if not levels:
        raise MeasureError("no harmonics to sum")
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels.values()))
