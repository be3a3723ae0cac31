"""Overload and mode-change measurements"""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import records  # noqa: E402
from sapct.loop import Coefficients, simulate, tone  # noqa: E402
from sapct.measure import MeasureError, tone_gain  # noqa: E402

CLOCK = 10.24e6
PERIOD = 1 / CLOCK


def write_record(folder, input_v, pattern=(1, 1, 1, -1), x1_amplitude=0.3, x2_level=-0.2, stop=40e-6):
    """A record on a 5 ns grid with a repeating bit pattern, a DC input and known integrator outputs."""
    time = np.arange(0, stop, 5e-9)
    cycle = np.floor(time / PERIOD + 1e-9).astype(int)
    level = np.where(np.array(pattern)[cycle % len(pattern)] > 0, 1.8, 0.0)
    x1 = x1_amplitude * np.sin(2 * np.pi * time * CLOCK / 7)
    columns = [time, level, np.full_like(time, input_v), np.full_like(time, 1.8),
               0.9 + x1 / 2, 0.9 - x1 / 2, np.full_like(time, 0.9 + x2_level / 2), np.full_like(time, 0.9 - x2_level / 2)]
    np.savetxt(folder / "record.txt", np.column_stack(columns))
    (folder / "run.log").write_text("t_ready             =  2.013000e-06 targ=  2.013000e-06 trig=  0\n")


def write_tone_record(folder, ready_cycles, dbfs=-3, stop=62e-6):
    """The ideal loop converting a 20 kHz tone from time zero, on a 5 ns grid, with ready after a number of cycles.

    Returns every decision of the loop, 64 cycles and then eight periods of the tone.
    """
    bits, x1, x2 = simulate(Coefficients(), tone(64 + 8 * 512, records.TONE_HZ / CLOCK, dbfs))
    time = np.arange(0, stop, 5e-9)
    cycle = np.floor(time * CLOCK + 1e-9).astype(int)
    level = np.where(bits[cycle] > 0, 1.8, 0.0)
    inputs = 0.8 * 10 ** (dbfs / 20) * np.sin(2 * np.pi * records.TONE_HZ * time)
    columns = [time, level, inputs, np.full_like(time, 1.8),
               0.9 + x1[cycle] / 2, 0.9 - x1[cycle] / 2, 0.9 + x2[cycle] / 2, 0.9 - x2[cycle] / 2]
    np.savetxt(folder / "record.txt", np.column_stack(columns))
    ready = ready_cycles / CLOCK
    (folder / "run.log").write_text(f"t_ready             =  {ready:.6e} targ=  {ready:.6e} trig=  0\n")
    return bits


def test_tone_gain_does_not_hang_on_one_decision_at_the_record_end(tmp_path):
    print("records: one-period tone gain where a plain fit reads 1% high")
    bits = write_tone_record(tmp_path, 40.7)
    inputs = tone(len(bits), records.TONE_HZ / CLOCK, -3) / 0.8
    own = tone_gain(bits[64:64 + 8 * 512], inputs[64:64 + 8 * 512], records.TONE_HZ / CLOCK)

    # the window starts at cycle 105, where one decision sets a plain fit apart
    window = slice(105, 105 + records.TONE_RECORD)
    assert abs(tone_gain(bits[window], inputs[window], records.TONE_HZ / CLOCK) - own) > 0.008

    figures = records.measure_tone(tmp_path)
    assert figures["gain"] == pytest.approx(own, abs=1e-3)
    assert figures["converts"]


def test_short_tone_record_fails(tmp_path):
    write_tone_record(tmp_path, 40.7, stop=50e-6)
    with pytest.raises(MeasureError):
        records.measure_tone(tmp_path)


def test_cycle_peaks_take_each_cycle_magnitude():
    time = np.linspace(0, 3, 301)
    value = np.where(time < 1, 0.5, np.where(time < 2, -0.8, 0.2)) * np.sin(np.pi * (time % 1))
    peaks = records.cycle_peaks(time, value, [0, 1, 2, 3])
    assert peaks == pytest.approx([0.5, 0.8, 0.2], abs=1e-3)


def test_cycle_peaks_refuse_cycles_outside_the_record():
    with pytest.raises(MeasureError):
        records.cycle_peaks(np.linspace(0, 1, 11), np.zeros(11), [0, 0.5, 1.5])


def test_longest_run():
    assert records.longest_run([1, 1, -1, -1, -1, 1]) == 3
    assert records.longest_run([-1] * 5) == 5
    with pytest.raises(MeasureError):
        records.longest_run([])


def test_window_errors_keep_sign_and_size():
    bits = np.tile([1, 1, 1, -1], 32)
    assert np.abs(records.window_errors(bits, np.full(128, 0.5))).max() == pytest.approx(0, abs=1e-12)
    assert records.window_errors(bits, np.full(128, 0.25)) == pytest.approx(np.full(65, 0.25))
    with pytest.raises(MeasureError):
        records.window_errors(bits, np.zeros(127))


def test_recovery_waits_for_peaks_and_tracking():
    count = 200
    x1 = np.where(np.arange(count) < 30, 1.2, 0.3)
    x2 = np.where(np.arange(count) < 20, 0.9, 0.1)
    errors = np.where(np.arange(count - 63) < 50, 0.2, 0.01)
    assert records.recovery_cycle(x1, x2, errors) == 50
    assert records.recovery_cycle(x1, x2, np.full(count - 63, 0.01)) == 30
    assert records.recovery_cycle(x1, np.full(count, 0.7), errors) is None
    late = np.where(np.arange(count) < 150, 1.2, 0.3)
    assert records.recovery_cycle(late, x2, errors) is None
    with pytest.raises(MeasureError):
        records.recovery_cycle(x1, x2[:-1], errors)


def test_rail_distance():
    time = np.linspace(0, 1, 11)
    columns = np.array([np.full(11, 0.9), np.linspace(0.05, 1.7, 11)])
    assert records.rail_distance(time, columns, 0.25, 1, 1.8) == pytest.approx(0.1, abs=1e-9)
    assert records.rail_distance(time, columns, 0, 1, 1.8) == pytest.approx(0.05, abs=1e-9)


def test_dc_record_converts(tmp_path):
    write_record(tmp_path, 0.4)
    figures = records.measure_dc(tmp_path)
    assert figures["mean"] == pytest.approx(0.5)
    assert figures["error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["x1"] == pytest.approx(0.3, abs=0.005)
    assert figures["x2"] == pytest.approx(0.2, abs=1e-6)
    assert figures["rail_v"] == pytest.approx(0.75, abs=0.005)
    assert figures["run"] == 3
    assert figures["converts"]


def test_dc_record_with_a_wrong_mean_does_not_convert(tmp_path):
    write_record(tmp_path, 0.48)
    figures = records.measure_dc(tmp_path)
    assert figures["error_pct"] == pytest.approx(-10, abs=1e-6)
    assert not figures["converts"]


def test_dc_record_near_a_rail_does_not_convert(tmp_path):
    write_record(tmp_path, 0.4, x2_level=-1.7)
    figures = records.measure_dc(tmp_path)
    assert figures["rail_v"] == pytest.approx(0.05, abs=1e-6)
    assert not figures["converts"]


def test_missing_or_garbled_record_fails(tmp_path):
    _, reason = records.measured(records.measure_dc, tmp_path, "")
    assert reason
    write_record(tmp_path, 0.4)
    lines = (tmp_path / "record.txt").read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0]
    (tmp_path / "record.txt").write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        records.measure_dc(tmp_path)


def test_short_record_fails(tmp_path):
    write_record(tmp_path, 0.4, stop=20e-6)
    with pytest.raises(MeasureError):
        records.measure_dc(tmp_path)


def test_deck_variant_sets_parameters(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "WORK", tmp_path)
    case = records.Case("dc_test", "overload_dc", {"level": 0.9}, "dc")
    text = records.deck_variant(case).read_text()
    assert ".param level=0.9\n" in text
    with pytest.raises(SystemExit):
        records.deck_variant(records.Case("dc_bad", "overload_dc", {"gain": 2}, "dc"))
