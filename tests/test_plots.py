"""Tests of the datasheet plots."""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from sapct.measure import MeasureError

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

CLOCK = 10.24e6
PERIOD = 1 / CLOCK


def write_wakeup(folder, stop=30.5e-6):
    """A wake-up record on a 5 ns grid whose common modes settle to 0.9 V after enable."""
    time = np.arange(0, stop, 5e-9)
    mode = 0.9 + np.where(time > 1e-6, 0.5 * np.exp(-(time - 1e-6) / 0.5e-6), 0.5)
    level = np.where(np.floor(time / PERIOD) % 2 == 0, 1.8, 0.0)
    columns = [time, level, np.full_like(time, 0.4), mode + 0.1, mode - 0.1, mode + 0.05, mode - 0.05]
    np.savetxt(folder / "wake.txt", np.column_stack(columns))
    (folder / "run.log").write_text("t_ready             =  2.8e-06\nenable_s = 1e-6\n")
    (folder / "post.log").write_text("wake_time_us = 2.0000\ncm_error_mv = 0.300\nconvert_time_us = 2.0508\n")


def write_swing(folder, stop=40.5e-6):
    """A swing record with tones on both integrators and the input on its own grid."""
    time = np.arange(0, stop, 1e-9)
    tone = np.sin(2 * math.pi * 60e3 * time)
    np.savetxt(folder / "swing.txt", np.column_stack([time, 0.3 * tone, 0.1 * tone]))
    grid = np.arange(0, stop, 5e-9)
    level = np.where(np.floor(grid / PERIOD) % 2 == 0, 1.8, 0.0)
    np.savetxt(folder / "bits.txt", np.column_stack([grid, level, 0.566 * np.sin(2 * math.pi * 60e3 * grid)]))
    (folder / "run.log").write_text("x1_peak_v = 3.0e-01\nx2_peak_v = 1.0e-01\nwindow_start_s = 8.23589E-06\n")


@pytest.mark.parametrize("offset", [0.9, -0.3])
def test_settled_level_ignores_clock_ripple_and_early_transient(offset):
    time = np.arange(0, 10e-6, 1e-9)
    level = offset + 0.05 * np.sin(2 * math.pi * CLOCK * time) + 0.4 * np.exp(-time / 0.2e-6)
    assert plots.settled_level(time, level, CLOCK) == pytest.approx(offset, abs=1e-4)


def test_settled_level_follows_the_late_value():
    time = np.arange(0, 10e-6, 1e-9)
    level = np.where(time < 10e-6 - 16 * PERIOD, 0.0, 1.0)
    assert plots.settled_level(time, level, CLOCK) == pytest.approx(0.5, abs=0.01)


def test_settled_level_needs_the_whole_window():
    time = np.arange(0, 20 * PERIOD, 1e-9)
    with pytest.raises(MeasureError):
        plots.settled_level(time, np.ones_like(time), CLOCK)


def test_wakeup_plot_is_written(tmp_path):
    write_wakeup(tmp_path)
    output = tmp_path / "wakeup.png"
    assert plots.main(["wakeup", str(tmp_path), str(output)]) == 0
    assert 0 < output.stat().st_size < 100_000


def test_swing_plot_is_written(tmp_path):
    write_swing(tmp_path)
    output = tmp_path / "swing.png"
    assert plots.main(["swing", str(tmp_path), str(output)]) == 0
    assert 0 < output.stat().st_size < 100_000


def test_spectrum_keeps_its_two_argument_form(tmp_path):
    # code a bin-5 tone with a first-order 1-bit loop
    state, bits = 0.0, []
    for sample in 0.5 * np.sin(2 * math.pi * 5 * np.arange(4096) / 4096):
        bits.append(1 if state >= 0 else -1)
        state += sample - bits[-1]
    np.savetxt(tmp_path / "bitstream.txt", bits, fmt="%d")
    output = tmp_path / "spectrum.png"
    assert plots.main([str(tmp_path), str(output)]) == 0
    assert output.stat().st_size > 0


@pytest.mark.parametrize("damage", ["missing record", "garbled line", "short record", "no post figure"])
def test_wakeup_plot_fails_on_a_bad_run(tmp_path, damage):
    write_wakeup(tmp_path, stop=3e-6 if damage == "short record" else 30.5e-6)
    if damage == "missing record":
        (tmp_path / "wake.txt").unlink()
    elif damage == "garbled line":
        with open(tmp_path / "wake.txt", "a") as handle:
            handle.write("3.1e-05 1.8 0.4 nan? 0.9 0.9\n")
    elif damage == "no post figure":
        (tmp_path / "post.log").write_text("post: the record is too short\n")
    output = tmp_path / "wakeup.png"
    assert plots.main(["wakeup", str(tmp_path), str(output)]) == 1
    assert not output.exists()


@pytest.mark.parametrize("damage", ["missing record", "short record", "no window start"])
def test_swing_plot_fails_on_a_bad_run(tmp_path, damage):
    write_swing(tmp_path, stop=20e-6 if damage == "short record" else 40.5e-6)
    if damage == "missing record":
        (tmp_path / "swing.txt").unlink()
    elif damage == "no window start":
        (tmp_path / "run.log").write_text("x1_peak_v = 3.0e-01\nx2_peak_v = 1.0e-01\n")
    output = tmp_path / "swing.png"
    assert plots.main(["swing", str(tmp_path), str(output)]) == 1
    assert not output.exists()


@pytest.mark.parametrize("damage", ["missing record", "value of zero", "short record"])
def test_spectrum_fails_on_a_bad_bitstream(tmp_path, damage):
    bits = np.tile([1, -1], 2048)
    if damage == "value of zero":
        bits[100] = 0
    elif damage == "short record":
        bits = bits[:4000]
    if damage != "missing record":
        np.savetxt(tmp_path / "bitstream.txt", bits, fmt="%d")
    output = tmp_path / "spectrum.png"
    assert plots.main(["spectrum", str(tmp_path), str(output)]) == 1
    assert not output.exists()
