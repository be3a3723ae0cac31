"""Tests of the DC offset and gain error measurement"""
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from sapct import accuracy
from sapct.loop import Coefficients, simulate
from sapct.measure import MeasureError

CLOCK = 10.24e6
PERIOD = 1 / CLOCK
READY = 2.0e-6
CASES = Path(__file__).parent / "cases"


def loop_bits(inputs):
    return simulate(Coefficients(), np.asarray(inputs, dtype=float))[0]


def write_record(folder, levels, settle, cycles, offset=0.0, gain=0.0, ready=READY):
    """A record in the deck's form, with the ideal loop behind a planted offset and gain."""
    begin = math.ceil(ready * CLOCK)
    step_cycle = begin + settle + cycles + 3
    stop_cycle = step_cycle + settle + cycles + 3
    step = (step_cycle + 0.25) * PERIOD

    # loop input from the first edge after ready
    cycle = np.arange(begin, stop_cycle)
    pins = np.where(cycle <= step_cycle, *levels)
    bits = loop_bits((1 + gain) * (pins - offset))

    # bitstream 2 ns after each edge, and the pin voltage, on a 5 ns grid
    time = np.arange(0, stop_cycle * PERIOD, 5e-9)
    index = np.floor((time - 2e-9) / PERIOD).astype(int) - begin
    running = index >= 0
    level = np.zeros_like(time)
    level[running] = np.where(bits[index[running]] > 0, 1.8, 0.0)
    difference = np.where(time < step, *levels)
    np.savetxt(folder / "bits.txt", np.column_stack([time, level, difference]))

    # DAC drive 0.1 Ts after each edge
    late = np.floor((time - 0.1 * PERIOD) / PERIOD).astype(int) - begin
    drive = np.full_like(time, -0.8)
    drive[late >= 0] = 0.8 * bits[late[late >= 0]]
    np.savetxt(folder / "dac.txt", np.column_stack([time, drive]))
    (folder / "run.log").write_text(f"ready_s = {ready:.6g}\nstep_s = {step:.6g}\n")


def arguments(folder, settle=64, cycles=256):
    return ["--clock", str(CLOCK), "--settle", str(settle), "--cycles", str(cycles), "--folder", str(folder)]


def figures(capsys):
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(value) for name, value in lines}


@pytest.fixture(scope="module")
def loop_gain():
    """The ideal loop's own DC gain at +-0.4 V, from plain means of long records."""
    print("accuracy: ideal loop DC gain from 65,536-cycle means")
    high, low = (loop_bits(np.full(65536, level))[256:].mean() * 0.8 for level in (0.4, -0.4))
    return (high - low) / 0.8


def test_smooth_window_has_unit_sum_and_reads_a_constant():
    print("accuracy: sinc-cubed window")
    for count in (64, 256, 257, 258):
        weights = accuracy.smooth_window(count)
        assert len(weights) == count
        assert weights.sum() == pytest.approx(1.0, abs=1e-12)
        taper = np.trim_zeros(weights)
        assert len(taper) >= count - 2 and np.allclose(taper, taper[::-1])
        assert taper[0] < 0.01 * taper.max()
        assert accuracy.dc_level(np.full(count, -0.3)) == pytest.approx(-0.3, abs=1e-12)
    with pytest.raises(MeasureError):
        accuracy.smooth_window(16)


@pytest.mark.parametrize("level", [-0.5, -0.1, 0.03, 0.4, 0.6])
def test_ideal_loop_reads_back_its_dc_level(level):
    print(f"accuracy: ideal loop at {level} V over a 256-cycle window")
    bits = loop_bits(np.full(65536, level))
    expected = bits[256:].mean() * 0.8
    for start in (64, 101, 333):
        assert accuracy.dc_level(bits[start:start + 256]) * 0.8 == pytest.approx(expected, abs=0.2e-3)


def test_ideal_loop_reads_no_offset_and_its_own_gain(tmp_path, capsys, loop_gain):
    print("accuracy: ideal loop record at the bench's windows")
    write_record(tmp_path, (0.4, -0.4), 64, 256)
    assert accuracy.main(arguments(tmp_path)) == 0
    found = figures(capsys)
    assert found["first_input_v"] == pytest.approx(0.4, abs=1e-6)
    assert found["second_input_v"] == pytest.approx(-0.4, abs=1e-6)
    assert found["offset_mv"] == pytest.approx(0.0, abs=0.1)
    assert found["gain_error_pct"] == pytest.approx((loop_gain - 1) * 100, abs=0.02)


@pytest.mark.parametrize("offset, gain", [(3e-3, 5e-3), (-3e-3, -5e-3)])
@pytest.mark.parametrize("cycles", [256, 2048])
def test_planted_offset_and_gain_read_back_with_their_signs(tmp_path, capsys, loop_gain, offset, gain, cycles):
    print(f"accuracy: {offset * 1e3:+.0f} mV and {gain * 100:+.1f}% planted, {cycles}-cycle windows")
    write_record(tmp_path, (0.4, -0.4), 64, cycles, offset, gain)
    assert accuracy.main(arguments(tmp_path, 64, cycles)) == 0
    found = figures(capsys)
    tolerance = 0.02 if cycles >= 2048 else 0.05
    assert found["offset_mv"] == pytest.approx(offset * 1e3, rel=tolerance)
    read_gain = (1 + found["gain_error_pct"] / 100) / loop_gain - 1
    assert read_gain == pytest.approx(gain, rel=tolerance)


def test_levels_in_either_order_give_the_same_figures(tmp_path, capsys):
    print("accuracy: levels swapped")
    write_record(tmp_path, (0.4, -0.4), 64, 256, 3e-3, 5e-3)
    accuracy.main(arguments(tmp_path))
    forward = figures(capsys)
    write_record(tmp_path, (-0.4, 0.4), 64, 256, 3e-3, 5e-3)
    accuracy.main(arguments(tmp_path))
    backward = figures(capsys)
    assert backward["offset_mv"] == pytest.approx(forward["offset_mv"], abs=0.1)
    assert backward["gain_error_pct"] == pytest.approx(forward["gain_error_pct"], abs=0.03)


def test_record_too_short_for_its_window_fails(tmp_path):
    print("accuracy: record shorter than its second window")
    write_record(tmp_path, (0.4, -0.4), 64, 256)
    record = tmp_path / "bits.txt"
    np.savetxt(record, np.loadtxt(record)[:-400])
    with pytest.raises(MeasureError, match="does not cover"):
        accuracy.measure(tmp_path, CLOCK, 64, 256, 1.8)
    assert accuracy.main(arguments(tmp_path)) == 1
    assert accuracy.main(arguments(tmp_path, 64, 384)) == 1


def test_late_ready_fails(tmp_path):
    print("accuracy: ready too late for the first window's settling")
    write_record(tmp_path, (0.4, -0.4), 64, 256)
    (tmp_path / "run.log").write_text((tmp_path / "run.log").read_text().replace("ready_s = 2e-06", "ready_s = 9e-06"))
    with pytest.raises(MeasureError, match="too late"):
        accuracy.measure(tmp_path, CLOCK, 64, 256, 1.8)


def test_levels_too_close_fail(tmp_path):
    print("accuracy: two levels 20 mV apart")
    write_record(tmp_path, (0.01, -0.01), 64, 256)
    with pytest.raises(MeasureError, match="apart"):
        accuracy.measure(tmp_path, CLOCK, 64, 256, 1.8)


@pytest.mark.parametrize("damage", ["no record", "no log", "no step time"])
def test_missing_input_fails(tmp_path, damage):
    print(f"accuracy: {damage}")
    write_record(tmp_path, (0.4, -0.4), 64, 256)
    if damage == "no record":
        (tmp_path / "bits.txt").unlink()
    elif damage == "no log":
        (tmp_path / "run.log").unlink()
    else:
        (tmp_path / "run.log").write_text("ready_s = 2e-06\n")
    assert accuracy.main(arguments(tmp_path)) == 1


def test_garbled_record_fails(tmp_path, capsys):
    print("accuracy: garbled line in the record")
    shutil.copy(CASES / "accuracy_garbled.txt", tmp_path / "bits.txt")
    (tmp_path / "run.log").write_text("ready_s = 2e-06\nstep_s = 3.40088e-05\n")
    with pytest.raises(MeasureError, match="not a number"):
        accuracy.measure(tmp_path, CLOCK, 64, 256, 1.8)
    assert accuracy.main(arguments(tmp_path)) == 1
    assert "not a number" in capsys.readouterr().err
