"""Layout check tests."""

import re
import subprocess
import sys

import klayout.db as db
import pytest

from jinsettle import cells, layoutcheck
from jinsettle.cli import command
from jinsettle.layoutcheck import LayoutError, check_array, check_rings

ACT_SPACE = 0.21
CONTACT = 0.16


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layouts")
    paths = {}
    for name, generator in (("caps", "caps.py"), ("ota", "ota.py"), ("mdac", "mdac.py")):
        print(f"drawing {name} with layout/{generator}")
        paths[name] = folder / f"{name}.gds"
        subprocess.run([sys.executable, str(cells.ROOT / "layout" / generator), str(paths[name])], check=True,
                       capture_output=True)
    return paths


def flat(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    return layout, top


def layer(layout, name):
    return layout.layer(*layoutcheck.LAYERS[name])


def cut(layout, top, name, box):
    shapes = top.shapes(layer(layout, name))
    kept = db.Region(shapes) - db.Region(box.to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(kept)


def delete_within(layout, top, names, box):
    for name in names:
        shapes = top.shapes(layer(layout, name))
        doomed = [shape for shape in shapes.each() if box.contains(shape.dbbox().center())]
        for shape in doomed:
            shapes.erase(shape)


def unit_at(path, column, row):
    found, _ = layoutcheck.units(path)
    return next(unit for unit in found if (unit.column, unit.row) == (column, row))


# capacitor array

def test_array_as_built_passes(built):
    print("mdac_caps as drawn")
    report = check_array(built["caps"])
    assert report.passed, report.failures
    assert "8 active and 22 dummy units" in report.checked[0]


def test_array_dummy_removed(built, tmp_path):
    print("mdac_caps with the dummy at column 2, row 0 removed")
    unit = unit_at(built["caps"], 2, 0)
    layout, top = flat(built["caps"])
    delete_within(layout, top, ("MIM", "Metal5", "TopMetal1"), unit.box)
    path = tmp_path / "dummy_removed.gds"
    layout.write(str(path))
    report = check_array(path)
    assert not report.passed
    assert any("dummy ring open, no unit at column 2, row 0" in line for line in report.failures), report.failures


def test_array_active_at_edge(built, tmp_path):
    print("mdac_caps with one more active unit one pitch left of the ring")
    unit = unit_at(built["caps"], 1, 2)
    _, (pitch, _) = layoutcheck.units(built["caps"])
    layout, top = flat(built["caps"])
    moved = db.DTrans(db.DVector(-2 * pitch, 0))
    for name in ("MIM", "Metal5", "TopMetal1"):
        shapes = top.shapes(layer(layout, name))
        plates = [shape.dpolygon for shape in shapes.each() if shape.dbbox().contains(unit.box.center())]
        for plate in plates:
            shapes.insert(plate.transformed(moved))
    path = tmp_path / "active_at_edge.gds"
    layout.write(str(path))
    report = check_array(path)
    assert not report.passed
    assert any("on the array edge at column 0, row 2" in line for line in report.failures), report.failures
    assert any("has no neighbour left" in line for line in report.failures), report.failures


def test_array_dummies_off_vss(built, tmp_path):
    print("mdac_caps with its VSS label removed, so the dummies sit on an unnamed net")
    layout, top = flat(built["caps"])
    texts = top.shapes(layout.layer(*layoutcheck.LABELS["Metal5"]))
    for shape in [shape for shape in texts.each() if shape.is_text() and shape.text_string == "VSS"]:
        texts.erase(shape)
    path = tmp_path / "no_vss.gds"
    layout.write(str(path))
    report = check_array(path)
    assert sum("not on VSS" in line for line in report.failures) == 22, report.failures


# guard rings

def first_ring(path):
    layout, top = flat(path)
    activ = db.Region(top.shapes(layer(layout, "Activ"))).merged()
    ring = next(iter(activ.not_interacting(db.Region(top.shapes(layer(layout, "GatPoly")))).each()))
    return ring.bbox().to_dtype(layout.dbu)


def test_rings_as_built_pass(built):
    print("mdac_ota as drawn")
    report = check_rings(built["ota"])
    assert report.passed, report.failures
    assert "11 closed guard rings" in report.checked[0]


@pytest.mark.parametrize("gap, case", [
    (CONTACT, "one contact wide"),
    (ACT_SPACE - 0.005, "just under Act.b"),
    (0.005, "one grid step"),
])
def test_ring_with_a_gap(built, tmp_path, gap, case):
    print(f"mdac_ota with a gap of {gap:g} um ({case}) in the bottom of its first guard ring")
    outer = first_ring(built["ota"])
    layout, top = flat(built["ota"])
    middle = outer.center().x
    window = db.DBox(middle - gap / 2, outer.bottom - 0.01, middle + gap / 2, outer.bottom + 1.0)
    cut(layout, top, "Activ", window)
    delete_within(layout, top, ("Cont",), window)
    path = tmp_path / "gap.gds"
    layout.write(str(path))
    report = check_rings(path)
    assert not report.passed
    assert any("is not a closed loop" in line for line in report.failures), report.failures


def test_ring_without_contacts_on_one_side(built, tmp_path):
    print("mdac_ota with the contacts of the bottom side of its first guard ring removed")
    outer = first_ring(built["ota"])
    layout, top = flat(built["ota"])
    delete_within(layout, top, ("Cont",), db.DBox(outer.left + 1.0, outer.bottom, outer.right - 1.0, outer.bottom + 0.36))
    path = tmp_path / "no_contacts.gds"
    layout.write(str(path))
    report = check_rings(path)
    assert any("from its nearest contact" in line for line in report.failures), report.failures


def ring_layout(path, contacts):
    """A ptap ring round one NMOS, with contacts at the given points of its centre line."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring")

    def add(name, box):
        top.shapes(layer(layout, name)).insert(box.to_itype(layout.dbu))

    ring = db.Region(db.DBox(0, 0, 10, 10).to_itype(0.001)) - db.Region(db.DBox(0.4, 0.4, 9.6, 9.6).to_itype(0.001))
    top.shapes(layer(layout, "Activ")).insert(ring)
    add("pSD", db.DBox(-0.1, -0.1, 10.1, 10.1))
    add("Activ", db.DBox(4, 4, 6, 6))
    add("GatPoly", db.DBox(4.9, 3.8, 5.1, 6.2))
    for x, y in contacts:
        add("Cont", db.DBox(x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    layout.write(str(path))
    return path


def spaced(left_step, right_step):
    points = [(x / 10, 0.2) for x in range(2, 100, 5)] + [(x / 10, 9.8) for x in range(2, 100, 5)]
    points += [(0.2, y / 10) for y in range(2, 100, int(left_step * 10))]
    points += [(9.8, y / 10) for y in range(2, 100, int(right_step * 10))]
    return points


@pytest.mark.parametrize("left, right", [(0.5, 2.4), (2.4, 0.5), (0.5, 1.8), (1.8, 0.5)])
def test_contact_reach_both_sides(tmp_path, left, right):
    print(f"ring with contacts every {left} um on the left and {right} um on the right")
    report = check_rings(ring_layout(tmp_path / "ring.gds", spaced(left, right)))
    worst = max(left, right) / 2
    if worst > layoutcheck.CONTACT_REACH:
        found = [float(match) for line in report.failures for match in re.findall(r"runs ([\d.]+) um", line)]
        assert len(found) == 1 and found[0] == pytest.approx(worst, abs=layoutcheck.CENTRE_LINE_STEP), report.failures
    else:
        assert report.passed, report.failures


def test_pitch_off_grid():
    print("unit centres on and off a common pitch, larger step first and last")
    assert layoutcheck._pitch([0, 22.4, 44.8, 22.4], "x", "case") == pytest.approx(22.4)
    for values in ([0, 22.4, 50.0], [0, 27.6, 50.0]):
        with pytest.raises(LayoutError, match="off the"):
            layoutcheck._pitch(values, "x", "case")
    with pytest.raises(LayoutError, match="no array"):
        layoutcheck._pitch([3.0, 3.0], "y", "case")


# bad files

def test_missing_and_garbled_files(tmp_path):
    print("a missing layout and a garbled one")
    with pytest.raises(LayoutError, match="missing"):
        check_array(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(LayoutError, match="unreadable"):
        check_rings(garbled)
    with pytest.raises(LayoutError, match="unreadable"):
        check_array(garbled)


def test_command_line(built, tmp_path, capsys):
    print("the command passes the built layouts and fails a missing one")
    assert command("layoutcheck", ["--array", str(built["caps"]), "--rings", str(built["ota"])]) == 0
    assert "pass " in capsys.readouterr().out
    assert command("layoutcheck", ["--array", str(built["caps"]), "--rings", str(tmp_path / "absent.gds")]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err == f"jinsettle layoutcheck: layout missing: {tmp_path / 'absent.gds'}\n"


def test_block_as_built_passes(built):
    print("the whole MDAC: its array among the boosting and OTA caps, and its nested rings")
    report = check_array(built["mdac"])
    assert report.passed, report.failures
    assert "8 active and 22 dummy units" in report.checked[0]
    report = check_rings(built["mdac"])
    assert report.passed, report.failures


def test_island_without_its_ring_fails(built, tmp_path):
    print("an NWell island of the whole MDAC with its ntap ring removed")
    layout, top = flat(built["mdac"])
    activ = db.Region(top.shapes(layer(layout, "Activ")))
    gates = db.Region(top.shapes(layer(layout, "GatPoly")))
    rings = [polygon for polygon in activ.merged().not_interacting(gates).each() if polygon.holes() == 1]
    holes = [db.Region(db.Polygon(list(ring.each_point_hole(0)))) for ring in rings]
    island = next(ring for ring in rings
                  if any((db.Region(ring) - hole).is_empty() for hole in holes))
    shapes = top.shapes(layer(layout, "Activ"))
    kept = activ - db.Region(island)
    shapes.clear()
    shapes.insert(kept)
    path = tmp_path / "island.gds"
    layout.write(str(path))
    report = check_rings(path)
    assert any("holds a transistor that is not nmos" in failure for failure in report.failures)


def test_mim_sizes_with_no_most_common_fail(tmp_path):
    print("two MIM caps of different sizes, one of each")
    layout = db.Layout()
    top = layout.create_cell("two")
    for box in (db.DBox(0, 0, 10, 10), db.DBox(20, 0, 25, 5)):
        top.shapes(layer(layout, "MIM")).insert(box.to_itype(layout.dbu))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(LayoutError, match="none of them the most common"):
        layoutcheck.units(path)
