"""Tests of the error-and-noise model."""
import math

import numpy as np
import pytest

from sapct import loop as idealised
from sapct import model
from sapct.measure import MeasureError, sndr_db

AMPLITUDE = 0.8 * 10 ** (-6 / 20)


def held_tone(count, tone_bin, preroll):
    samples = AMPLITUDE * np.sin(2 * math.pi * tone_bin / count * (np.arange(count + preroll) - preroll) + 0.3)
    return samples, lambda t: samples[int(math.floor(t))]


def test_ideal_blocks_give_the_idealised_loop_bit_for_bit():
    print("model: ideal blocks against the idealised loop")
    samples, source = held_tone(4096, 5, 256)
    reference, x1_reference, _ = idealised.simulate(idealised.Coefficients(), samples)
    bits, x1, _ = model.run(model.Loop(), source, len(samples))
    assert np.array_equal(bits, reference)
    assert np.max(np.abs(x1 - x1_reference)) < 1e-4
    assert sndr_db(bits[256:], 5, 64) == pytest.approx(sndr_db(reference[256:], 5, 64), abs=1e-9)


def test_short_record_agrees_with_the_long_one():
    print("model: 4096-cycle reading against the 65,536-cycle reading")
    long_reading = model.sndr(model.Loop(), count=65536, tone_bin=80)[0]
    short_reading = model.sndr(model.Loop(), count=4096, tone_bin=5)[0]
    assert abs(long_reading - short_reading) < 2
    assert long_reading > 70


def test_known_noise_density_lowers_the_sndr_as_expected():
    print("model: a known input noise density")
    loop = model.Loop()
    clean = model.sndr(loop, count=16384, tone_bin=21)[0]
    signal = AMPLITUDE ** 2 / 2
    quantisation = signal / 10 ** (clean / 10)
    band = loop.clock_hz / (2 * model.OVERSAMPLING)
    density = 10 * quantisation / band
    noisy = model.sndr(model.replace(loop, noise_density=density), count=16384, tone_bin=21)[0]
    expected = 10 * math.log10(signal / (quantisation + density * band))
    assert noisy == pytest.approx(expected, abs=1.0)
    assert clean - noisy > 9


def integrator_settles_to(gain):
    loop = model.Loop(resonator=0.0, coupling=0.0, first=model.Amplifier(gain=gain))
    stepper = model.Stepper(loop)
    for n in range(20000):
        stepper.cycle(n, lambda t: 0.01, 0.0, 0.0)
    return stepper.outputs()[0]


def test_finite_gain_sets_the_integrator_dc_level():
    print("model: DC gain of the first integrator")
    # kin u A0 / (kin + kd1) with the DAC held at zero
    assert integrator_settles_to(100.0) == pytest.approx(0.5, rel=0.01)
    assert integrator_settles_to(50.0) == pytest.approx(0.25, rel=0.01)


def test_bandwidth_delays_the_integrator_ramp():
    print("model: OTA bandwidth as a lag")
    bandwidth = 2.0
    loop = model.Loop(resonator=0.0, coupling=0.0, first=model.Amplifier(bandwidth=bandwidth), substeps=20)
    stepper = model.Stepper(loop)
    for n in range(40):
        stepper.cycle(n, lambda t: 0.1, 0.0, 0.0)
    rate = 0.170 * 0.1
    total = 0.170 * 2
    # slope r / (1 + K/wu), reached after 1 / (wu + K)
    lag = 1 + total / bandwidth
    assert stepper.outputs()[0] == pytest.approx(rate / lag * (40 - 1 / (bandwidth * lag)), rel=1e-3)


def test_compression_limits_the_output():
    print("model: tanh compression")
    assert model.compress(0.1, 2.0) == pytest.approx(math.tanh(0.2) / 2)
    assert model.compress(-5.0, 2.0) == pytest.approx(-0.5, rel=1e-4)
    assert model.compress(0.3, 0.0) == 0.3


def figures():
    values = {"r_in1": 160e3, "r_dac1": 160e3, "r_res": 8.3e6, "c1_fast": 3.59e-12, "c1_slow": 14.36e-12,
              "r_12": 99e3, "r_dac2": 313e3, "r_s": 2.5e3, "c2_fast": 4.0e-12, "c2_slow": 16.0e-12,
              "edge_fast_ts": 0.1, "edge_slow_ts": 0.1, "comparator_offset_v": 0.0,
              "noise_fast_v2hz": 1e-14, "noise_slow_v2hz": 2e-14, "offset_1_v": 0.0, "offset_2_v": 0.0}
    for index in (1, 2):
        for mode in ("fast", "slow"):
            values.update({f"a0_{index}_{mode}": 3000.0, f"gbw_{index}_{mode}": 30e6,
                           f"alpha_{index}_{mode}": 1.0, f"clip_{index}_{mode}": 0.9})
    return values


def ramp_against_clip(clip, cycles=100, back=1):
    """First integrator driven up for cycles, then down for back cycles; returns its output and state."""
    loop = model.Loop(resonator=0.0, coupling=0.0, first=model.Amplifier(clip=clip))
    stepper = model.Stepper(loop)
    for n in range(cycles):
        stepper.cycle(n, lambda t: 0.1, 0.0, 0.0)
    for n in range(cycles, cycles + back):
        stepper.cycle(n, lambda t: -0.1, 0.0, 0.0)
    return stepper.outputs()[0], stepper.state[0]


def test_clip_holds_the_integrator_without_wind_up():
    print("model: a clipped integrator")
    step = 0.170 * 0.1
    output, state = ramp_against_clip(0.5)
    assert output == pytest.approx(0.5 - step, rel=1e-6)
    assert state == pytest.approx(0.5 - step, rel=1e-6)

    # without the clip the charge keeps winding up
    output, _ = ramp_against_clip(math.inf)
    assert output == pytest.approx(100 * step - step, rel=1e-6)


def test_state_limit_follows_compression():
    assert model.state_limit(model.Amplifier(clip=1.75)) == 1.75
    assert model.state_limit(model.Amplifier(alpha=0.2, clip=1.75)) == pytest.approx(math.atanh(0.35) / 0.2)
    assert model.state_limit(model.Amplifier(alpha=1.0, clip=1.75)) == math.inf
    assert model.output(-3.0, model.Amplifier(clip=1.75)) == -1.75


def test_clip_is_idle_in_range_and_bounds_an_overload():
    print("model: clip at -6 dBFS and at a DC overload")
    clipped = model.Amplifier(clip=1.75)
    loop = model.Loop(first=clipped, second=clipped)
    samples, source = held_tone(4096, 5, 256)
    bits, _, _ = model.run(loop, source, len(samples))
    assert np.array_equal(bits, model.run(model.Loop(), source, len(samples))[0])

    # a DC input beyond full scale
    for amplifier, bounded in ((clipped, True), (model.Amplifier(), False)):
        peaks = []
        model.run(model.Loop(first=amplifier, second=amplifier), lambda t: 1.2 * 0.8, 512, peaks=peaks)
        highest = np.abs(np.array(peaks)[:, 1:]).max()
        assert (highest <= 1.75 + 1e-12) == bounded


def test_coefficients_from_block_figures():
    print("model: coefficients from resistors and capacitors")
    fast = model.from_blocks(figures(), "fast")
    slow = model.from_blocks(figures(), "slow")
    assert fast.input == pytest.approx(0.170, rel=0.002)
    assert fast.coupling == pytest.approx(0.2466, rel=0.002)
    assert fast.delay_zero == pytest.approx(0.1024, rel=0.002)
    assert slow.input == pytest.approx(fast.input, rel=0.002)
    assert fast.first.bandwidth == pytest.approx(2 * math.pi * 30 / 10.24)
    assert fast.second.clip == 0.9
    assert slow.first.bandwidth == pytest.approx(4 * fast.first.bandwidth)


@pytest.mark.parametrize("change", [{"r_in1": None}, {"c2_slow": float("nan")}, {"a0_1_fast": -10.0},
                                    {"alpha_2_fast": -0.5}, {"clip_1_fast": None}, {"clip_2_slow": 0.0}])
def test_missing_or_garbled_block_figure_fails(change):
    values = figures()
    for name, value in change.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    with pytest.raises(MeasureError):
        model.from_blocks(values, "fast")
        model.from_blocks(values, "slow")


def test_tone_must_leave_harmonics_in_band():
    with pytest.raises(MeasureError):
        model.sndr(model.Loop(), count=4096, tone_bin=7)
