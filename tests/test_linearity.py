"""Tests of the harmonic distortion record."""
import importlib.util
from pathlib import Path

import pytest

from sapct.measure import MeasureError

CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("linearity", Path(__file__).parent.parent / "scripts" / "linearity.py")
linearity = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(linearity)


def test_runs_are_read_and_sorted_by_level():
    runs = linearity.read_runs(CASES / "linearity_runs")
    assert [row["level_dbfs"] for row in runs] == [-6.0, -3.0]
    assert runs[1]["hd3_dbc"] == pytest.approx(-84.9)
    assert runs[0]["thd_dbc"] == pytest.approx(-86.0)


def test_page_lists_every_level(tmp_path):
    output = tmp_path / "linearity.md"
    assert linearity.main([str(CASES / "linearity_runs"), "a test run", str(output)]) == 0
    text = output.read_text()
    assert "| -6 | -95.0 | -90.0 |" in text and "| -3 | -91.7 | -84.9 |" in text


def test_ideal_loop_floor_lies_below_the_transistor_figures():
    assert linearity.ideal_thd(-3) < -70


def test_garbled_or_missing_figures_fail(tmp_path):
    with pytest.raises(MeasureError):
        linearity.read_runs(CASES / "linearity_missing")
    with pytest.raises(MeasureError):
        linearity.read_runs(tmp_path)
    assert linearity.main([str(CASES / "linearity_missing"), "a test run", str(tmp_path / "out.md")]) == 1
