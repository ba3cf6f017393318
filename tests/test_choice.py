"""Full-scale HD3 study of the input and summing-node switches."""

import pytest

from jinsettle import cells, choice


def result(variant, corner, hd3):
    return choice.Result(variant, corner, hd3)


def test_variants_render():
    print("each variant renders with its input switch and summing-node switch width")
    sizing = cells.load_sizing()
    for name, input_switch, width in choice.VARIANTS:
        found = choice.sizing_for(sizing, input_switch, width)
        top = found["mdac"]["device"]["top"]
        assert (found["mdac"]["input_switch"], top["w"], top["w"] / top["ng"]) == (input_switch, width, 4.0)
        netlist = cells.render("mdac", cells.SIZING, found)
        assert ("mdac_boot" in netlist) == (input_switch == "bootstrapped")
        assert f"w={width}u l=0.13u ng={top['ng']}" in netlist
    assert sizing["mdac"]["device"]["top"]["w"] == 16.0


@pytest.mark.parametrize("width", [5.0, 0.0, -4.0])
def test_width_off_the_finger_grid_fails(width):
    with pytest.raises(choice.ChoiceError):
        choice.sizing_for(cells.load_sizing(), "bootstrapped", width)


def test_sizing_without_the_switch_fails():
    with pytest.raises(choice.ChoiceError, match="top"):
        choice.sizing_for({"mdac": {"device": {}}}, "bootstrapped", 16.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_either_order(order):
    print("the worst corner of a variant is its highest HD3, whichever comes first")
    found = [result("a", "tt", -70.0), result("a", "ss_hot", -61.0), result("b", "tt", -50.0)][::order]
    assert choice.worst(found, "a").corner == "ss_hot"
    with pytest.raises(choice.ChoiceError):
        choice.worst(found, "c")


def test_table_just_past_the_row():
    print("a variant at -59.9 dBc at one corner misses the row there, and one at -60.0 dBc meets it")
    names = [name for name, _, _ in choice.VARIANTS]
    found = [result(names[0], "tt", -65.0), result(names[0], "ss_hot", -59.9),
             result(names[3], "tt", -80.0), result(names[3], "ss_hot", -60.0)]
    lines = choice.table(found, -60).splitlines()
    assert lines[0].startswith("| Input switch, summing-node switch | tt | ss_hot |")
    assert lines[2].endswith("| -65.0 | -59.9 | no, ss_hot |")
    assert lines[3].endswith("| -80.0 | -60.0 | yes |")


def test_run_without_its_file_fails(tmp_path):
    print("a run folder without the testbench's files gives no HD3")
    with pytest.raises(choice.ChoiceError, match="no HD3"):
        choice.figure(tmp_path)
