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


def test_record_spread_is_read_from_the_model_log(tmp_path):
    print("results: the spread of one record")
    (tmp_path / "command.log").write_text("segment_std_fast_db = 0.93\nsegment_std_slow_db = 1.46\n")
    assert "0.93 dB" in results.record_spread(tmp_path)
    (tmp_path / "command.log").write_text("segment_mean_fast_db = 72.92\n")
    try:
        results.record_spread(tmp_path)
    except SystemExit as stop:
        assert "segment_std_fast_db" in str(stop)
    else:
        raise AssertionError("a log without the spread must stop the script")
