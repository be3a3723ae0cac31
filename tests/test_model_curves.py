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
