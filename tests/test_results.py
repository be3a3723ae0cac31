"""Tests of the results table."""
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("results", ROOT / "scripts" / "results.py")
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)


def test_worst_is_nearest_the_limit_in_either_order():
    print("results: worst of unequal values")
    upper = ("wake_time", "", "at most 4 us", "")
    lower = ("pm_int1_fast", "", "at least 55 deg", "")
    assert results.worst(upper, [2.1, 3.5]) == 3.5
    assert results.worst(upper, [3.5, 2.1]) == 3.5
    assert results.worst(lower, [61.0, 58.5]) == 58.5
    assert results.worst(lower, [58.5, 61.0]) == 58.5
    band = ("offset", "Offset", "within ±8 mV", "transistors")
    assert results.worst(band, [-7.35, 6.30]) == -7.35
    assert results.worst(band, [6.30, -7.35]) == -7.35
    assert results.worst(band, [-5.0, 6.30]) == 6.30
