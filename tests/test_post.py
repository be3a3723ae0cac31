"""Tests of the post scripts on records with a known answer."""
import math

import numpy as np
import pytest

from sapct import post
from sapct.loop import Coefficients, simulate, tone
from sapct.measure import MeasureError

CLOCK = 10.24e6
PERIOD = 1 / CLOCK


def write_drive(folder, time, level, high=1.8):
    """A DAC drive record that follows the bitstream 0.1 Ts later, as the retiming latch does."""
    np.savetxt(folder / "dac.txt", np.column_stack([time + 0.1 * PERIOD, 2 * level - high]))


def ramp(start, width=20e-9, high=1.8):
    return lambda t: high * np.clip((t - start) / width, 0.0, 1.0)


def write_wakeup(folder, first_mode, second_mode, pattern, input_v, vcm=None, ready=ramp(2.8e-6)):
    """A wake-up record on a 5 ns grid with the given common modes, repeating bit pattern, vcm and ready."""
    time = np.arange(0, 30.5e-6, 5e-9)
    cycle = np.floor(time / PERIOD).astype(int)
    bits = np.array(pattern)[cycle % len(pattern)]
    level = np.where(bits > 0, 1.8, 0.0)
    columns = [time, level, np.full_like(time, input_v),
               first_mode(time) + 0.1, first_mode(time) - 0.1,
               second_mode(time) + 0.05, second_mode(time) - 0.05]
    np.savetxt(folder / "wake.txt", np.column_stack(columns))
    midpoint = np.full_like(time, 0.9) if vcm is None else vcm(time)
    np.savetxt(folder / "reset.txt", np.column_stack([time, midpoint, ready(time)]))
    write_drive(folder, time, level)
    (folder / "run.log").write_text("enable_s = 1e-6\n")


def settling(start, tau):
    return lambda t: 0.9 + np.where(t > 1e-6, start * np.exp(-(t - 1e-6) / tau), start)


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


@pytest.mark.parametrize("order", ["slow second", "slow first"])
def test_wakeup_takes_the_slower_integrator_in_either_order(tmp_path, capsys, order):
    fast, slow = settling(0.3, 0.5e-6), settling(-0.2, 0.8e-6)
    modes = (fast, slow) if order == "slow second" else (slow, fast)
    write_wakeup(tmp_path, *modes, [1, 1, 1, -1], 0.4)
    post.wakeup(tmp_path, CLOCK, 256, 1.8)
    found = figures(capsys)
    assert found["wake_time_us"] == pytest.approx(0.8 * math.log(10), abs=PERIOD * 1e6 * 1.5)
    assert found["cm_error_mv"] == pytest.approx(0.2e3 * math.exp(-4 / 0.8), rel=0.1)
    assert found["mean_error_pct"] == pytest.approx(0.0, abs=0.01)


def test_wakeup_mean_error_has_its_size_and_no_sign(tmp_path, capsys):
    # A loop 5% off never converts, so the figures are printed and the run then fails.
    write_wakeup(tmp_path, settling(0.0, 1e-6), settling(0.0, 1e-6), [1, 1, 1, -1], 0.36)
    with pytest.raises(MeasureError, match="converts"):
        post.wakeup(tmp_path, CLOCK, 256, 1.8)
    assert figures(capsys)["mean_error_pct"] == pytest.approx(5.0, abs=0.01)
    write_wakeup(tmp_path, settling(0.0, 1e-6), settling(0.0, 1e-6), [-1, -1, -1, 1], -0.36)
    with pytest.raises(MeasureError, match="converts"):
        post.wakeup(tmp_path, CLOCK, 256, 1.8)
    assert figures(capsys)["mean_error_pct"] == pytest.approx(5.0, abs=0.01)


def write_start(folder, wrong_until, large_until=0.0, large="x1", ready_at=1.7e-6, mode=None):
    """A wake-up record whose bitstream alternates from cycle wrong_until on and is high before it.

    The input is zero, so the alternating bits convert and the high ones do not. The named output
    (x1 or x2) swings 0.8 V until large_until, beyond the 0.64 V peak row.
    """
    time = np.arange(0, 30.5e-6, 5e-9)
    cycle = np.floor(time / PERIOD + 1e-9).astype(int)
    bits = np.where(cycle < wrong_until, 1, np.where(cycle % 2 == 0, 1, -1))
    level = np.where(bits > 0, 1.8, 0.0)
    swing = np.where(time < large_until, 0.4, 0.1)
    quiet = np.full_like(time, 0.05)
    first, second = (swing, quiet) if large == "x1" else (quiet, swing)
    common = np.full_like(time, 0.9) if mode is None else mode(time)
    columns = [time, level, np.zeros_like(time), common + first, common - first, common + second, common - second]
    np.savetxt(folder / "wake.txt", np.column_stack(columns))
    np.savetxt(folder / "reset.txt", np.column_stack([time, np.full_like(time, 0.9), ramp(ready_at)(time)]))
    write_drive(folder, time, level)
    (folder / "run.log").write_text("enable_s = 1e-6\n")


def test_convert_time_waits_for_the_mean_of_a_window(tmp_path, capsys):
    # A window holding cycles 40 to 43 of the high run carries two wrong decisions (0.78% each), one more fails.
    write_start(tmp_path, wrong_until=44)
    post.wakeup(tmp_path, CLOCK, 256, 1.8)
    assert figures(capsys)["convert_time_us"] == pytest.approx(40 * PERIOD * 1e6 - 1.0, abs=1e-4)


@pytest.mark.parametrize("large", ["x1", "x2"])
def test_convert_time_waits_for_either_peak(tmp_path, capsys, large):
    write_start(tmp_path, wrong_until=0, large_until=3.03e-6, large=large)
    post.wakeup(tmp_path, CLOCK, 256, 1.8)
    assert figures(capsys)["convert_time_us"] == pytest.approx(32 * PERIOD * 1e6 - 1.0, abs=1e-4)


@pytest.mark.parametrize("order", ["ready last", "common mode last"])
def test_convert_time_waits_for_ready_and_the_common_modes(tmp_path, capsys, order):
    # ready at 1.7 us or 2.5 us, common mode outside its band until about 2.2 us
    late_mode = settling(0.1, 0.5e-6)
    ready_at = 2.5e-6 if order == "ready last" else 1.7e-6
    write_start(tmp_path, wrong_until=0, ready_at=ready_at, mode=late_mode)
    post.wakeup(tmp_path, CLOCK, 256, 1.8)
    found = figures(capsys)
    if order == "ready last":
        expected = math.ceil((ready_at + 10e-9) * CLOCK) * PERIOD
    else:
        expected = math.ceil((1e-6 + found["wake_time_us"] * 1e-6) * CLOCK - 1e-6) * PERIOD
        assert found["wake_time_us"] == pytest.approx(0.5 * math.log(5), abs=PERIOD * 1e6 * 1.5)
    assert found["convert_time_us"] == pytest.approx((expected - 1e-6) * 1e6, abs=1e-4)


def test_convert_time_fails_when_no_window_converts(tmp_path):
    write_start(tmp_path, wrong_until=10 ** 6)
    with pytest.raises(MeasureError, match="no window of 256 cycles"):
        post.wakeup(tmp_path, CLOCK, 256, 1.8)


def test_convert_time_fails_on_a_record_too_short_for_a_window(tmp_path):
    write_start(tmp_path, wrong_until=0)
    data = np.loadtxt(tmp_path / "wake.txt")
    time = data[:, 0]
    with pytest.raises(MeasureError, match="short of one window"):
        post.converting_edge(time[time < 26e-6], data[time < 26e-6, 1:], CLOCK, 2e-6, 256, 1.8)


READY = 2.5112e-6


def excursion(offset, end=3.0e-6):
    """A common mode that is offset from 0.9 V when ready rises and ramps back by the given end."""
    return lambda t: 0.9 + offset * np.clip((end - t) / (end - READY), 0.0, 2.0)


def stepped_vcm(t):
    """vcm far off until 1.8 us, 250 mV low, then 100 mV high, then settled with a clock-rate ripple."""
    level = 0.9 + 0.01 * np.sin(2 * math.pi * CLOCK * t)
    level = np.where(t < 4e-6, 1.0, level)
    level = np.where(t < 3e-6, 0.65, level)
    return np.where(t < 1.8e-6, 1.5, level)


@pytest.mark.parametrize("order", ["larger first", "larger second"])
def test_wakeup_reads_vcm_and_the_common_modes_at_ready(tmp_path, capsys, order):
    larger, smaller = excursion(-0.060), excursion(0.035)
    modes = (larger, smaller) if order == "larger first" else (smaller, larger)
    write_wakeup(tmp_path, *modes, [1, 1, 1, -1], 0.4, vcm=stepped_vcm, ready=ramp(READY - 10e-9))
    post.wakeup(tmp_path, CLOCK, 256, 1.8)
    found = figures(capsys)
    assert found["ready_time_us"] == pytest.approx(1.5112, abs=1e-4)
    assert found["ready_cm_error_mv"] == pytest.approx(60.0, abs=0.05)
    assert found["vcm_settled_v"] == pytest.approx(0.9, abs=1e-4)
    assert found["vcm_error_mv"] == pytest.approx(250.0, abs=0.05)


def test_wakeup_settled_vcm_is_the_mean_of_the_last_cycles(tmp_path, capsys):
    write_wakeup(tmp_path, excursion(0.0), excursion(0.0), [1, 1, 1, -1], 0.4,
                 vcm=lambda t: np.where(t < 30.5e-6 - 32 * PERIOD, 0.9, 0.95))
    post.wakeup(tmp_path, CLOCK, 256, 1.8)
    found = figures(capsys)
    assert found["vcm_settled_v"] == pytest.approx(0.95, abs=2e-3)
    assert found["vcm_error_mv"] == pytest.approx(50.0, abs=2)
    assert found["ready_cm_error_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("level", [0.0, 1.8, 0.85])
def test_wakeup_fails_when_ready_never_rises(tmp_path, level):
    write_wakeup(tmp_path, excursion(0.0), excursion(0.0), [1, 1, 1, -1], 0.4,
                 ready=lambda t: np.full_like(t, level))
    with pytest.raises(MeasureError, match="ready never rises"):
        post.wakeup(tmp_path, CLOCK, 256, 1.8)


def test_wakeup_fails_when_ready_rises_before_enable(tmp_path):
    write_wakeup(tmp_path, excursion(0.0), excursion(0.0), [1, 1, 1, -1], 0.4, ready=ramp(0.5e-6))
    with pytest.raises(MeasureError, match="before enable"):
        post.wakeup(tmp_path, CLOCK, 256, 1.8)


@pytest.mark.parametrize("damage", ["missing", "no ready column", "truncated"])
def test_wakeup_fails_on_a_reset_record_in_the_old_form(tmp_path, damage):
    write_wakeup(tmp_path, excursion(0.0), excursion(0.0), [1, 1, 1, -1], 0.4)
    record = tmp_path / "reset.txt"
    if damage == "missing":
        record.unlink()
    elif damage == "no ready column":
        np.savetxt(record, np.loadtxt(record)[:, :2])
    else:
        np.savetxt(record, np.loadtxt(record)[:-200])
    with pytest.raises(MeasureError):
        post.wakeup(tmp_path, CLOCK, 256, 1.8)
    arguments = ["wakeup", "--clock", "10.24e6", "--cycles", "256", "--folder", str(tmp_path)]
    assert post.main(arguments) == 1


def first_order_bits(samples):
    """A first-order 1-bit coder, whose bitstream follows its input in the mean."""
    state, bits = 0.0, []
    for sample in samples:
        bit = 1.0 if state >= 0 else -1.0
        state += sample - bit
        bits.append(bit)
    return np.array(bits)


def test_swing_tone_gain_of_a_known_bitstream(tmp_path, capsys):
    time = np.arange(0, 40e-6, 5e-9)
    tone = 0.4 * np.sin(2 * math.pi * 60e3 * time)
    edges = np.floor(time / PERIOD) * PERIOD
    # a first-order 1-bit coder of half the input gives a tone gain of 0.5
    samples = 0.5 * 0.4 * np.sin(2 * math.pi * 60e3 * np.arange(0, 40e-6, PERIOD)) / 0.8
    bits = first_order_bits(samples)
    level = np.where(bits[(edges / PERIOD).round().astype(int)] > 0, 1.8, 0.0)
    np.savetxt(tmp_path / "bits.txt", np.column_stack([time, level, tone]))
    write_drive(tmp_path, time, level)
    (tmp_path / "run.log").write_text("window_start_s = 2e-6\n")
    post.swing(tmp_path, CLOCK, 60e3, 320, 1.8)
    assert figures(capsys)["tone_gain"] == pytest.approx(0.5, abs=0.02)


def test_swing_tone_gain_does_not_hang_on_the_decisions_at_the_record_ends(tmp_path, capsys):
    # On the ideal loop the 320-cycle window from cycle 577 reads 0.979 with a plain fit.
    count, start = 64 + 4096, 577
    bits, _, _ = simulate(Coefficients(), tone(count, 60e3 / CLOCK, -3))
    inputs = tone(count, 60e3 / CLOCK, -3)
    own = post.tone_gain(bits[64:], inputs[64:] / 0.8, 60e3 / CLOCK)
    time = np.arange(0, count * PERIOD, 5e-9)
    cycle = np.floor(time * CLOCK + 1e-9).astype(int)
    level = np.where(bits[cycle] > 0, 1.8, 0.0)
    np.savetxt(tmp_path / "bits.txt", np.column_stack([time, level, 0.8 * 10 ** (-3 / 20) * np.sin(2 * math.pi * 60e3 * time)]))
    write_drive(tmp_path, time, level)
    (tmp_path / "run.log").write_text(f"window_start_s = {start * PERIOD - 1e-9}\n")
    post.swing(tmp_path, CLOCK, 60e3, 320, 1.8)
    assert figures(capsys)["tone_gain"] == pytest.approx(own, abs=1e-3)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.run_value(tmp_path, "window_start_s")


def test_missing_figure_names_its_log(tmp_path):
    (tmp_path / "post.log").write_text("cm_error_mv = 0.300\n")
    with pytest.raises(MeasureError, match="post.log holds no wake_time_us"):
        post.run_value(tmp_path, "wake_time_us", "post.log")


def test_log_figures_keep_the_printed_order(tmp_path):
    (tmp_path / "run.log").write_text("t_ready             =  2.8e-06 targ=  2.8e-06\npost: note\nx1_peak_v=0.3\n"
                                      "t_ready = 3e-06\n")
    assert post.log_figures(tmp_path) == [("t_ready", "2.8e-06"), ("x1_peak_v", "0.3"), ("t_ready", "3e-06")]
    with pytest.raises(MeasureError):
        post.log_figures(tmp_path, "post.log")


def test_bitstream_reads_back(tmp_path):
    bits = np.array([1.0, -1.0, -1.0, 1.0, 1.0])
    post.write_bitstream(tmp_path, bits)
    assert (tmp_path / "bitstream.txt").read_text() == "1\n-1\n-1\n1\n1\n"
    assert np.array_equal(post.read_bitstream(tmp_path, 5), bits)


@pytest.mark.parametrize("damage, message", [
    ("missing", "is missing"),
    ("garbled", "not a decision"),
    ("zero", "neither"),
    ("two", "neither"),
    ("short", "fewer than 8"),
])
def test_bitstream_fails_on_a_bad_record(tmp_path, damage, message):
    lines = ["1", "-1"] * 4
    if damage == "garbled":
        lines[3] = "-1?"
    elif damage == "zero":
        lines[5] = "0"
    elif damage == "two":
        lines[5] = "2"
    elif damage == "short":
        lines = lines[:7]
    if damage != "missing":
        (tmp_path / "bitstream.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        post.read_bitstream(tmp_path, 8)


def write_coherent(folder, hd3_dbc, count=2048, preroll=256, tone_bin=3):
    """A record of the ideal loop coding a -6 dBFS tone at the bin and its third harmonic at hd3_dbc."""
    inputs = tone(count + preroll, tone_bin / count, -6, phase=0.5)
    inputs += tone(count + preroll, 3 * tone_bin / count, -6 + hd3_dbc, phase=1.5)
    bits, _, _ = simulate(Coefficients(), inputs)
    time = np.arange(0, (count + preroll + 1) * PERIOD, 5e-9)
    cycle = np.minimum(np.floor(time / PERIOD + 1e-9).astype(int), len(bits) - 1)
    level = np.where(bits[cycle] > 0, 1.8, 0.0)
    np.savetxt(folder / "bits.txt", np.column_stack([time, level]))
    write_drive(folder, time, level)
    (folder / "run.log").write_text(f"window_start_s = {(preroll - 0.5) * PERIOD}\n")
    return bits[preroll:]


def test_linearity_reads_a_known_third_harmonic(tmp_path, capsys):
    bits = write_coherent(tmp_path, -60)
    post.linearity(tmp_path, CLOCK, 3, 2048, 1.8)
    found = figures(capsys)
    assert found["hd3_dbc"] == pytest.approx(-60, abs=1)
    assert max(found["hd2_dbc"], found["hd4_dbc"], found["hd5_dbc"]) < -80
    assert found["thd_dbc"] == pytest.approx(-60, abs=1)
    assert found["sndr_db"] == pytest.approx(60, abs=1.5)
    assert np.array_equal(post.read_bitstream(tmp_path, 2048), bits)


def test_linearity_fails_on_a_missing_record(tmp_path):
    write_coherent(tmp_path, -60)
    (tmp_path / "bits.txt").unlink()
    arguments = ["linearity", "--clock", "10.24e6", "--bin", "3", "--cycles", "2048", "--folder", str(tmp_path)]
    assert post.main(arguments) == 1
    assert not (tmp_path / "bitstream.txt").exists()


def test_command_line_fails_on_a_missing_record(tmp_path):
    (tmp_path / "run.log").write_text("window_start_s = 2e-6\n")
    assert post.main(["function", "--clock", "10.24e6", "--bin", "5", "--cycles", "4096", "--folder", str(tmp_path)]) == 1


def test_command_line_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "run.log").write_text("enable_s = 1e-6\n")
    (tmp_path / "wake.txt").write_text("0 1.8 0.4 0.9 0.9 0.9\n")
    assert post.main(["wakeup", "--clock", "10.24e6", "--cycles", "256", "--folder", str(tmp_path)]) == 1


def test_swing_window_starting_between_edges_samples_after_each_edge(tmp_path, capsys):
    time = np.arange(0, 40e-6, 1e-9)
    cycle = np.floor(time / PERIOD + 1e-9).astype(int)
    phase = time / PERIOD - cycle
    level = np.where(first_order_bits(0.5 * np.sin(2 * math.pi * 60e3 * np.arange(cycle[-1] + 1) * PERIOD))[cycle] > 0, 1.8, 0.0)
    # the retimed output passes mid-level from 0.03 to 0.1 Ts after each edge
    level = np.where((phase > 0.03) & (phase < 0.1), 0.9, level)
    tone = 0.4 * np.sin(2 * math.pi * 60e3 * time)
    np.savetxt(tmp_path / "bits.txt", np.column_stack([time, level, tone]))
    write_drive(tmp_path, time, level)
    gains = []
    for offset in (0.0, 0.47):
        (tmp_path / "run.log").write_text(f"window_start_s = {2e-6 + offset * PERIOD}\n")
        post.swing(tmp_path, CLOCK, 60e3, 320, 1.8)
        gains.append(figures(capsys)["tone_gain"])
    assert gains[1] == pytest.approx(gains[0], rel=0.02)


def test_first_edge_rounds_up_to_a_whole_period():
    assert post.first_edge(2.5 * PERIOD, CLOCK) == pytest.approx(3 * PERIOD)
    assert post.first_edge(3 * PERIOD, CLOCK) == pytest.approx(3 * PERIOD)
