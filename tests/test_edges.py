"""Tests of the DAC edge measurement on records with known edge times."""
import numpy as np
import pytest

from sapct import post
from sapct.measure import MeasureError, dac_edges, edge_figures

CLOCK = 10.24e6
PERIOD = 1 / CLOCK


def drive_record(delays, pattern, swing=1.8, rise=40e-12, start=0.0):
    """dp - dn on an uneven time grid, changing sign at the given delay after each clock edge.

    pattern[k] is the sign held after the edge of cycle k; delays[k] applies where the sign changes.
    """
    time, level = [start], [swing * pattern[0]]
    rng = np.random.default_rng(7)
    for cycle in range(1, len(pattern)):
        edge = start + cycle * PERIOD
        if pattern[cycle] != pattern[cycle - 1]:
            middle = edge + delays[cycle]
            # coarse points before, fine points through the ramp, as a simulator would take
            before = np.sort(edge + rng.uniform(0, delays[cycle] - rise, 5))
            ramp = np.linspace(middle - rise, middle + rise, 7)
            old, new = swing * pattern[cycle - 1], swing * pattern[cycle]
            time += list(before) + list(ramp)
            level += [old] * len(before) + list(old + (new - old) * (ramp - ramp[0]) / (ramp[-1] - ramp[0]))
        time += [edge + 0.6 * PERIOD]
        level += [swing * pattern[cycle]]
    time += [start + len(pattern) * PERIOD]
    level += [swing * pattern[-1]]
    return np.array(time), np.array(level)


def alternating(count):
    return [1 if cycle % 2 == 0 else -1 for cycle in range(count)]


def scattered(count, spread, seed=3):
    """Delays about 0.1 Ts with a known spread in each direction, drawn without regard to direction."""
    offsets = np.random.default_rng(seed).standard_normal(count)
    for parity in (0, 1):
        part = offsets[parity::2]
        offsets[parity::2] = (part - part.mean()) / part.std()
    return 0.1 * PERIOD + spread * offsets


def test_edges_at_a_known_delay():
    delays = np.full(64, 0.1 * PERIOD)
    time, level = drive_record(delays, alternating(64))
    delay, direction = dac_edges(time, level, CLOCK, PERIOD, 62)
    mean, spread, skew = edge_figures(delay, direction)
    assert len(delay) == 62
    assert mean * CLOCK == pytest.approx(0.1, abs=1e-6)
    assert spread < 1e-15 and abs(skew) < 1e-15


def test_spread_of_a_known_scatter():
    for spread in (5e-12, 10e-12):
        time, level = drive_record(scattered(64, spread), alternating(64))
        found = edge_figures(*dac_edges(time, level, CLOCK, PERIOD, 63))[1]
        assert found == pytest.approx(spread, rel=0.02)


@pytest.mark.parametrize("order", ["wide first", "narrow first"])
def test_spreads_that_differ_read_the_same_in_either_order(order):
    narrow, wide = scattered(32, 2e-12, seed=5), scattered(32, 20e-12, seed=6)
    delays = np.concatenate([wide, narrow] if order == "wide first" else [narrow, wide])
    time, level = drive_record(delays, alternating(64))
    found = edge_figures(*dac_edges(time, level, CLOCK, PERIOD, 63))[1]
    assert found * 1e12 == pytest.approx(np.sqrt((2 ** 2 + 20 ** 2) / 2), rel=0.05)


def test_rising_and_falling_edges_apart_give_skew_and_no_spread():
    # dp - dn rises after even cycles, 30 ps later than it falls after odd ones
    delays = [0.1 * PERIOD + (0.0 if cycle % 2 else 30e-12) for cycle in range(64)]
    time, level = drive_record(delays, alternating(64))
    mean, spread, skew = edge_figures(*dac_edges(time, level, CLOCK, PERIOD, 62))
    assert skew == pytest.approx(30e-12, rel=1e-3)
    assert spread < 1e-15
    assert mean == pytest.approx(0.1 * PERIOD + 15e-12, abs=1e-15)
    # the same offset on the falling edges reads with the other sign
    delays = [0.1 * PERIOD + (30e-12 if cycle % 2 else 0.0) for cycle in range(64)]
    time, level = drive_record(delays, alternating(64))
    assert edge_figures(*dac_edges(time, level, CLOCK, PERIOD, 62))[2] == pytest.approx(-30e-12, rel=1e-3)


def test_cycles_that_hold_their_decision_have_no_edge():
    pattern = [1, 1, -1, -1, -1, 1, -1, 1, 1, 1, -1, -1] * 4
    delays = np.full(len(pattern), 0.12 * PERIOD)
    time, level = drive_record(delays, pattern)
    delay, direction = dac_edges(time, level, CLOCK, PERIOD, len(pattern) - 2)
    changes = sum(pattern[cycle] != pattern[cycle - 1] for cycle in range(1, len(pattern) - 1))
    assert len(delay) == changes
    assert delay.mean() * CLOCK == pytest.approx(0.12, abs=1e-6)


def test_an_edge_in_the_second_half_of_its_cycle_fails():
    delays = np.full(64, 0.1 * PERIOD)
    delays[20] = 0.6 * PERIOD
    time, level = drive_record(delays, alternating(64))
    with pytest.raises(MeasureError):
        dac_edges(time, level, CLOCK, PERIOD, 62)


def test_a_glitch_within_a_cycle_fails():
    time, level = drive_record(np.full(64, 0.1 * PERIOD), alternating(64))
    # a short pulse through zero and back while the decision holds
    glitch = 30 * PERIOD + 0.3 * PERIOD
    keep = (time < glitch) | (time > glitch + 1e-9)
    time, level = time[keep], level[keep]
    insert = np.searchsorted(time, glitch)
    held = level[insert - 1]
    time = np.insert(time, insert, [glitch, glitch + 0.2e-9, glitch + 0.4e-9, glitch + 0.6e-9])
    level = np.insert(level, insert, [held, -held, -held, held])
    with pytest.raises(MeasureError):
        dac_edges(time, level, CLOCK, PERIOD, 62)


def test_a_record_with_one_edge_each_way_fails():
    pattern = [1] * 20 + [-1] * 20 + [1] * 24
    time, level = drive_record(np.full(64, 0.1 * PERIOD), pattern)
    with pytest.raises(MeasureError):
        dac_edges(time, level, CLOCK, PERIOD, 62)


def test_a_record_without_edges_fails():
    time = np.linspace(0, 64 * PERIOD, 2000)
    with pytest.raises(MeasureError):
        dac_edges(time, np.full_like(time, 1.8), CLOCK, PERIOD, 62)


def test_a_record_shorter_than_its_window_fails():
    time, level = drive_record(np.full(64, 0.1 * PERIOD), alternating(64))
    with pytest.raises(MeasureError):
        dac_edges(time, level, CLOCK, PERIOD, 80)


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_post_prints_mean_spread_and_skew_from_the_record(tmp_path, capsys):
    delays = scattered(64, 5e-12) + np.where(np.arange(64) % 2, 0.0, 20e-12)
    time, level = drive_record(delays, alternating(64))
    np.savetxt(tmp_path / "dac.txt", np.column_stack([time, level]))
    post.dac_edge(tmp_path, CLOCK, PERIOD, 63)
    found = figures(capsys)
    assert found["dac_edge_mean_ts"] == pytest.approx(0.1 + 10e-12 * CLOCK, abs=2e-5)
    assert found["dac_edge_spread_ps"] == pytest.approx(5.0, rel=0.03)
    assert found["dac_edge_skew_ps"] == pytest.approx(20.0, abs=0.5)


def test_post_fails_on_a_missing_or_garbled_drive_record(tmp_path):
    with pytest.raises(OSError):
        post.dac_edge(tmp_path, CLOCK, PERIOD, 62)
    (tmp_path / "dac.txt").write_text("0 1.8\n1e-9 1.8\n2e-9 x\n")
    with pytest.raises(MeasureError):
        post.dac_edge(tmp_path, CLOCK, PERIOD, 62)
