"""Tests of the power bench: deck composition, figures from a log, and its exit status."""
import re
from fractions import Fraction
from pathlib import Path

import pytest

from sapct import blocks, power
from sapct.blocks import BlockError

CASES = Path(__file__).parent / "cases"
HEADER = CASES / "power_header.spice"
NETLIST = CASES / "blocks_deck.sp"
GOOD = (CASES / "power_good.log").read_text()


@pytest.mark.parametrize("mode", power.MODES)
def test_composed_deck_has_header_and_netlist_after_its_title(mode):
    print(f"power: composed {mode} deck")
    lines = power.deck_text(mode, HEADER, NETLIST).split("\n")
    assert lines[0] == f"* Operating power, {mode} mode"
    assert lines[1] == f'.include "{HEADER.resolve()}"'
    assert lines[2] == f'.include "{NETLIST.resolve()}"'
    # the deck's own includes name the project's cells from any run folder
    cells = [line.split()[1] for line in lines[3:] if line.lower().startswith(".include")]
    assert [Path(cell).name for cell in cells] == ["integrator1.spice", "integrator2.spice", "sapct.spice"]
    assert all(Path(cell).is_absolute() and Path(cell).exists() for cell in cells)
    assert sum(line.startswith("Xdut ") for line in lines) == 1
    assert not any(re.match(r"(?i)\.options?\b", line) for line in lines)


def test_header_without_integration_options_fails():
    print("power: a header without the sign-off options must fail")
    with pytest.raises(BlockError):
        power.deck_text("fast", CASES / "power_header_no_option.spice", NETLIST)


def test_slow_window_spans_whole_slow_periods():
    print("power: the slow window")
    deck = power.deck_path("slow").read_text()
    start, stop = re.search(r"(?m)^meas tran w_slow avg p_slow from=(\S+)u to=(\S+)u$", deck).groups()
    periods = (Fraction(stop) - Fraction(start)) * Fraction(256, 100)
    assert periods.denominator == 1 and periods == 25


def test_log_with_both_figures_gives_them():
    print("power: figures from a good log")
    assert power.read_figure(GOOD, "fast") == 0.9803344
    assert power.read_figure(GOOD, "slow") == 0.2901411


@pytest.mark.parametrize("case, mode", [("power_missing.log", "slow"), ("power_garbled.log", "slow"),
                                        ("power_zero.log", "fast"), ("power_timestep.log", "fast"),
                                        ("power_late.log", "slow"), ("power_short.log", "fast")])
def test_missing_garbled_or_void_figure_fails(case, mode):
    print(f"power: {case} must fail")
    with pytest.raises(BlockError):
        power.read_figure((CASES / case).read_text(), mode)


def signoff_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(HEADER))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))


def test_both_figures_are_printed(monkeypatch, tmp_path, capsys):
    print("power: both decks run")
    signoff_environment(monkeypatch, tmp_path)
    ran = []
    monkeypatch.setattr(blocks, "run_text", lambda name, text, folder, minutes: ran.append(name) or GOOD)
    assert power.main() == 0
    assert ran == ["power_fast", "power_slow"]
    printed = capsys.readouterr().out
    assert "fast_mw = 0.980334\n" in printed and "slow_mw = 0.290141\n" in printed


@pytest.mark.parametrize("failing", ["power_fast", "power_slow"])
def test_a_failed_run_exits_non_zero(monkeypatch, tmp_path, capsys, failing):
    print(f"power: {failing} fails")
    signoff_environment(monkeypatch, tmp_path)

    def run(name, text, folder, minutes):
        if name == failing:
            raise BlockError(f"{name}: ngspice exited with code 1")
        return GOOD

    monkeypatch.setattr(blocks, "run_text", run)
    assert power.main() == 1
    assert "_mw =" not in capsys.readouterr().out


def test_a_missing_corner_exits_non_zero(monkeypatch):
    print("power: no corner given")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert power.main() == 1
