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


def block_pairs(signal, quiet):
    return {("OUTN", "sp"): signal, ("cs0n", "sp"): 0.0, ("VSS", "sp"): quiet, ("cfp", "sp"): 5e-15,
            ("sn", "xota_tail"): 1e-15, ("VSS", "sn"): 1e-15}


def test_block_groups_leave_out_own_plates():
    print("sp of the whole MDAC: its own C_f plate, an output, VSS and an OTA net")
    item = parasitics.block_groups(block_pairs(0.1e-15, 10e-15), "sp")
    assert item.signal == {"OUTN": 0.1e-15, "cs0n": 0.0} and item.quiet == {"VSS": 10e-15}
    assert "cfp" not in item.signal and item.other == {}
    other = parasitics.block_groups(block_pairs(0.1e-15, 10e-15), "sn")
    assert other.other == {"xota_tail": 1e-15}


def test_block_lines_just_past_each_limit(tmp_path):
    print("each line at its limit and just past it, on either node")
    empty = tmp_path / "pending"
    empty.write_text("")
    limit = 0.2e-15
    at = [parasitics.block_groups(block_pairs(limit, parasitics.QUIET_LIMIT), node) for node in ("sp", "sn")]
    assert parasitics.block_verdict(at, limit, empty)[0]
    for signal, quiet in ((limit * 1.01, parasitics.QUIET_LIMIT), (limit, parasitics.QUIET_LIMIT * 1.01)):
        for order in ((0, 1), (1, 0)):
            found = [parasitics.block_groups(block_pairs(signal, quiet), "sp"),
                     parasitics.block_groups(block_pairs(0.0, 0.0), "sn")]
            passed, lines = parasitics.block_verdict([found[index] for index in order], limit, empty)
            assert not passed and "sp has" in lines[0]
    listed = tmp_path / "listed"
    listed.write_text(f"{parasitics.BLOCK_MISS}   over the line\n")
    assert parasitics.block_verdict([parasitics.block_groups(block_pairs(1e-15, 0.0), "sp")], limit, listed)[0]


def test_block_refuses_an_unknown_node_and_a_node_with_nothing():
    print("a summing node that mdac does not have, and one with no capacitance")
    with pytest.raises(parasitics.ParasiticError, match="not a summing node"):
        parasitics.block_groups(block_pairs(0.0, 0.0), "SUMP")
    with pytest.raises(parasitics.ParasiticError, match="no capacitance"):
        parasitics.block_groups({("a", "b"): 1e-15}, "sp")
