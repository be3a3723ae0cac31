"""Tests of the bitstream measurements."""
import math

import numpy as np
import pytest

from sapct.loop import Coefficients, simulate, tone
from sapct.measure import (MeasureError, fit_tone, harmonics, read_columns, sample_bits, segment_sndr, sndr_db, thd_db,
                           tone_gain)

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_fit_tone_recovers_amplitude_phase_and_dc():
    n = np.arange(500)
    samples = 0.3 * np.sin(2 * math.pi * 0.013 * n + 0.7) - 0.1
    amplitude, phase, dc, _ = fit_tone(samples, 0.013)
    assert amplitude == pytest.approx(0.3, rel=1e-9)
    assert phase == pytest.approx(0.7, abs=1e-9)
    assert dc == pytest.approx(-0.1, abs=1e-9)


def test_tone_gain_in_both_orders():
    n = np.arange(320)
    high = 0.5 * np.sin(2 * math.pi * 0.006 * n)
    low = 0.25 * np.sin(2 * math.pi * 0.006 * n + 0.3)
    assert tone_gain(high, low, 0.006) == pytest.approx(2.0, rel=1e-9)
    assert tone_gain(low, high, 0.006) == pytest.approx(0.5, rel=1e-9)


def test_weighted_tone_gain_in_both_orders():
    n = np.arange(512)
    high = 0.5 * np.sin(2 * math.pi * n / 512) + 0.1
    low = 0.25 * np.sin(2 * math.pi * n / 512 + 0.3)
    window = np.hanning(512)
    assert tone_gain(high, low, 1 / 512, window) == pytest.approx(2.0, rel=1e-9)
    assert tone_gain(low, high, 1 / 512, window) == pytest.approx(0.5, rel=1e-9)
    with pytest.raises(MeasureError):
        tone_gain(high, low, 1 / 512, window[:-1])


def test_weighted_one_period_gain_holds_when_the_record_slides():
    print("measure: one-period tone gain of the ideal loop over sliding records")
    count = 64 + 4 * 512
    inputs = tone(count, 1 / 512, -3)
    bits, _, _ = simulate(Coefficients(), inputs)
    window = np.hanning(512)
    plain, weighted = [], []
    for start in range(64, count - 512, 7):
        part = slice(start, start + 512)
        plain.append(tone_gain(bits[part], inputs[part] / 0.8, 1 / 512))
        weighted.append(tone_gain(bits[part], inputs[part] / 0.8, 1 / 512, window))
    assert np.ptp(plain) > 0.008
    assert np.ptp(weighted) < 0.001


def test_tone_gain_ignores_sign_of_a_fixed_delay_but_not_amplitude():
    n = np.arange(320)
    inputs = 0.7 * np.sin(2 * math.pi * 0.006 * n)
    assert tone_gain(-inputs, inputs, 0.006) == pytest.approx(1.0, rel=1e-9)
    assert tone_gain(2 * inputs, inputs, 0.006) == pytest.approx(2.0, rel=1e-9)


def test_sndr_of_a_known_in_band_spur():
    n = np.arange(4096)
    signal = 0.5 * np.sin(2 * math.pi * 5 / 4096 * n + 0.2)
    spur = 0.5e-3 * np.sin(2 * math.pi * 15 / 4096 * n)
    outside = 0.2 * np.sin(2 * math.pi * 900 / 4096 * n)
    assert sndr_db(signal + spur + outside, 5, 64) == pytest.approx(60.0, abs=0.05)
    assert sndr_db(signal + 2 * spur + outside, 5, 64) == pytest.approx(60.0 - 20 * math.log10(2), abs=0.05)


def test_sndr_counts_a_third_harmonic_in_band():
    n = np.arange(4096)
    signal = 0.5 * np.sin(2 * math.pi * 5 / 4096 * n)
    third = 0.5e-3 * np.sin(3 * 2 * math.pi * 5 / 4096 * n)
    assert sndr_db(signal + third, 5, 64) == pytest.approx(60.0, abs=0.05)


def test_sndr_of_short_records_cut_from_a_long_ideal_bitstream():
    count = 65536
    bits, _, _ = simulate(Coefficients(), tone(count, 80 / count, -6))
    reference = sndr_db(bits, 80, 64)
    cuts = [sndr_db(bits[start:start + 4096], 5, 64) for start in range(256, count - 4096, 2048)]
    assert reference > 70
    assert abs(np.mean(cuts) - reference) < 1.0
    assert min(cuts) > reference - 4


def test_segment_sndr_reads_a_known_mean_and_spread():
    # Each segment holds one in-band spur, 60 dB or 64 dB below the tone, in turn
    n = np.arange(4096)
    signal = 0.5 * np.sin(2 * math.pi * 5 / 4096 * n + 0.2)
    spur = 0.5e-3 * np.sin(2 * math.pi * 15 / 4096 * n)
    levels = [60.0, 64.0] * 8
    record = np.concatenate([signal + spur * 10 ** ((60 - level) / 20) for level in levels])
    mean, spread, readings = segment_sndr(record, 16, 4096, 5, 64)
    assert readings == pytest.approx(levels, abs=0.05)
    assert mean == pytest.approx(62.0, abs=0.05)
    assert spread == pytest.approx(np.std(levels, ddof=1), abs=0.05)

    # the order of the segments changes nothing
    flipped = np.concatenate([record[4096:], record[:4096]])
    assert segment_sndr(flipped, 16, 4096, 5, 64)[:2] == pytest.approx((mean, spread), abs=1e-9)


def test_segment_sndr_of_the_ideal_loop_sits_near_its_long_record():
    count = 65536
    bits, _, _ = simulate(Coefficients(), tone(count, 80 / count, -6))
    mean, spread, _ = segment_sndr(bits, 16, 4096, 5, 64)
    assert abs(mean - sndr_db(bits, 80, 64)) < 1.0
    assert 0.3 < spread < 4


@pytest.mark.parametrize("bits, segments", [(np.ones(16 * 4096 - 1), 16), (np.ones(8 * 4096), 1),
                                            (np.full(16 * 4096, np.nan), 16), (np.ones((16, 4096)), 16)])
def test_segment_sndr_rejects_short_single_and_garbled_records(bits, segments):
    with pytest.raises(MeasureError):
        segment_sndr(bits, segments, 4096, 5, 64)


def test_sndr_rejects_a_tone_outside_the_band():
    with pytest.raises(MeasureError):
        sndr_db(np.ones(4096), 40, 64)


def test_sample_bits_takes_levels_and_rejects_undecided():
    time = np.linspace(0, 1e-6, 1001)
    level = np.where((time * 10e6).astype(int) % 2 == 0, 1.8, 0.0)
    bits, _ = sample_bits(time, level, 10e6, 0.0, 8, 1.8, phase=0.5)
    assert list(bits) == [1, -1, 1, -1, 1, -1, 1, -1]
    with pytest.raises(MeasureError):
        sample_bits(time, np.full_like(time, 0.9), 10e6, 0.0, 8, 1.8)
    with pytest.raises(MeasureError):
        sample_bits(time, level, 10e6, 0.0, 20, 1.8)


def test_read_columns_reads_a_good_record():
    data = read_columns(CASES / "record_good.txt", 2)
    assert data.shape == (4, 2)
    assert data[2, 1] == pytest.approx(1.8)


@pytest.mark.parametrize("name", ["record_garbled.txt", "record_short_row.txt", "record_empty.txt", "record_missing.txt"])
def test_read_columns_rejects_bad_records(name):
    with pytest.raises((MeasureError, OSError)):
        read_columns(CASES / name, 2)


def test_harmonics_read_known_levels_in_both_orders():
    n = np.arange(2048)
    angle = 2 * math.pi * 3 / 2048 * n
    tone_ = 0.5 * np.sin(angle + 0.4)
    second = 0.5e-4 * np.sin(2 * angle)
    third = 0.5e-3 * np.cos(3 * angle)
    levels = harmonics(tone_ + second + third + 0.01, 3, 64)
    assert levels[2] == pytest.approx(-80.0, abs=0.05)
    assert levels[3] == pytest.approx(-60.0, abs=0.05)
    swapped = harmonics(tone_ + 10 * second + 0.1 * third, 3, 64)
    assert swapped[2] == pytest.approx(-60.0, abs=0.05)
    assert swapped[3] == pytest.approx(-80.0, abs=0.05)
    doubled = harmonics(tone_ + 2 * third, 3, 64)
    assert doubled[3] == pytest.approx(-60.0 + 20 * math.log10(2), abs=0.05)
    assert thd_db({2: -80.0, 3: -80.0}) == pytest.approx(-80.0 + 10 * math.log10(2), abs=1e-9)


def test_harmonics_ignore_noise_beyond_the_band():
    n = np.arange(2048)
    angle = 2 * math.pi * 3 / 2048 * n
    outside = 0.3 * np.sin(2 * math.pi * 700 / 2048 * n)
    levels = harmonics(0.5 * np.sin(angle) + 0.5e-3 * np.sin(3 * angle) + outside, 3, 64)
    assert levels[3] == pytest.approx(-60.0, abs=0.1)
    assert set(levels) == {2, 3, 4, 5}


def test_harmonics_of_the_ideal_loop_lie_far_below_a_planted_third():
    count, pre = 2048, 300
    inputs = tone(count + pre, 3 / count, -3, phase=0.5)
    amplitude = 0.8 * 10 ** (-3 / 20)
    clean, _, _ = simulate(Coefficients(), inputs)
    bent, _, _ = simulate(Coefficients(), inputs - 4 * 10 ** (-70 / 20) / amplitude ** 2 * inputs ** 3)
    assert harmonics(clean[pre:], 3, 64)[3] < -90
    assert harmonics(bent[pre:], 3, 64)[3] == pytest.approx(-70.0, abs=1.0)


@pytest.mark.parametrize("bits, tone_bin", [
    (np.sin(np.arange(100)), 1),
    (np.sin(2 * math.pi * 6 / 2048 * np.arange(2048)), 6),
    (np.full(2048, np.nan), 3),
    (np.zeros(2048), 3),
])
def test_harmonics_reject_short_records_bins_out_of_band_and_garbled_input(bits, tone_bin):
    with pytest.raises(MeasureError):
        harmonics(bits, tone_bin, 64)


def test_thd_needs_levels():
    with pytest.raises(MeasureError):
        thd_db({})
