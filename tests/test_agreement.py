"""Tests of the agreement replay."""
import math

import numpy as np
import pytest

from sapct import agreement, model
from sapct.measure import MeasureError

CLOCK = agreement.CLOCK_HZ
READY = 2.0e-6 + 0.37 / CLOCK
HIGH = 1.8
AMPLITUDE = 0.8 * 10 ** (-3 / 20)


def tone(seconds):
    return AMPLITUDE * np.sin(2 * math.pi * 60e3 * seconds)


def write_record(folder, loop, peak_scale=1.0):
    """A swing record as the deck writes it, made by the model's own closed loop from release."""
    first = math.ceil(READY * CLOCK) / CLOCK
    lead = (first - READY) * CLOCK
    count = agreement.PREROLL + agreement.CYCLES + 3

    # closed loop from release, then its filter's trace through the same bits
    def input_at(t):
        return float(tone(first + t / CLOCK))

    stepper = model.Stepper(loop)
    stepper.advance(-lead, lead, input_at, loop.full_scale)
    bits, level = [], loop.full_scale
    for n in range(count):
        bit = 1.0 if stepper.outputs()[1] > loop.comparator_offset else -1.0
        stepper.cycle(n, input_at, level, loop.full_scale * bit)
        level = loop.full_scale * bit
        bits.append(bit)
    trace = model.replay(loop, input_at, bits, 1, lead=lead)
    seconds = first + trace[:, 0] / CLOCK

    # bitstream and input on a 5 ns grid, the output changing at the DAC edge
    grid = np.arange(0, first + count / CLOCK, 5e-9)
    cycle = np.floor((grid - first) * CLOCK - loop.loop_delay).astype(int)
    state = np.where(cycle >= 0, np.array(bits)[np.clip(cycle, 0, count - 1)], 1.0)
    np.savetxt(folder / "bits.txt", np.column_stack([grid, np.where(state > 0, HIGH, 0.0), tone(grid)]))

    # DAC drive with 0.2 ns edges, high before the first decision
    edges = first + (np.arange(count) + loop.loop_delay) / CLOCK
    levels = np.array(bits) * 0.8
    old = np.concatenate([[0.8], levels[:-1]])
    drive_time = np.concatenate([[0.0], np.column_stack([edges - 0.1e-9, edges + 0.1e-9]).ravel(), [grid[-1] + 1e-9]])
    drive = np.concatenate([[0.8], np.column_stack([old, levels]).ravel(), [levels[-1]]])
    np.savetxt(folder / "dac.txt", np.column_stack([drive_time, drive]))

    np.savetxt(folder / "swing.txt", np.column_stack([seconds, trace[:, 1], trace[:, 2]]))
    window = READY + agreement.PREROLL / CLOCK
    inside = (seconds >= window) & (seconds <= window + agreement.CYCLES / CLOCK)
    peak = np.abs(trace[inside, 1]).max() * peak_scale
    (folder / "run.log").write_text(f"x1_peak_v = {peak:.6e}\nwindow_start_s = {window:.9e}\n")
    return peak


def test_swing_error_is_the_same_in_both_orders():
    print("agreement: unequal peaks in both orders")
    assert agreement.swing_error_pct(0.30, 0.33) == pytest.approx(100 * 0.03 / 0.315)
    assert agreement.swing_error_pct(0.33, 0.30) == agreement.swing_error_pct(0.30, 0.33)
    assert agreement.swing_error_pct(0.3, 0.3) == 0
    with pytest.raises(MeasureError):
        agreement.swing_error_pct(0.0, 0.3)


def test_replay_of_its_own_record_agrees(tmp_path):
    print("agreement: the model replaying its own record")
    loop = model.Loop()
    peak = write_record(tmp_path, loop)
    replayed, measured, edge = agreement.replayed_peak(loop, tmp_path, HIGH)
    assert measured == pytest.approx(peak, rel=1e-5)
    assert edge == pytest.approx(loop.loop_delay, abs=1e-3)
    assert agreement.swing_error_pct(replayed, measured) < 1.0


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_replay_about_a_comparator_trip_point_agrees(tmp_path, offset):
    print(f"agreement: a comparator tripping at {offset * 1e3:+.0f} mV")
    loop = model.replace(model.Loop(), comparator_offset=offset)
    peak = write_record(tmp_path, loop)
    replayed, measured, _ = agreement.replayed_peak(loop, tmp_path, HIGH)
    assert measured == pytest.approx(peak, rel=1e-5)
    assert agreement.swing_error_pct(replayed, measured) < 1.0


def test_inverted_x2_is_read_in_its_own_polarity(tmp_path):
    print("agreement: x2 recorded the other way round")
    loop = model.Loop()
    write_record(tmp_path, loop)
    swing = np.loadtxt(tmp_path / "swing.txt")
    swing[:, 2] = -swing[:, 2]
    np.savetxt(tmp_path / "swing.txt", swing)
    replayed, measured, _ = agreement.replayed_peak(loop, tmp_path, HIGH)
    assert agreement.swing_error_pct(replayed, measured) < 1.0


def test_x2_unrelated_to_the_decisions_fails(tmp_path):
    print("agreement: x2 that does not follow the decisions")
    loop = model.Loop()
    write_record(tmp_path, loop)
    swing = np.loadtxt(tmp_path / "swing.txt")
    swing[:, 2] = 0.1 * np.sin(2 * math.pi * 1.37e6 * swing[:, 0])
    np.savetxt(tmp_path / "swing.txt", swing)
    with pytest.raises(MeasureError):
        agreement.replayed_peak(loop, tmp_path, HIGH)


def test_ten_percent_coefficient_error_reads_about_ten_percent(tmp_path):
    print("agreement: a 10% coefficient error")
    loop = model.Loop()
    write_record(tmp_path, loop)
    scaled = model.replace(loop, input=loop.input * 1.1, dac1=loop.dac1 * 1.1, resonator=loop.resonator * 1.1)
    replayed, measured, _ = agreement.replayed_peak(scaled, tmp_path, HIGH)
    assert 8.0 < agreement.swing_error_pct(replayed, measured) < 12.0
    assert replayed > measured


@pytest.mark.parametrize("damage", ["missing_bits", "garbled_bits", "missing_swing", "undecided"])
def test_missing_or_garbled_record_fails(tmp_path, damage):
    print(f"agreement: {damage}")
    write_record(tmp_path, model.Loop())
    bits = tmp_path / "bits.txt"
    if damage == "missing_bits":
        bits.unlink()
    elif damage == "garbled_bits":
        lines = bits.read_text().splitlines()
        lines[40] = lines[40].replace("e", "x", 1)
        bits.write_text("\n".join(lines) + "\n")
    elif damage == "missing_swing":
        (tmp_path / "swing.txt").unlink()
    else:
        data = np.loadtxt(bits)
        data[:, 1] = HIGH / 2
        np.savetxt(bits, data)
    with pytest.raises((MeasureError, OSError)):
        agreement.replayed_peak(model.Loop(), tmp_path, HIGH)
