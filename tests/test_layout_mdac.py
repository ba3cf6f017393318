# Placement and channel routing of the whole MDAC

import subprocess
import sys

import pytest

from jinsettle import cells

sys.path.insert(0, str(cells.ROOT / "layout"))
import mdac  # noqa: E402

GENERATOR = cells.ROOT / "layout" / "mdac.py"


def column(net, x):
    found = mdac.Column("S", net, x, x)
    found.x = x
    return found


def test_flatten_keeps_every_device_of_the_schematic():
    print("flattening the rendered mdac netlist")
    netlist = mdac.flatten(cells.render("mdac"))
    assert len(netlist.transistors) == 219
    assert len(netlist.capacitors) == 8
    assert set(netlist.separate) == {"XOTA", "XCAPS", "XTOPP", "XTOPN"}
    boot = [device for device in netlist.transistors if device.name == "XBOOTP.XMT"][0]
    assert boot.kind == "pmos" and boot.nets == {"D": "xbootp_t", "G": "GP", "S": "VDD", "B": "xbootp_t"}


def test_flatten_refuses_a_netlist_without_mdac():
    print("flattening a netlist that lacks the mdac subcircuit")
    with pytest.raises(cells.SizingError, match="no subcircuit mdac"):
        mdac.flatten(".subckt other A B\n.ends other\n")


def test_flatten_refuses_an_undefined_subcircuit():
    print("flattening an mdac that instantiates a subcircuit the netlist lacks")
    with pytest.raises(cells.SizingError, match="XA of mdac is of missing"):
        mdac.flatten(".subckt mdac A B\nXA A B missing\n.ends mdac\n")


def test_tracks_share_a_row_only_half_a_micron_apart():
    print("two nets 0.51 um apart share a track, 0.49 um apart they do not")
    track, count = mdac.assign_tracks({"A": (0.0, 1.0), "B": (1.51, 2.0)}, {})
    assert count == 1 and track["A"] == track["B"]
    track, count = mdac.assign_tracks({"A": (0.0, 1.0), "B": (1.49, 2.0)}, {})
    assert count == 2


def test_tracks_keep_a_net_above_those_below_it_in_either_order():
    print("a net that must lie above another takes the higher track, whichever is listed first")
    for spans in ({"A": (0.0, 1.0), "B": (0.0, 1.0)}, {"B": (0.0, 1.0), "A": (0.0, 1.0)}):
        track, count = mdac.assign_tracks(spans, {"A": {"B"}})
        assert count == 2 and track["A"] > track["B"]
        track, count = mdac.assign_tracks(spans, {"B": {"A"}})
        assert track["B"] > track["A"]


def test_tracks_refuse_a_cycle():
    print("two nets that must each lie below the other")
    with pytest.raises(mdac.CycleError):
        mdac.assign_tracks({"A": (0.0, 1.0), "B": (0.0, 1.0)}, {"A": {"B"}, "B": {"A"}})


def test_a_rising_column_ends_below_a_falling_one_near_it():
    print("a column from the lower row 0.5 um from one of the upper row")
    below = mdac.constraints([column("A", 1.0)], [column("B", 1.5)], [])
    assert below == {"B": {"A"}}
    assert mdac.constraints([column("A", 1.0)], [column("B", 1.55)], []) == {}


def test_a_drop_lies_between_the_columns_near_it():
    print("a Metal4 drop between a rising and a falling column")
    below = mdac.constraints([column("A", 1.0)], [column("B", 1.2)], [mdac.Drop("E", 1.1)])
    assert below == {"B": {"A", "E"}, "E": {"A"}}


def test_two_vias_of_one_net_that_nearly_meet_can_never_be():
    print("columns of one net 0.2 um apart, then at one x")
    below = mdac.constraints([column("A", 1.0)], [column("A", 1.2)], [])
    with pytest.raises(mdac.CycleError):
        mdac.assign_tracks({"A": (0.0, 2.0)}, below)
    assert mdac.constraints([column("A", 1.0)], [column("A", 1.0)], []) == {}


def test_free_takes_the_middle_or_the_nearest_clear_place():
    print("a column place between two taken ones")
    assert mdac.free(0.0, 1.0, [], 0.5) == 0.5
    assert mdac.free(0.0, 1.0, [0.5], 0.5) in (0.0, 1.0)
    assert mdac.free(0.0, 1.0, [], 0.5, blocked=[0.3, 0.7]) is None
    assert mdac.free(0.0, 2.0, [], 0.5, blocked=[0.5]) == 1.05


def test_missing_sizing_file_stops_the_generator(tmp_path):
    print("layout/mdac.py with no sizing file")
    result = subprocess.run([sys.executable, str(GENERATOR), str(tmp_path / "mdac.gds"),
                             "--sizing", str(tmp_path / "absent.toml")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "absent.toml" in result.stderr
    assert not (tmp_path / "mdac.gds").exists()
