"""Merge of parallel fingers tests."""

from pathlib import Path

import pytest

from jinsettle import cli, merge
from jinsettle.merge import MergeError

CASE = Path(__file__).parent / "cases" / "merge_fingers.spice"


def devices(text):
    """{name: (nodes, {parameter: number})} of every MOS card."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X") and "sg13_lv" in line:
            name, *nodes, model = [word for word in line.split() if "=" not in word]
            numbers = {key: merge.value(text, key) for key, _, text in
                       (word.partition("=") for word in line.split() if "=" in word)}
            found[name] = (nodes, numbers)
    return found


@pytest.fixture
def merged():
    text, before, after = merge.merge(CASE.read_text(), str(CASE))
    return text, before, after


def test_swapped_fingers_merge(merged):
    print("three input fingers, one turned round, become one device with m = 3")
    text, before, after = merged
    assert (before, after) == (7, 4)
    nodes, numbers = devices(text)["X0"]
    assert nodes == ["tail", "INP", "fa", "tail"] and numbers["m"] == 3
    assert "X1 " not in text and "X2 " not in text


def test_other_l_or_w_stays_apart(merged):
    print("a finger of another L and one of another W keep their own cards")
    found = devices(merged[0])
    assert found["X3"][1]["l"] == pytest.approx(0.3e-6) and "m" not in found["X3"][1]
    assert found["X4"][1]["w"] == pytest.approx(2e-6) and "m" not in found["X4"][1]


def test_totals_kept(merged):
    print("m times W and m times each junction give the sums by hand, drain on the group's drain")
    found = devices(merged[0])
    numbers = found["X0"][1]
    # tail side of X0, X1 (turned round) and X2, by hand
    assert numbers["m"] * numbers["w"] == pytest.approx(7.5e-6)
    assert numbers["m"] * numbers["ad"] == pytest.approx((0.85 + 0.475 + 0.475) * 1e-12)
    assert numbers["m"] * numbers["as"] == pytest.approx((0.475 + 0.475 + 0.85) * 1e-12)
    assert numbers["m"] * numbers["pd"] == pytest.approx((5.68 + 2.88 + 2.88) * 1e-6)
    assert numbers["m"] * numbers["ps"] == pytest.approx((2.88 + 2.88 + 5.68) * 1e-6)


def test_counts_weigh_the_mean(merged):
    print("a continued card and a finger with m = 2 weigh by their counts")
    numbers = devices(merged[0])["X5"][1]
    # X6 turned round: its as of 0.3p sits on OUT, twice
    assert numbers["m"] == 3
    assert numbers["m"] * numbers["ad"] == pytest.approx((0.34 + 2 * 0.3) * 1e-12)
    assert numbers["m"] * numbers["as"] == pytest.approx((0.34 + 2 * 0.2) * 1e-12)
    assert numbers["m"] * numbers["ps"] == pytest.approx((2.68 + 2 * 1.4) * 1e-6)


def test_other_cards_kept_in_place(merged):
    print("capacitors, the MIM and the subcircuit lines stay as written, in order")
    lines = merged[0].splitlines()
    kept = [line for line in lines if not line.startswith("X") or "cap_cmim" in line]
    original = [line for line in CASE.read_text().splitlines()
                if (not line.startswith(("X", "+")) or "cap_cmim" in line)]
    assert kept == original
    assert lines.index("Cw0 fa VSS 4.85875e-15") > [line.split()[0] for line in lines].index("X0")


@pytest.mark.parametrize("line, words", [
    ("X9 fa INP tail tail sg13_lv_pmos w=2.5u l=0.2u nf=2", "not known"),
    ("X9 fa INP tail tail sg13_lv_pmos w=2.5u l=0.2x", "not a number"),
    ("X9 fa INP tail sg13_lv_pmos w=2.5u l=0.2u", "3 nodes"),
    ("X9 fa INP rppd w=1u l=2u", "not known"),
    ("X9 fa INP tail cap_cmim w=1u l=2u", "3 nodes against 2"),
    ("X9 fa INP cap_cmim w=1u l=2u mf=2", "not known"),
    ("L1 fa INP 1n", "cannot read"),
    ("Cw9 fa INP", "cannot read"),
    ("X9 fa INP tail tail sg13_lv_pmos w=2.5u l=0.2u m=1.5", "whole count"),
    ("X9 fa INP tail tail sg13_lv_pmos w=2.5u =1", "cannot read the parameter"),
    ("X9 fa INP tail tail sg13_lv_pmos ad=0.4p pd=2u w=2.5u l=0.2u", "would compute the others"),
])
def test_unread_card_fails(line, words):
    print(f"refused: {line}")
    text = CASE.read_text().replace(".ends pair", line + "\n.ends pair")
    with pytest.raises(MergeError, match=words):
        merge.merge(text)


def test_fingers_without_junctions_stay_apart_from_those_with():
    print("a finger that leaves its junctions to the model is not merged with fingers that give them")
    text = CASE.read_text().replace(".ends pair", "X9 tail INP fa tail sg13_lv_pmos w=2.5u l=0.2u pre_layout=0\n.ends pair")
    merged, before, after = merge.merge(text)
    assert (before, after) == (8, 5)
    assert "X9 tail INP fa tail sg13_lv_pmos w=2.5u l=0.2u pre_layout=0" in merged.splitlines()


def test_truncated_netlist_fails():
    print("a netlist cut before .ends is refused")
    with pytest.raises(MergeError, match="no complete"):
        merge.merge(CASE.read_text().replace(".ends pair", ""))


def test_missing_file_fails(tmp_path, capsys):
    print("a missing netlist ends the command with status 1 and writes nothing")
    output = tmp_path / "merged.spice"
    assert cli.command("merge", [str(tmp_path / "none.spice"), str(output)]) == 1
    assert "extracted netlist missing" in capsys.readouterr().err
    assert not output.exists()


def test_command_writes_the_netlist(tmp_path):
    print("the command writes the merged netlist with its source named after the title")
    output = tmp_path / "merged" / "pair.spice"
    assert cli.command("merge", [str(CASE), str(output)]) == 0
    lines = output.read_text().splitlines()
    assert lines[0] == CASE.read_text().splitlines()[0]
    assert "jinsettle.merge" in lines[1]
    assert len(devices(output.read_text())) == 4


COUPLED = """* coupled
.subckt top A B S VSS
C1 A B 0.99e-16
C2 A B 1.01e-16
C3 A S 0.5e-16
C4 B VSS 0.5e-16
C5 B A 0.2e-16
.ends top
"""


def grounded(text):
    return {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("Cground")}


def test_couplings_just_under_the_threshold_go_to_ground():
    print("couplings of 0.99e-16 and 1.01e-16 F against 1e-16 F")
    text, moved = merge.ground_couplings(COUPLED, 1e-16, ["S"])
    assert moved == 2
    assert "C2 A B 1.01e-16" in text and "C1 A B" not in text and "C5 B A" not in text
    assert grounded(text) == pytest.approx({"A": 1.19e-16, "B": 1.19e-16})


def test_kept_nets_and_ground_caps_stay():
    print("couplings of a kept net and a cap to ground under the threshold")
    text, _ = merge.ground_couplings(COUPLED, 1e-16, ["S"])
    assert "C3 A S 0.5e-16" in text and "C4 B VSS 0.5e-16" in text


def test_total_capacitance_of_each_net_is_kept():
    print("each net's capacitance before and after the move, either net listed first")
    def total(text, net):
        return sum(float(line.split()[3]) for line in text.splitlines()
                   if line[:1] == "C" and net in line.split()[1:3])
    text, _ = merge.ground_couplings(COUPLED, 1e-16, ["S"])
    for net in ("A", "B"):
        assert total(text, net) == pytest.approx(total(COUPLED, net))


def test_a_kept_net_that_is_not_there_stops_the_move():
    print("keeping the couplings of SP where the netlist names it sp")
    with pytest.raises(MergeError, match="no net SP"):
        merge.ground_couplings(COUPLED, 1e-16, ["SP"])


def test_no_threshold_and_a_garbled_value_stop_the_move():
    print("a threshold of zero, and a capacitor with no number")
    with pytest.raises(MergeError, match="moves nothing"):
        merge.ground_couplings(COUPLED, 0.0, [])
    with pytest.raises(MergeError, match="not a number"):
        merge.ground_couplings(COUPLED.replace("0.2e-16", "small"), 1e-16, [])
