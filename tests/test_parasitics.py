"""Summing-node parasitics tests."""

from pathlib import Path

import pytest

from jinsettle import parasitics
from jinsettle.parasitics import ParasiticError, read_capacitors, summing

CASES = Path(__file__).parent / "cases"
OWN = parasitics.own_plates()


def nodes(path):
    pairs = read_capacitors(path)
    return {node: summing(pairs, node, own) for node, own in OWN.items()}


def test_own_plates_of_the_array():
    print("own plates: C_f and three C_s units on each side")
    assert OWN == {"SUMP": {"CFP", "CS0P", "CS1P", "CS2P"}, "SUMN": {"CFN", "CS0N", "CS1N", "CS2N"}}


@pytest.mark.parametrize("case, most, sump, sumn", [
    ("pex_caps_sump_worse.spice", "SUMP", 1.0 + 0.5 + 0.05 + 0.25, 0.5 + 0.8 + 0.1),
    ("pex_caps_sumn_worse.spice", "SUMN", 0.8 + 0.5 + 0.1, 0.5 + 0.05 + 1.25),
])
def test_sums_against_hand(case, most, sump, sumn):
    print(f"{case}: SUMP {sump:g} fF and SUMN {sumn:g} fF by hand")
    found = nodes(CASES / case)
    assert found["SUMP"].total == pytest.approx(sump * 1e-15)
    assert found["SUMN"].total == pytest.approx(sumn * 1e-15)
    assert parasitics.worst(found.values()).node == most


def test_own_plate_kept_apart():
    print("SUMP to CFP beside the device is not counted against the limit")
    found = nodes(CASES / "pex_caps_sump_worse.spice")["SUMP"]
    assert found.own == {"CFP": pytest.approx(1.5e-15)}
    assert "CFP" not in found.nets and found.nets["VSS"] == pytest.approx(1.25e-15)


def test_limit_edge(tmp_path):
    print("just past 0.05 % of C_f is a miss, unless it is listed")
    limit = 0.2e-15
    empty = tmp_path / "pending"
    empty.write_text("jinsettle:views:symbol   not written yet\n")
    at = [parasitics.Summing("SUMP", limit, {}, {}), parasitics.Summing("SUMN", limit * 0.5, {}, {})]
    past = [parasitics.Summing("SUMP", limit * 0.5, {}, {}), parasitics.Summing("SUMN", limit * (1 + 1e-9), {}, {})]
    assert parasitics.verdict(at, limit, empty)[0]
    passed, line = parasitics.verdict(past, limit, empty)
    assert not passed and line.startswith("FAIL SUMN")
    listed = tmp_path / "listed"
    listed.write_text(f"{parasitics.MISS}   over the line\n")
    passed, line = parasitics.verdict(past, limit, listed)
    assert passed and line.startswith("listed miss")


def test_bad_netlists_raise(tmp_path):
    print("missing, garbled and empty netlists, and a summing node with nothing on it")
    with pytest.raises(ParasiticError, match="missing"):
        read_capacitors(tmp_path / "absent.spice")
    with pytest.raises(ParasiticError, match="no value in farad"):
        read_capacitors(CASES / "pex_caps_garbled.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n.end\n")
    with pytest.raises(ParasiticError, match="no capacitors"):
        read_capacitors(empty)
    pairs = read_capacitors(CASES / "pex_caps_no_sump.spice")
    with pytest.raises(ParasiticError, match="SUMP has no capacitance"):
        summing(pairs, "SUMP", OWN["SUMP"])
