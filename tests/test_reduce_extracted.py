"""Extracted netlist reduced for the whole-loop benches"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import reduce_extracted as mp

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCHEMATIC = os.path.join(CASES, "extracted_chain_schematic.spice")
JUNCTION = "net_4_175_52_965"
MIDDLE = "net_3_685_3_105"

# head length of a 0.69 um strip, from the kit's res_high_po model
WEFF = 0.69 - 0.001
J = 0.247 + 345.8312 / (WEFF + 0.1558) / (317.3885 / WEFF)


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


def reduced(case, schematic=SCHEMATIC):
    with open(os.path.join(CASES, case)) as f:
        return mp.reduce(f.read().splitlines(), mp.read_schematic([schematic]))


def pieces(out):
    """Resistor lines as (end nets, length)."""
    found = []
    for l in out:
        words = l.split()
        if words[0].startswith("X") and mp.RES.search(l):
            found.append((frozenset(words[1:3]), float(mp.params(words[5:])["l"])))
    return sorted(found, key=lambda piece: sorted(piece[0]))


def ground(out):
    return {l.split()[1]: float(l.split()[3]) for l in out if l.startswith("Cg")}


def couplings(out):
    return {frozenset(l.split()[1:3]): float(l.split()[3])
            for l in out if l.startswith("C") and mp.GROUND not in l.split()[1:3]}


def test_shorted_dummies_dropped_series_strips_kept():
    print("reduce: units case, schematic of two pieces of 10 keeps both strips")
    out = reduced("extracted_units.spice", os.path.join(CASES, "extracted_chain_core.spice"))
    names = [l.split()[0] for l in out]
    assert "X3" not in names and "X6" not in names
    assert line(out, "X4") == "X4 a n1 vss sky130_fd_pr__res_high_po_0p69 l=10"
    assert line(out, "X5") == "X5 n1 b vss sky130_fd_pr__res_high_po_0p69 l=10"


def test_head_length_of_a_strip():
    assert mp.head_length(0.69) == pytest.approx(1.1357, abs=1e-4)
    assert mp.head_length(0.69) == pytest.approx(J, rel=1e-12)


def test_chain_closes_on_the_schematic_pieces():
    print("reduce: five strips between a and b merge into two pieces of 100")
    out = reduced("extracted_chain.spice")
    assert pieces(out) == [(frozenset({"a", JUNCTION}), pytest.approx(100, abs=1e-3)),
                           (frozenset({JUNCTION, "b"}), pytest.approx(100, abs=1e-3))]
    assert line(out, "X0") == f"X0 a {JUNCTION} vss sky130_fd_pr__res_high_po_0p69 l=100.0000"
    assert line(out, "X2") == f"X2 {JUNCTION} b vss sky130_fd_pr__res_high_po_0p69 l=100.0000"
    assert not any("net_4_175_12_035" in l or "net_5_345" in l or "net_6_515" in l for l in out)

    # joint of the first piece at (40 + J) / (100 + J) from a, those of the second at 1/3 and 2/3
    f = (40 + J) / (100 + J)
    # Cw5 between the joints at f and 2/3 splits a-k (1 - f)/3, a-b 2(1 - f)/3, k-k f/3 twice, k-b 2f/3
    expected = {
        "a": 2e-16 + (1 - f) * 3e-16 + (1 - f) * 1.5e-15,
        JUNCTION: 1e-16 + f * 3e-16 + 4e-16 + 3e-16 + 8e-16 + (1 - f) * 5e-16 + 2 * f * 5e-16 + f * 1e-15,
        "b": 2e-16 + 6e-16 + 4e-16 + (1 - f) * 1e-15 + f * 1e-15,
        "g": 8e-16 + 4e-16,
    }
    assert ground(out) == pytest.approx(expected, rel=1e-7, abs=0)
    assert couplings(out) == pytest.approx({frozenset({JUNCTION, "g"}): 2e-15,
                                            frozenset({"b", "g"}): 4e-15}, rel=1e-7, abs=0)


def test_chain_listed_from_the_other_end_gives_the_same_pieces():
    print("reduce: the same chain listed from b")
    forward, backward = reduced("extracted_chain.spice"), reduced("extracted_chain_reversed.spice")
    assert pieces(backward) == pieces(forward)
    assert ground(backward) == pytest.approx(ground(forward), rel=1e-7, abs=0)
    assert couplings(backward) == pytest.approx(couplings(forward), rel=1e-7, abs=0)


@pytest.mark.parametrize("case", ["extracted_chain_uneven.spice", "extracted_chain_uneven_reversed.spice"])
def test_unequal_pieces_close_in_their_order(case):
    print(f"reduce: pieces of 60 and 140 from {case}")
    out = reduced(case)
    assert pieces(out) == [(frozenset({"a", MIDDLE}), pytest.approx(60, abs=1e-3)),
                           (frozenset({MIDDLE, "b"}), pytest.approx(140, abs=1e-3))]
    assert ground(out) == pytest.approx({"a": 2e-16, MIDDLE: 6e-16, "b": 4e-16}, rel=1e-7, abs=0)


def test_joint_next_to_a_ground_end_gives_its_share_to_ground():
    print("reduce: a chain from a to ground")
    out = reduced("extracted_chain_grounded.spice")
    assert pieces(out) == [(frozenset({"a", "vss"}), pytest.approx(100, abs=1e-3))]
    # the joint's halves: 3e-16 and 4e-16 of the coupling at a, 8e-16 at g, the rest on vss itself
    assert ground(out) == pytest.approx({"a": 7e-16, "g": 8e-16}, rel=1e-7, abs=0)


def test_walk_from_the_wrong_end_fails():
    strips = [mp.Strip(f"X{i}", [f"n{i}", f"n{i + 1}", "vss"], "m", {}, 0.69, l, i)
              for i, l in enumerate([29.43217, 29.43217, 69.43217, 69.43217])]
    chain = mp.Chain("n0", "n4", [(s, s.nets[0], s.nets[1]) for s in strips])
    assert len(mp.pieces(chain, [60, 140], J)) == 2
    with pytest.raises(ValueError, match="overshoot"):
        mp.pieces(chain, [140, 60], J)


@pytest.mark.parametrize("case, message", [
    ("extracted_chain_short.spice", r"chain (a to b|b to a): strips end inside piece 2"),
    ("extracted_chain_long.spice", r"chain (a to b|b to a): strips overshoot piece 1"),
    ("extracted_chain_mixed.spice", r"chain (a to b|b to a): strips differ"),
    ("extracted_chain_orphan.spice", r"chain (b to g|g to b): no schematic chain"),
])
def test_chain_off_the_schematic_fails(case, message):
    print(f"reduce: {case} must fail")
    with pytest.raises(ValueError, match=message):
        reduced(case)


def test_cell_without_schematic_fails():
    with pytest.raises(ValueError, match="no schematic subcircuit pair"):
        reduced("extracted_chain.spice", os.path.join(CASES, "extracted_chain_core.spice"))


def test_missing_schematic_fails(tmp_path):
    print("reduce: a missing schematic file must fail")
    absent = os.path.join(CASES, "extracted_chain_absent.spice")
    with pytest.raises(ValueError, match="no such schematic"):
        mp.read_schematic([absent])
    with pytest.raises(SystemExit):
        mp.main(["reduce_extracted.py", os.path.join(CASES, "extracted_chain.spice"),
                 str(tmp_path / "out.spice"), absent])
    assert not (tmp_path / "out.spice").exists()


def test_garbled_schematic_line_fails():
    print("reduce: a garbled schematic resistor must fail")
    with pytest.raises(ValueError, match="unparsed resistor line"):
        mp.read_schematic([os.path.join(CASES, "extracted_chain_garbled.spice")])


def test_lost_capacitance_fails(monkeypatch):
    print("reduce: a capacitor lost on the way must fail")
    merge = mp.merge
    monkeypatch.setattr(mp, "merge", lambda lines: [l for l in merge(lines) if not l.startswith("Cg0 ")])
    with pytest.raises(ValueError, match="on the nets before"):
        reduced("extracted_chain.spice")


def test_command_reports_each_cell(tmp_path, capsys):
    out = tmp_path / "pair.spice"
    mp.main(["reduce_extracted.py", os.path.join(CASES, "extracted_chain.spice"), str(out), SCHEMATIC])
    assert "pair: 5 strips in 1 chain merged into 2 pieces, 3 joints removed" in capsys.readouterr().out
    assert out.read_text().count("sky130_fd_pr__res_high_po_0p69") == 2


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


def test_inner_nets_of_an_instance_keep_their_flat_names():
    print("reduce: chain ends on an instance's inner nets, named as signoff flattens them")
    out = reduced("extracted_inner_nets.spice")
    assert pieces(out) == [(frozenset({"a", "xl_m"}), pytest.approx(100, abs=1e-3)),
                           (frozenset({"xl_m", "xl_n"}), pytest.approx(100, abs=1e-3))]
