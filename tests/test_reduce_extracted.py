"""Extracted netlist reduced for the whole-loop benches"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import reduce_extracted as mp

CASES = os.path.join(os.path.dirname(__file__), "cases")


def merged():
    with open(os.path.join(CASES, "extracted_units.spice")) as f:
        return mp.merge(f.read().splitlines())


def line(out, name):
    return next(l for l in out if l.split()[0] == name)


def test_flipped_fingers_merge_with_areas_by_net():
    out = merged()
    x0 = mp.params(line(out, "X0").split()[6:])
    # net a: 1 + 1, net b: 3 + 5, over two units
    assert (x0["ad"], x0["as"], x0["m"], x0["mult"]) == ("1", "4", "2", "2")
    assert not any(l.startswith("X1 ") for l in out)


def test_other_size_stays_apart():
    assert "m=" not in line(merged(), "X2")


def test_shorted_dummies_dropped_series_strips_kept():
    names = [l.split()[0] for l in merged()]
    assert "X3" not in names and "X6" not in names
    assert "X4" in names and "X5" in names


def test_capacitor_units_merge():
    assert line(merged(), "X7").endswith("m=2 mult=2")


def test_small_couplings_go_to_ground_large_stay():
    out = merged()
    # 0.5 fF a-b goes to both ends; 2 fF and 3 fF a-vss add; 5 fF b-g stays
    assert "Cw1 b g 5e-15" in out
    assert "Cg0 a vss 5.5e-15" in out and "Cg1 b vss 5e-16" in out
    assert not any(l.split()[0] in ("Cw0", "Cw2", "Cw3") for l in out)


def test_garbled_capacitor_fails():
    with pytest.raises(ValueError):
        mp.merge([".subckt c a b", "Cw0 a b", ".ends c"])


def test_garbled_device_fails():
    with pytest.raises(ValueError):
        mp.merge([".subckt c a b", "X0 a b nonsense w=1", ".ends c"])


def test_missing_ends_fails():
    with pytest.raises(ValueError):
        mp.merge([".subckt c a b", "X0 a b sky130_fd_pr__cap_mim_m3_1 w=1 l=1"])
