"""SAPCT error-and-noise model."""
import math
from dataclasses import dataclass, field, replace

import numpy as np
import scipy.linalg

from sapct.measure import MeasureError, sndr_db

FULL_SCALE = 0.8
CLOCK_HZ = {"fast": 10.24e6, "slow": 2.56e6}
OVERSAMPLING = 64


@dataclass(frozen=True)
class Amplifier:
    """One integrator's OTA: DC gain, unity-gain frequency over the clock, compression, clip and offset.

    bandwidth is 2 pi GBW / Fs, the OTA's unity-gain angular frequency in radians a clock period.
    The output is tanh(alpha y) / alpha of its linear value y, so 1/alpha is the level it bends to,
    and it never passes the differential level clip, where the OTA's output stage meets the rails.
    """

    gain: float = math.inf
    bandwidth: float = math.inf
    alpha: float = 0.0
    offset: float = 0.0
    clip: float = math.inf


@dataclass(frozen=True)
class Loop:
    """The loop's coefficients, K = 1/(Fs R C), and the errors of its blocks, in volts differential.

    jitter is the clock's rms edge jitter in seconds, which moves every DAC edge (edge_shifts).
    """

    input: float = 0.170
    dac1: float = 0.170
    resonator: float = 3.27e-3
    coupling: float = 0.246
    dac2: float = 0.078
    delay_zero: float = 0.103
    loop_delay: float = 0.10
    first: Amplifier = field(default_factory=Amplifier)
    second: Amplifier = field(default_factory=Amplifier)
    comparator_offset: float = 0.0
    noise_density: float = 0.0
    clock_hz: float = CLOCK_HZ["fast"]
    full_scale: float = FULL_SCALE
    jitter: float = 0.0
    substeps: int = 4


def compress(level, alpha):
    """Soft limit of an OTA output."""
    return math.tanh(alpha * level) / alpha if alpha > 0 else level


def output(level, amplifier):
    """OTA output of a linear value: compressed, then clipped."""
    return min(max(compress(level, amplifier.alpha), -amplifier.clip), amplifier.clip)


def state_limit(amplifier):
    """Largest linear value whose output is still below the clip."""
    alpha, clip = amplifier.alpha, amplifier.clip
    if not math.isfinite(clip) or alpha * clip >= 1:
        return math.inf
    return math.atanh(alpha * clip) / alpha if alpha > 0 else clip


def integrator_rows(amplifier, total):
    """Leak, rate gain and bandwidth of one active-RC integrator with a one-pole OTA.

    With A(s) = A0 wp / (s + wp) and the resistors' total K into the summing node,
    (1/wu) y'' + (1 + 1/A0 + K/wu) y' + (K/A0) y = sum of K_i v_i. An ideal OTA gives y' = sum K_i v_i.
    """
    leak = total / amplifier.gain if math.isfinite(amplifier.gain) else 0.0
    if not math.isfinite(amplifier.bandwidth):
        return leak, None
    lag = 1 + (1 / amplifier.gain if math.isfinite(amplifier.gain) else 0.0) + total / amplifier.bandwidth
    return leak, lag


def state_space(loop):
    """ds/dt = A s + B w with s = (y1, z1, y2, z2) and w = (u, v, 1, e1, e2).

    y1 and y2 are the linear integrator outputs (y2 across C2 alone) and z1, z2 their rates.
    e1 and e2 are the compression and clip errors, held over a step. The outputs are
    x1 = y1 + e1 and x2 = y2 + delay_zero z2 + e2. For an ideal OTA z follows its rate at once;
    it is then given a bandwidth far above the loop's, which the exact step handles.
    """
    first_total = loop.input + loop.dac1 + loop.resonator
    second_total = loop.coupling + loop.dac2
    leak1, lag1 = integrator_rows(loop.first, first_total)
    leak2, lag2 = integrator_rows(loop.second, second_total)
    wide = 1e5
    band1 = loop.first.bandwidth if lag1 is not None else wide
    band2 = loop.second.bandwidth if lag2 is not None else wide
    lag1 = 1.0 if lag1 is None else lag1
    lag2 = 1.0 if lag2 is None else lag2
    offset1 = -first_total * loop.first.offset
    offset2 = -second_total * loop.second.offset
    delta = loop.delay_zero

    # rates r1, r2 as rows over (y1, z1, y2, z2 | u, v, 1, e1, e2)
    r1 = np.array([0, 0, -loop.resonator, -loop.resonator * delta,
                   loop.input, -loop.dac1, offset1, 0, -loop.resonator])
    r2 = np.array([loop.coupling, 0, 0, 0,
                   0, -loop.dac2, offset2, loop.coupling, 0])

    # leak on each output, lag on each rate
    x1 = np.array([1, 0, 0, 0, 0, 0, 0, 1, 0])
    x2 = np.array([0, 0, 1, delta, 0, 0, 0, 0, 1])
    dz1 = band1 * (r1 - leak1 * x1 - lag1 * np.eye(1, 9, 1)[0])
    dz2 = band2 * (r2 - leak2 * x2 - lag2 * np.eye(1, 9, 3)[0])
    system = np.vstack([np.eye(1, 9, 1)[0], dz1, np.eye(1, 9, 3)[0], dz2])
    return system[:, :4], system[:, 4:]


def discretise(a, b, span):
    """Exact step of the linear part over span clock periods with w held."""
    size, inputs = b.shape
    block = np.zeros((size + inputs, size + inputs))
    block[:size, :size], block[:size, size:] = a, b
    step = scipy.linalg.expm(block * span)
    return step[:size, :size], step[:size, size:]


class Stepper:
    """The loop advanced one clock cycle at a time: early part up to the DAC edge, then the rest."""

    def __init__(self, loop):
        if not 0 < loop.loop_delay < 1:
            raise MeasureError(f"the DAC edge at {loop.loop_delay} Ts lies outside the clock period")
        self.loop = loop
        a, b = state_space(loop)
        self.early = discretise(a, b, loop.loop_delay)
        self.late = discretise(a, b, (1 - loop.loop_delay) / loop.substeps)
        self.state = np.zeros(4)
        self.spans = [loop.loop_delay] + [(1 - loop.loop_delay) / loop.substeps] * loop.substeps
        self.limits = (state_limit(loop.first), state_limit(loop.second))

    def outputs(self):
        """x1 and x2 as the next stage and the comparator see them."""
        y1, _, y2, z2 = self.state
        x1 = output(y1, self.loop.first)
        x2 = output(y2 + self.loop.delay_zero * z2, self.loop.second)
        return x1, x2

    def hold(self):
        """Stop each integrator at its clip, so a clipped OTA winds up no charge beyond it."""
        for position, limit in zip((0, 2), self.limits):
            if abs(self.state[position]) > limit:
                self.state[position] = math.copysign(limit, self.state[position])
                self.state[position + 1] = 0.0

    def cycle(self, start, input_at, old, new, peaks=None, dac_error=0.0):
        """One period from clock edge start; old and new DAC levels, input_at(t) in clock periods.

        dac_error is the DAC level error of this period from a shifted edge (edge_error). Its charge
        is added over the part before the edge, as a level of dac_error / loop_delay.
        """
        time = start
        for part, span in enumerate(self.spans):
            x1, x2 = self.outputs()
            y1, _, y2, z2 = self.state
            errors = (x1 - y1, x2 - y2 - self.loop.delay_zero * z2)
            phi, gamma = self.early if part == 0 else self.late
            level = old + dac_error / span if part == 0 else new
            drive = np.array([input_at(time + span / 2), level, 1.0, *errors])
            self.state = phi @ self.state + gamma @ drive
            self.hold()
            time += span
            if peaks is not None:
                peaks.append((time, *self.outputs()))


    def advance(self, start, span, input_at, level):
        """A part of a period at one DAC level, such as the time from reset release to the first edge."""
        if span <= 0:
            return
        a, b = state_space(self.loop)
        phi, gamma = discretise(a, b, span)
        x1, x2 = self.outputs()
        y1, _, y2, z2 = self.state
        errors = (x1 - y1, x2 - y2 - self.loop.delay_zero * z2)
        self.state = phi @ self.state + gamma @ np.array([input_at(start + span / 2), level, 1.0, *errors])
        self.hold()


    def hold_first(self, x1, level, input_level):
        """Start the first integrator at output x1 with its rate settled, at one input and DAC level."""
        alpha = self.loop.first.alpha
        if (alpha > 0 and abs(alpha * x1) >= 1) or abs(x1) > self.loop.first.clip:
            raise MeasureError(f"x1 = {x1} V lies beyond the first OTA's output range")
        y1 = math.atanh(alpha * x1) / alpha if alpha > 0 else x1
        a, b = state_space(self.loop)
        drive = np.array([input_level, level, 1.0, x1 - y1, 0.0])
        state = np.array([y1, 0.0, 0.0, 0.0])
        # rate where dz1/dt = 0
        self.state = state
        self.state[1] = -(a[1] @ state + b[1] @ drive) / a[1, 1]


def run(loop, input_at, count, seed=1, peaks=None):
    """Closed loop over count cycles; returns the bits (+1 or -1) and x1, x2 at each decision.

    A list given as peaks gains (time, x1, x2) at the end of every part of each period.
    """
    stepper = Stepper(loop)
    noise = noise_sequence(loop, count, seed)
    shifts = edge_shifts(loop, count, seed)
    bits, x1, x2 = np.empty(count), np.empty(count), np.empty(count)
    feedback = loop.full_scale
    for n in range(count):
        x1[n], x2[n] = stepper.outputs()
        bits[n] = 1.0 if x2[n] > loop.comparator_offset else -1.0
        level = loop.full_scale * bits[n]
        stepper.cycle(n, lambda t, n=n: input_at(t) + noise[n], feedback, level, peaks,
                      edge_error(feedback, level, shifts[n], loop.clock_hz))
        feedback = level
    return bits, x1, x2


def noise_sequence(loop, count, seed):
    """Input-referred thermal noise held for a cycle: flat one-sided density N gives variance N Fs / 2."""
    if loop.noise_density < 0:
        raise MeasureError("a noise density cannot be negative")
    if loop.noise_density == 0:
        return np.zeros(count)
    sigma = math.sqrt(loop.noise_density * loop.clock_hz / 2)
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def edge_shifts(loop, count, seed):
    """Shift of each DAC edge in seconds, drawn with the clock's rms jitter.

    The draw is a child stream of the run's seed, so adding jitter leaves the thermal noise as drawn.
    """
    if not math.isfinite(loop.jitter) or loop.jitter < 0:
        raise MeasureError(f"a clock jitter of {loop.jitter} s is not usable")
    if loop.jitter == 0:
        return np.zeros(count)
    stream = np.random.SeedSequence(seed, spawn_key=(1,))
    shifts = np.random.default_rng(stream).normal(0.0, loop.jitter, count)
    if np.max(np.abs(shifts)) * loop.clock_hz >= min(loop.loop_delay, 1 - loop.loop_delay):
        raise MeasureError(f"a clock jitter of {loop.jitter} s moves a DAC edge out of its period")
    return shifts


def edge_error(old, new, shift, clock_hz):
    """DAC level error over one period from an edge that lands shift seconds late.

    The NRZ DAC holds the old level until its edge, so a late edge carries it shift longer and
    each DAC path takes the charge (old - new) shift / Rdac, the charge of a level error of
    e = (old - new) shift Fs held for one period. With bits b and full scale FS that is
    e_n = FS (b_{n-1} - b_n) d_n Fs, white when the shifts d_n are.
    """
    return (old - new) * shift * clock_hz


def edge_error_power(bits, jitter, clock_hz):
    """In-band power of the edge error in units of full scale squared: E[(b_n - b_{n-1})^2] (sigma Fs)^2 / OSR."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or len(bits) < 2 or not np.all(np.abs(bits) == 1):
        raise MeasureError("an edge error needs a bitstream of +1 and -1 values")
    if not math.isfinite(jitter) or jitter < 0:
        raise MeasureError(f"a clock jitter of {jitter} s is not usable")
    return float(np.mean(np.diff(bits) ** 2)) * (jitter * clock_hz) ** 2 / OVERSAMPLING


def replay(loop, input_at, bits, first_level, lead=0.0, x1=0.0):
    """The loop filter driven by a recorded input and bitstream; returns rows of (time, x1, x2).

    Time is in clock periods from the first clock edge. bits[n] is the decision at edge n and
    reaches the DAC loop_delay later. The filter starts lead periods before the first edge, from
    zero or from a given first-integrator output, with the DAC at first_level (+1 or -1) until
    the first decision lands.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or len(bits) == 0 or not np.all(np.abs(bits) == 1):
        raise MeasureError("a replayed bitstream must hold values of +1 or -1 only")
    if abs(first_level) != 1:
        raise MeasureError("the DAC level before the first edge must be +1 or -1")
    stepper = Stepper(loop)
    feedback = loop.full_scale * first_level
    if x1:
        stepper.hold_first(x1, feedback, input_at(-lead))
    trace = [(-lead, *stepper.outputs())]
    stepper.advance(-lead, lead, input_at, feedback)
    trace.append((0.0, *stepper.outputs()))
    for n, bit in enumerate(bits):
        level = loop.full_scale * bit
        stepper.cycle(n, input_at, feedback, level, trace)
        feedback = level
    return np.array(trace)


def tone_input(count, tone_bin, dbfs, full_scale=FULL_SCALE, phase=0.3):
    """A coherent sine over count cycles at the given level, as a function of time in clock periods."""
    amplitude = full_scale * 10 ** (dbfs / 20)
    rate = 2 * math.pi * tone_bin / count
    return lambda t: amplitude * math.sin(rate * t + phase)


def sndr(loop, count=65536, tone_bin=80, dbfs=-6.0, preroll=256, seed=1):
    """In-band SNDR of a coherent record after a pre-roll, read as the transistor record is read."""
    band = count // (2 * OVERSAMPLING)
    if not 1 <= tone_bin < band / 5:
        raise MeasureError(f"tone bin {tone_bin} must lie below a fifth of the band of {band} bins")
    source = tone_input(count, tone_bin, dbfs)
    bits, x1, x2 = run(loop, lambda t: source(t - preroll), preroll + count, seed)
    return sndr_db(bits[preroll:], tone_bin, OVERSAMPLING), bits[preroll:], np.abs(x1).max(), np.abs(x2).max()


def from_blocks(figures, mode):
    """The loop at one corner and mode from the block runs' figures (SI units)."""
    clock = CLOCK_HZ[mode]

    def need(name, positive=True):
        if name not in figures:
            raise MeasureError(f"the block runs gave no {name}")
        value = float(figures[name])
        if not math.isfinite(value) or (positive and value <= 0):
            raise MeasureError(f"block figure {name} = {value} is not usable")
        return value

    def amplifier(index):
        return Amplifier(gain=need(f"a0_{index}_{mode}"),
                         bandwidth=2 * math.pi * need(f"gbw_{index}_{mode}") / clock,
                         alpha=compression(need(f"alpha_{index}_{mode}", positive=False)),
                         offset=need(f"offset_{index}_v", positive=False),
                         clip=need(f"clip_{index}_{mode}"))

    def compression(alpha):
        if alpha < 0:
            raise MeasureError(f"a fitted alpha of {alpha} /V is an expansion, which tanh cannot model")
        return alpha

    c1, c2 = need(f"c1_{mode}"), need(f"c2_{mode}")
    return Loop(input=1 / (clock * need("r_in1") * c1),
                dac1=1 / (clock * need("r_dac1") * c1),
                resonator=1 / (clock * need("r_res") * c1),
                coupling=1 / (clock * need("r_12") * c2),
                dac2=1 / (clock * need("r_dac2") * c2),
                delay_zero=clock * need("r_s") * c2,
                loop_delay=need(f"edge_{mode}_ts"),
                first=amplifier(1), second=amplifier(2),
                comparator_offset=need("comparator_offset_v", positive=False),
                noise_density=need(f"noise_{mode}_v2hz", positive=False),
                clock_hz=clock)

