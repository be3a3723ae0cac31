"""Tests of the model curves' readings."""
import importlib.util
from pathlib import Path

import pytest

from sapct.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_curves", ROOT / "scripts" / "model_curves.py")
curves = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(curves)

# level, SNDR, tone gain, x1 peak, x2 peak
ROWS = [(-60, 20.0, 0.5, 0.1, 0.1), (-40, 36.0, 1.00, 0.2, 0.1), (-10, 68.5, 0.99, 0.3, 0.1),
        (-6, 71.0, 0.99, 0.3, 0.1), (-1, 69.0, 0.99, 0.4, 0.3), (0, 47.0, 0.99, 0.5, 1.3), (1, 27.0, 0.9, 1.3, 8.0)]


def test_levels_that_meet_the_required_sndr():
    print("model_curves: levels meeting 68 dB")
    assert curves.meets(ROWS) == (-10, -1)
    assert curves.meets([(0, 60.0, 1, 0, 0)]) is None


def test_largest_level_that_converts_stops_at_swing_or_gain():
    print("model_curves: largest converting level")
    assert curves.converts(ROWS) == -1
    rows = [row if row[0] != -6 else (-6, 71.0, 0.95, 0.3, 0.1) for row in ROWS]
    assert curves.converts(rows) == -10
    assert curves.converts([(-40, 30.0, 0.5, 0.1, 0.1)]) is None


def test_block_figures_must_be_numbers(tmp_path):
    print("model_curves: block figures from the model log")
    (tmp_path / "command.log").write_text("r_in1 = 160000\nmodel: fast mode\nc1_fast = 3.6e-12\n")
    assert curves.block_figures(tmp_path) == {"r_in1": 160000.0, "c1_fast": 3.6e-12}
    (tmp_path / "command.log").write_text("r_in1 = 16O000\n")
    with pytest.raises(MeasureError):
        curves.block_figures(tmp_path)
    with pytest.raises(MeasureError):
        curves.block_figures(tmp_path / "missing")


def test_highest_converting_level_in_both_orders():
    print("model_curves: highest converting level of a record set")
    levels = [(-3, True), (-2, True), (-1, False), (0, True)]
    assert curves.highest_converting(levels) == -2
    assert curves.highest_converting(list(reversed(levels))) == -2
    assert curves.highest_converting([(-3, False), (0, True)]) is None


def test_converts_holds_each_peak_to_its_own_limit():
    rows = [(-6, 71.0, 1.0, 0.3, 0.1), (-1, 69.0, 1.0, 0.4, 1.0), (0, 47.0, 0.99, 0.5, 1.5)]
    assert curves.converts(rows) == -6
    assert curves.converts(rows, (1.55, 1.55)) == 0
    assert curves.converts(rows, (1.55, 1.2)) == -1
    assert curves.converts(rows, (0.45, 1.55)) == -1


def clipped_loop():
    amplifier = curves.model.Amplifier(clip=1.75)
    return curves.model.Loop(first=amplifier, second=amplifier)


def test_model_overload_case_on_a_known_dc_and_tone():
    print("model_curves: the model on overload terms")
    loop = clipped_loop()
    assert curves.rail_limits(loop) == pytest.approx((1.55, 1.55))
    small = curves.overload_case(loop, curves.records.Case("dc", "overload_dc", {"level": 0.5}, "dc"), 2e-6)
    assert abs(small["figure"]) < 1.0 and small["converts"]
    large = curves.overload_case(loop, curves.records.Case("dc", "overload_dc", {"level": 1.2}, "dc"), 2e-6)
    assert not large["converts"] and max(large["x1"], large["x2"]) <= 1.75 + 1e-12
    tone = curves.overload_case(loop, curves.records.Case("tone", "overload_tone", {"dbfs": -6, "fin": 20e3},
                                                          "tone"), 2e-6)
    assert tone["figure"] == pytest.approx(1.0, abs=0.01) and tone["converts"]


def test_overload_rows_need_the_transistor_runs(tmp_path):
    with pytest.raises(MeasureError):
        curves.overload_rows(clipped_loop(), tmp_path)
