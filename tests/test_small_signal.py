"""Tests of the spur finder and the dynamic-range reading."""
import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from sapct.measure import MeasureError
from sapct.small_signal import Spur, dynamic_range, largest_spur, loudest, tone_inputs

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("small_signal_script", ROOT / "scripts" / "small_signal.py")
script = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(script)

CLOCK = 10.24e6
COUNT = 8192


def tone(dbfs, tone_bin, count=COUNT, phase=0.4):
    return 10 ** (dbfs / 20) * np.sin(2 * math.pi * tone_bin / count * np.arange(count) + phase)


def floor(count=COUNT, level=1e-5, seed=5):
    return np.random.default_rng(seed).normal(0.0, level, count)


def spur(level, prominence=10.0):
    return Spur(level_dbfs=level, frequency_hz=1e3, bin=2.0, floor_dbfs=-120.0, prominence_db=prominence)


def test_spur_reads_a_known_tone_between_bins():
    print("small_signal: -80 dBFS tone at bin 10.3 of 8192")
    found = largest_spur(tone(-80, 10.3) + floor(), 64, CLOCK)
    assert found.level_dbfs == pytest.approx(-80, abs=0.3)
    assert found.frequency_hz == pytest.approx(10.3 * CLOCK / COUNT, abs=0.1 * CLOCK / COUNT)
    assert found.prominence_db > 40

    print("small_signal: the same tone twice as large, on a bin")
    found = largest_spur(tone(-80 + 20 * math.log10(2), 10) + floor(), 64, CLOCK)
    assert found.level_dbfs == pytest.approx(-73.98, abs=0.3)
    assert found.frequency_hz == pytest.approx(10 * CLOCK / COUNT, abs=0.1 * CLOCK / COUNT)


def test_spur_ignores_the_mean_and_tones_beyond_the_band():
    print("small_signal: DC and an out-of-band tone around a small in-band tone")
    record = 0.3 + tone(-10, 200) + tone(-90, 40) + floor(level=1e-6)
    found = largest_spur(record, 64, CLOCK)
    assert found.level_dbfs == pytest.approx(-90, abs=0.3)
    assert found.bin == pytest.approx(40, abs=0.05)


def test_spur_takes_the_larger_of_two_tones_in_both_orders():
    print("small_signal: larger tone first, then second")
    found = largest_spur(tone(-80, 12) + tone(-86, 45) + floor(), 64, CLOCK)
    assert found.bin == pytest.approx(12, abs=0.05)
    assert found.level_dbfs == pytest.approx(-80, abs=0.3)
    found = largest_spur(tone(-86, 12) + tone(-80, 45) + floor(), 64, CLOCK)
    assert found.bin == pytest.approx(45, abs=0.05)
    assert found.level_dbfs == pytest.approx(-80, abs=0.3)


def test_spur_over_noise_alone_stays_under_the_threshold():
    print("small_signal: prominence of white noise and of a tone on it")
    alone = largest_spur(floor(count=16384), 64, CLOCK)
    assert alone.prominence_db < script.THRESHOLD_DB
    toned = largest_spur(floor(count=16384) + tone(-85, 33, count=16384), 64, CLOCK)
    assert toned.prominence_db > script.THRESHOLD_DB
    assert toned.floor_dbfs == pytest.approx(alone.floor_dbfs, abs=1.5)


def test_spur_refuses_unusable_records():
    print("small_signal: short, garbled and narrow records")
    record = tone(-80, 10)
    with pytest.raises(MeasureError):
        largest_spur(record[:32], 64, CLOCK)
    with pytest.raises(MeasureError):
        largest_spur(np.where(np.arange(COUNT) == 100, np.nan, record), 64, CLOCK)
    with pytest.raises(MeasureError):
        largest_spur(record.reshape(2, -1), 64, CLOCK)
    with pytest.raises(MeasureError):
        largest_spur(record[:4096], 64, CLOCK)
    with pytest.raises(MeasureError):
        largest_spur(record, 64, 0.0)


def test_loudest_spur_in_both_orders():
    print("small_signal: loudest of unequal spurs")
    assert loudest([spur(-90.0), spur(-80.0)]) == 1
    assert loudest([spur(-80.0), spur(-90.0)]) == 0
    with pytest.raises(MeasureError):
        loudest([])
    with pytest.raises(MeasureError):
        loudest([spur(float("nan")), spur(-80.0)])


def test_tone_inputs_keep_spurs_over_the_threshold():
    spurs = [spur(-90.0, 5.0), spur(-80.0, 20.0), spur(-85.0, 16.0)]
    assert tone_inputs(spurs, [0.0, 1e-3, 2e-3], 16.0) == [1e-3, 2e-3]
    with pytest.raises(MeasureError):
        tone_inputs(spurs, [0.0, 1e-3], 16.0)


def test_dynamic_range_of_a_known_line_in_both_orders():
    print("small_signal: SNDR = level + 72 dB")
    levels = [-90, -80, -70, -60, -40, -20]
    readings = [level + 72.0 for level in levels]
    assert dynamic_range(levels, readings) == pytest.approx(72.0, abs=1e-9)
    assert dynamic_range(levels[::-1], readings[::-1]) == pytest.approx(72.0, abs=1e-9)
    assert dynamic_range(levels, [level + 66.0 for level in levels]) == pytest.approx(66.0, abs=1e-9)


def test_dynamic_range_takes_the_highest_crossing_in_both_orders():
    print("small_signal: a dip below 0 dB above the first crossing")
    levels = [-90, -80, -70, -60, -50]
    readings = [-15.0, -5.0, 5.0, -2.0, 20.0]
    expected = 60 - 2 / 22 * 10
    assert dynamic_range(levels, readings) == pytest.approx(expected, abs=1e-9)
    assert dynamic_range(levels[::-1], readings[::-1]) == pytest.approx(expected, abs=1e-9)


def test_dynamic_range_refuses_unusable_sweeps():
    print("small_signal: sweeps that cannot give a dynamic range")
    with pytest.raises(MeasureError):
        dynamic_range([-80, -60], [-5.0])
    with pytest.raises(MeasureError):
        dynamic_range([-80, -60, -40], [-5.0, float("nan"), 30.0])
    with pytest.raises(MeasureError):
        dynamic_range([-80, -60, -60], [-5.0, 10.0, 12.0])
    with pytest.raises(MeasureError):
        dynamic_range([-80, -60], [5.0, 20.0])
    with pytest.raises(MeasureError):
        dynamic_range([-80, -60], [-5.0, -1.0])
    with pytest.raises(MeasureError):
        dynamic_range([], [])


def test_transistor_run_missing_or_garbled(tmp_path):
    print("small_signal: idle-tone run folder without bits, then with garbled bits")
    assert script.transistor_record(tmp_path) is None
    for name in ("run.log", "bits.txt"):
        shutil.copy(CASES / "idle_tone_garbled" / name, tmp_path / name)
    record = script.transistor_record(tmp_path)
    assert "not a number" in record["error"]
    (tmp_path / "run.log").write_text("t_ready = 2e-6\n")
    assert "window_start_s" in script.transistor_record(tmp_path)["error"]
