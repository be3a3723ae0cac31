"""Tests of the model's clock jitter and the jitter page's readings."""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from sapct import model
from sapct.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("jitter", ROOT / "scripts" / "jitter.py")
jitter = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(jitter)

AMPLITUDE = 0.8 * 10 ** (-6 / 20)
BLOCKS = model.Loop(first=model.Amplifier(gain=2000, bandwidth=18.5, alpha=0.054, clip=1.74),
                    second=model.Amplifier(gain=3000, bandwidth=19.3, alpha=0.052, clip=1.75),
                    noise_density=1.1e-14, loop_delay=0.097)


def tone(count, tone_bin):
    rate = 2 * math.pi * tone_bin / count
    return lambda t: AMPLITUDE * math.sin(rate * t + 0.3)


def run_without_edge_errors(loop, input_at, count, seed):
    """The loop as it ran before the clock had jitter: DAC edges exactly loop_delay after each clock edge."""
    stepper = model.Stepper(loop)
    noise = model.noise_sequence(loop, count, seed)
    bits, x1, x2 = np.empty(count), np.empty(count), np.empty(count)
    feedback = loop.full_scale
    for n in range(count):
        x1[n], x2[n] = stepper.outputs()
        bits[n] = 1.0 if x2[n] > loop.comparator_offset else -1.0
        level = loop.full_scale * bits[n]
        stepper.cycle(n, lambda t, n=n: input_at(t) + noise[n], feedback, level)
        feedback = level
    return bits, x1, x2


def test_zero_jitter_leaves_the_record_bit_for_bit():
    print("jitter: zero jitter against the loop without edge errors")
    source = tone(4096, 5)
    reference = run_without_edge_errors(BLOCKS, source, 4096, 3)
    record = model.run(model.replace(BLOCKS, jitter=0.0), source, 4096, seed=3)
    for ours, theirs in zip(record, reference):
        assert np.array_equal(ours, theirs)


def test_jitter_keeps_the_noise_draw():
    print("jitter: a vanishing jitter leaves the thermal noise as drawn")
    source = tone(4096, 5)
    clean = model.run(BLOCKS, source, 4096, seed=3)
    tiny = model.run(model.replace(BLOCKS, jitter=1e-21), source, 4096, seed=3)
    assert np.array_equal(clean[0], tiny[0])
    assert np.max(np.abs(clean[1] - tiny[1])) < 1e-9


def test_late_edge_carries_the_old_level():
    print("jitter: sign and size of one edge error")
    assert model.edge_error(0.8, -0.8, 1e-9, 10e6) == pytest.approx(0.016)
    assert model.edge_error(-0.8, 0.8, 1e-9, 10e6) == pytest.approx(-0.016)
    assert model.edge_error(0.8, 0.8, 1e-9, 10e6) == 0.0


def test_edge_error_of_a_known_bitstream_has_the_expected_in_band_power():
    print("jitter: in-band power of the edge error on a bitstream with 4 transitions in 5 cycles")
    count, clock, sigma = 65536, 10.24e6, 100e-12
    bits = np.resize([1.0, 1.0, -1.0, 1.0, -1.0], count + 1)
    shifts = np.random.default_rng(7).normal(0.0, sigma, count)
    error = model.edge_error(model.FULL_SCALE * bits[:-1], model.FULL_SCALE * bits[1:], shifts, clock)

    # in-band power of the error sequence
    band = count // (2 * model.OVERSAMPLING)
    spectrum = np.abs(np.fft.rfft(error)) ** 2
    in_band = 2 * spectrum[1:band + 1].sum() / count ** 2

    expected = 4 * 0.8 * model.FULL_SCALE ** 2 * (sigma * clock) ** 2 / model.OVERSAMPLING
    assert 10 * math.log10(in_band / expected) == pytest.approx(0.0, abs=1.0)
    formula = model.edge_error_power(bits, sigma, clock) * model.FULL_SCALE ** 2
    assert formula == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("value", [-1e-12, math.nan, math.inf])
def test_negative_or_non_finite_jitter_fails(value):
    print(f"jitter: a jitter of {value} s")
    with pytest.raises(MeasureError):
        model.run(model.replace(BLOCKS, jitter=value), tone(4096, 5), 64)
    with pytest.raises(MeasureError):
        model.edge_error_power(np.array([1.0, -1.0, 1.0]), value, 10.24e6)


def test_jitter_beyond_the_period_fails():
    print("jitter: an edge moved out of its period")
    with pytest.raises(MeasureError):
        model.run(model.replace(BLOCKS, jitter=20e-9), tone(4096, 5), 64)


def test_garbled_bitstream_fails_the_error_power():
    print("jitter: edge error power of a garbled bitstream")
    for bits in ([1.0], [1.0, 0.5, -1.0], [[1.0, -1.0]]):
        with pytest.raises(MeasureError):
            model.edge_error_power(np.array(bits), 1e-12, 10.24e6)


def test_large_jitter_lowers_the_sndr_as_the_edge_error_predicts():
    print("jitter: 150 ps in fast mode against the predicted loss")
    count, tone_bin = 16384, 21
    clean, bits, _, _ = model.sndr(BLOCKS, count, tone_bin)
    jittered = model.sndr(model.replace(BLOCKS, jitter=150e-12), count, tone_bin)[0]
    signal = (AMPLITUDE / model.FULL_SCALE) ** 2 / 2
    error = model.edge_error_power(bits, 150e-12, BLOCKS.clock_hz)
    expected = 10 * math.log10(signal / (signal * 10 ** (-clean / 10) + error))
    assert clean - expected > 8
    assert jittered == pytest.approx(expected, abs=1.0)


def test_largest_jitter_is_interpolated_between_sweep_points():
    print("jitter: threshold between two sweep points, either order")
    points = [(0, 72.9), (20, 72.2), (50, 68.1), (100, 64.5)]
    assert jitter.largest_within(points, 68.0) == pytest.approx(50 + 50 * 0.1 / 3.6)
    assert jitter.largest_within(list(reversed(points)), 68.0) == pytest.approx(50 + 50 * 0.1 / 3.6)
    assert jitter.largest_within(points, 71.9) == pytest.approx(20 + 30 * 0.3 / 4.1)


@pytest.mark.parametrize("points", [
    [], [(0, 72.0)], [(0, 72.0), (10, math.nan)], [(0, 72.0), (0, 70.0), (10, 60.0)],
    [(-5, 72.0), (10, 60.0)], [(0, 67.0), (10, 60.0)], [(0, 72.0), (10, 70.0)]])
def test_garbled_or_unreached_sweep_fails(points):
    print(f"jitter: threshold of {points}")
    with pytest.raises(MeasureError):
        jitter.largest_within(points, 68.0)


def test_power_mean_averages_noise_power():
    print("jitter: power mean of SNDR readings")
    assert jitter.power_mean([70.0, 70.0]) == pytest.approx(70.0)
    assert jitter.power_mean([70.0, 80.0]) == pytest.approx(-10 * math.log10((1e-7 + 1e-8) / 2))
    for readings in ([], [70.0, math.nan]):
        with pytest.raises(MeasureError):
            jitter.power_mean(readings)


def test_reference_resistors_are_raised_once():
    print("jitter: reference source variant of the bench sources")
    text = (ROOT / "benches" / "sources.inc").read_text()
    raised = jitter.raised_sources(text)
    assert "Rrefp refp_src refp 100\n" in raised and "Rrefn refn_src refn 100\n" in raised
    assert raised.replace(" 100\n", " 10\n") == text
    with pytest.raises(MeasureError):
        jitter.raised_sources(text.replace("Rrefn refn_src refn 10", "Rrefn refn_src refn 20"))
    with pytest.raises(MeasureError):
        jitter.raised_sources(text + "Rrefp refp_src refp 10\n")


def test_bench_conditions_are_read_from_the_decks():
    print("jitter: source impedances, clock edges and load of the benches")
    sources = (ROOT / "benches" / "sources.inc").read_text()
    deck = (ROOT / "benches" / "linearity.sp").read_text()
    decks = {name: (ROOT / "benches" / f"{name}.sp").read_text() for name in jitter.INPUT_BENCHES}
    found = jitter.bench_conditions(sources, decks)
    assert found["Rinp"] == 100 and found["Rrefp"] == 10 and found["Crefp"] == pytest.approx(1e-9)
    assert found["Rsup"] == 0.5 and found["Cbs"] == pytest.approx(50e-15)
    assert found["clock_rise"] == pytest.approx(100e-12) and found["Rclk"] == 50
    for changed in (sources.replace("Cbs bs 0 50f", ""), sources.replace("Crefn refn 0 1n", "Crefn refn 0 2n"),
                    sources.replace("Rsup vdd_src vdd 0.5", "Rsup vdd_src vdd half")):
        with pytest.raises(MeasureError):
            jitter.bench_conditions(changed, {"linearity": deck})
    for other in ({}, {"linearity": deck, "other": deck.replace("Rinn inn_src inn 100", "Rinn inn_src inn 1k")}):
        with pytest.raises(MeasureError):
            jitter.bench_conditions(sources, other)


def test_spice_numbers():
    print("jitter: SPICE numbers with scale suffixes")
    assert jitter.spice_number("1n") == pytest.approx(1e-9)
    assert jitter.spice_number("2.5Meg") == pytest.approx(2.5e6)
    assert jitter.spice_number("0.5") == 0.5
    for word in ("", "1x", "{vdd}", "n1"):
        with pytest.raises(MeasureError):
            jitter.spice_number(word)


def test_gain_error_of_a_source_resistance():
    print("jitter: gain error of a source resistance into 128 kOhm")
    assert jitter.gain_error(128e3, 100) == pytest.approx(-100 * 100 / 128100)
    assert jitter.gain_error(128e3, 0) == 0
    with pytest.raises(MeasureError):
        jitter.gain_error(0, 100)
    with pytest.raises(MeasureError):
        jitter.gain_error(128e3, -1)


PAGE = """# Harmonic distortion

These figures come from the transistor loop, make linearity on commit 0123abc. Each level is one record.

| Input (dBFS) | HD2 (dBc) | HD3 (dBc) | HD4 (dBc) | HD5 (dBc) | THD (dBc) | SNDR (dB) | DAC edge spread (ps) | Ideal loop THD (dBc) |
|---|---|---|---|---|---|---|---|---|
| -6 | -80.0 | -87.2 | -81.0 | -75.8 | -73.4 | 69.4 | 3.8 | -83.7 |
| -3 | -88.0 | -83.5 | -93.8 | -77.3 | -76.0 | 74.3 | 4.2 | -81.8 |
"""


def test_plain_harmonics_are_read_from_the_page():
    print("jitter: the -3 dBFS row of the harmonic page")
    row = jitter.plain_harmonics(PAGE)
    assert row == {"hd2_dbc": -88.0, "hd3_dbc": -83.5, "thd_dbc": -76.0, "sndr_db": 74.3, "dac_edge_spread_ps": 4.2}
    assert jitter.plain_harmonics(PAGE, -6)["hd3_dbc"] == -87.2
    assert jitter.plain_run(PAGE) == "make linearity on commit 0123abc"
    with pytest.raises(MeasureError):
        jitter.plain_run(PAGE.replace("make linearity", "a run"))


@pytest.mark.parametrize("page", [
    "", PAGE.replace("| -3 |", "| -2 |"), PAGE.replace("THD (dBc)", "THD"), PAGE.replace("-83.5", "n/a"),
    PAGE + "| -3 | -88.0 | -83.5 | -93.8 | -77.3 | -76.0 | 74.3 | 4.2 | -81.8 |\n"])
def test_missing_or_garbled_harmonic_page_fails(page):
    print("jitter: a harmonic page without one readable -3 dBFS row")
    with pytest.raises(MeasureError):
        jitter.plain_harmonics(page)


def test_row_limits_are_read_from_the_configuration():
    print("jitter: limits of the harmonic rows")
    project = {"spec": [{"figure": "linearity.hd3_dbc", "max": -80}, {"figure": "other", "max": 1}]}
    assert jitter.row_limit(project, "linearity.hd3_dbc") == -80
    for garbled in ({}, {"spec": [{"figure": "linearity.hd3_dbc", "min": -80}]},
                    {"spec": [{"figure": "linearity.hd3_dbc", "max": -80}] * 2}):
        with pytest.raises(MeasureError):
            jitter.row_limit(garbled, "linearity.hd3_dbc")
