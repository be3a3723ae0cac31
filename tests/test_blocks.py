"""Tests of the block characterisation code."""
from pathlib import Path

import numpy as np
import pytest

from sapct import blocks
from sapct.blocks import BlockError
from sapct.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def ramp_record(path, gain, alpha, offset, supply=1.8, extreme=1.6, lag=0.0, clips=(np.inf, np.inf)):
    """A sweep record down to -extreme, up to +extreme and back, with a tanh transfer, a ramp lag and a clip."""
    time = np.linspace(0, 2.06e-3, 2061)
    ideal = np.interp(time, [0, 20e-6, 40e-6, 1040e-6, 1060e-6, 2060e-6],
                      [0, -extreme, -extreme, extreme, extreme, -extreme])
    rising = (time > 40e-6) & (time < 1040e-6)
    falling = time > 1060e-6
    delayed = ideal - lag * rising + lag * falling
    measured = np.clip(gain * np.tanh(alpha * delayed) / alpha + offset, -clips[1], clips[0])
    np.savetxt(path, np.column_stack([time, ideal, measured, np.full_like(time, supply)]), fmt="%.12e")


def test_parse_figures_takes_the_last_of_each_name():
    print("blocks: figures from a good log")
    text = (CASES / "blocks_good.log").read_text()
    figures = blocks.parse_figures(text, ["a0_1_fast", "gbw_1_fast", "r_s", "comparator_offset_v"])
    assert figures == {"a0_1_fast": 1054.92, "gbw_1_fast": 3.36252e7, "r_s": 2540.0,
                       "comparator_offset_v": -4.426398e-07}
    blocks.check_log(text)


@pytest.mark.parametrize("case", ["blocks_missing.log", "blocks_garbled.log", "blocks_nan.log"])
def test_missing_or_garbled_figure_fails(case):
    print(f"blocks: {case} must fail")
    text = (CASES / case).read_text()
    with pytest.raises(BlockError):
        blocks.parse_figures(text, ["a0_1_fast", "gbw_1_fast"])


@pytest.mark.parametrize("case", ["blocks_error.log", "blocks_timestep.log"])
def test_ngspice_error_line_fails(case):
    print(f"blocks: {case} must fail")
    text = (CASES / case).read_text()
    assert blocks.parse_figures(text, ["a0_1_fast"])["a0_1_fast"] == 1054.92
    with pytest.raises(BlockError):
        blocks.check_log(text)


def test_block_error_is_a_measure_error():
    assert issubclass(BlockError, MeasureError)


def test_compose_puts_includes_after_the_title(tmp_path):
    print("blocks: composed deck")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    text = blocks.compose(CASES / "blocks_deck.sp", header, netlist)
    lines = text.split("\n")
    assert lines[0] == "Two-resistor divider"
    assert lines[1] == f'.include "{header.resolve()}"'
    assert lines[2] == f'.include "{netlist.resolve()}"'
    assert lines[3] == "Vdd vdd 0 {vdd}"
    assert lines[-2:] == [".end", ""]
    assert text.count("Two-resistor divider") == 1


def test_own_copy_of_a_netlist_cell_is_dropped():
    print("blocks: a deck's own copy of an extracted cell")
    body = (CASES / "blocks_cells_deck.sp").read_text().split("\n")[1:]
    kept = blocks.own_copies(body, CASES / "divider_extracted.spice", root=CASES)
    assert ".include divider_cell.spice" not in kept
    assert ".include load_cell.spice" in kept
    assert len(kept) == len(body) - 1


def test_cells_the_netlist_lacks_are_kept():
    print("blocks: a deck's cells that the netlist does not hold")
    body = (CASES / "blocks_cells_deck.sp").read_text().split("\n")[1:]
    assert blocks.own_copies(body, CASES / "blocks_deck.sp", root=CASES) == body


def test_missing_cell_file_fails():
    print("blocks: a deck that includes a missing cell file must fail")
    body = (CASES / "blocks_missing_deck.sp").read_text().split("\n")[1:]
    with pytest.raises(BlockError):
        blocks.own_copies(body, CASES / "divider_extracted.spice", root=CASES)


def test_fit_recovers_gain_alpha_and_offset():
    print("blocks: compression fit on a synthetic transfer")
    ideal = np.linspace(-1.6, 1.6, 321)
    measured = 0.998 * np.tanh(0.35 * ideal) / 0.35 - 3e-3
    gain, alpha, offset = blocks.fit_compression(ideal, measured)
    assert gain == pytest.approx(0.998, rel=1e-5)
    assert alpha == pytest.approx(0.35, rel=1e-4)
    assert offset == pytest.approx(-3e-3, abs=1e-7)


def test_fit_keeps_sign_of_gain_and_offset_and_finds_no_compression_in_a_line():
    ideal = np.linspace(-1.6, 1.6, 321)
    gain, alpha, offset = blocks.fit_compression(ideal, -0.5 * ideal + 2e-3)
    assert gain == pytest.approx(-0.5, rel=1e-6)
    assert alpha == pytest.approx(0.0, abs=1e-3)
    assert offset == pytest.approx(2e-3, abs=1e-8)


def test_sweep_record_averages_the_two_ramps(tmp_path):
    print("blocks: sweep record with a ramp lag")
    path = tmp_path / "sweep.txt"
    ramp_record(path, 0.999, 0.2, 1e-3, lag=50e-6)
    gain, alpha, offset = blocks.sweep_figures(path)
    assert gain == pytest.approx(0.999, rel=1e-3)
    assert alpha == pytest.approx(0.2, rel=1e-2)
    assert offset == pytest.approx(1e-3, abs=2e-6)


def test_fit_range_follows_the_supply(tmp_path):
    path = tmp_path / "sweep.txt"
    ramp_record(path, 1.0, 0.1, 0.0, supply=1.7)
    (rising, falling) = blocks.read_sweep(path)
    assert rising[0][0] == pytest.approx(-1.6) and rising[0][-1] == pytest.approx(1.6)
    assert np.all(np.diff(falling[0]) > 0)
    assert blocks.sweep_figures(path)[1] == pytest.approx(0.1, rel=1e-4)


def test_clip_level_is_the_lower_side_in_both_orders(tmp_path):
    print("blocks: clip of a sweep record")
    path = tmp_path / "sweep.txt"
    for clips in ((1.70, 1.75), (1.75, 1.70)):
        ramp_record(path, 1.0, 0.05, 0.0, extreme=2.4, clips=clips)
        assert blocks.clip_level(path) == pytest.approx(1.70, abs=1e-9)

    # the fit keeps to the nearly linear part
    gain, alpha, _ = blocks.sweep_figures(path)
    assert gain == pytest.approx(1.0, rel=1e-6) and alpha == pytest.approx(0.05, rel=1e-4)


def clip_drive(alpha, level):
    """Drive at which a unit-gain tanh transfer reaches an output level."""
    return float(np.arctanh(alpha * level) / alpha)


def test_fit_ends_below_a_clip_inside_the_window(tmp_path):
    print("blocks: compression fit below a clip at 1.45 V")
    path = tmp_path / "sweep.txt"
    ramp_record(path, 1.0, 0.05, 0.0, extreme=2.4, lag=2e-3, clips=(1.45, 1.45))
    limit, onset = blocks.fit_window(blocks.read_sweep(path))
    assert onset == pytest.approx(clip_drive(0.05, 1.45), abs=0.015)
    assert limit == pytest.approx(onset - blocks.ONSET_MARGIN_V, abs=1e-9)
    gain, alpha, _ = blocks.sweep_figures(path)
    assert gain == pytest.approx(1.0, rel=1e-4)
    assert alpha == pytest.approx(0.05, rel=1e-3)


def test_clip_above_the_window_leaves_it_at_its_bound(tmp_path):
    path = tmp_path / "sweep.txt"
    ramp_record(path, 1.0, 0.05, 0.0, extreme=2.4, clips=(1.9, 1.9))
    limit, onset = blocks.fit_window(blocks.read_sweep(path))
    assert onset == pytest.approx(clip_drive(0.05, 1.9), abs=0.015)
    assert limit == pytest.approx(blocks.FIT_V)
    assert blocks.sweep_figures(path)[1] == pytest.approx(0.05, rel=1e-3)


def test_sweep_without_a_clip_is_fitted_to_the_bound(tmp_path):
    path = tmp_path / "sweep.txt"
    ramp_record(path, 1.0, 0.05, 0.0)
    assert blocks.fit_window(blocks.read_sweep(path)) == (pytest.approx(blocks.FIT_V), None)


def test_clip_below_a_usable_window_fails(tmp_path):
    print("blocks: a clip at 0.9 V must fail")
    path = tmp_path / "sweep.txt"
    ramp_record(path, 1.0, 0.05, 0.0, extreme=2.4, clips=(0.9, 0.9))
    with pytest.raises(BlockError):
        blocks.sweep_figures(path)


@pytest.mark.parametrize("clips", [(1.5, 1.3), (1.3, 1.5)])
def test_onset_is_the_lower_side_in_both_orders(tmp_path, clips):
    print(f"blocks: clips at {clips[0]} V and -{clips[1]} V")
    path = tmp_path / "sweep.txt"
    ramp_record(path, 1.0, 0.05, 0.0, extreme=2.4, clips=clips)
    limit, onset = blocks.fit_window(blocks.read_sweep(path))
    assert onset == pytest.approx(clip_drive(0.05, 1.3), abs=0.015)
    assert limit == pytest.approx(onset - blocks.ONSET_MARGIN_V, abs=1e-9)
    assert blocks.sweep_figures(path)[1] == pytest.approx(0.05, rel=1e-3)


@pytest.mark.parametrize("extreme, clips", [(1.6, (1.70, 1.70)), (2.4, (np.inf, np.inf)), (2.4, (1.70, np.inf))])
def test_sweep_that_never_clips_fails(tmp_path, extreme, clips):
    path = tmp_path / "sweep.txt"
    ramp_record(path, 1.0, 0.05, 0.0, extreme=extreme, clips=clips)
    with pytest.raises(BlockError):
        blocks.clip_level(path)


@pytest.mark.parametrize("case", ["blocks_sweep_short.txt", "blocks_sweep_garbled.txt", "no_such_sweep.txt"])
def test_short_garbled_or_missing_sweep_fails(case):
    print(f"blocks: {case} must fail")
    with pytest.raises(BlockError):
        blocks.sweep_figures(CASES / case)


def test_too_few_points_fail():
    with pytest.raises(BlockError):
        blocks.fit_compression(np.linspace(-1, 1, 5), np.linspace(-1, 1, 5))


@pytest.mark.parametrize("figures", [{"edge_fast_ts": 1.08, "edge_slow_ts": 0.1, "comparator_offset_v": 0.0},
                                     {"edge_fast_ts": 0.1, "edge_slow_ts": -0.02, "comparator_offset_v": 0.0},
                                     {"edge_fast_ts": 0.1, "edge_slow_ts": 0.1, "comparator_offset_v": -84e-3}])
def test_edge_from_another_cycle_or_offset_out_of_range_fails(figures):
    with pytest.raises(BlockError):
        blocks.check_edge(figures)
    blocks.check_edge({"edge_fast_ts": 0.1, "edge_slow_ts": 0.1, "comparator_offset_v": -16e-3})


def test_unknown_block_fails(tmp_path):
    with pytest.raises(BlockError):
        blocks.run_block("nothing", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_every_block_has_its_deck_and_the_results_cover_the_model():
    for name in blocks.FIGURES:
        assert (blocks.DECKS / f"{name}.sp").exists()
    keys = {key for names in blocks.RESULTS.values() for key in names}
    assert len(keys) == 35
    assert {"alpha_2_slow", "clip_1_fast", "offset_1_v", "noise_slow_v2hz", "edge_fast_ts", "r_s"} <= keys
