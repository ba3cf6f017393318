"""Capacitor array and guard ring check."""

import argparse
import math
from collections import Counter
import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from . import paths
from .errors import Error

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "MIM": (36, 0),
}
LABELS = {"Metal4": (50, 25), "Metal5": (67, 25), "TopMetal1": (126, 25)}
DUMMY_NET = "VSS"

# Every point of a ring's centre line must lie this close to a contact.
CONTACT_REACH = 1.0
CENTRE_LINE_STEP = 0.05


class LayoutError(Error, RuntimeError):
    pass


class Unit(NamedTuple):
    column: int
    row: int
    box: db.DBox
    top: str
    bottom: str

    @property
    def kind(self):
        if self.top != self.bottom:
            return "active"
        return "dummy" if self.top == DUMMY_NET else "loose"


class Report(NamedTuple):
    checked: list
    failures: list

    @property
    def passed(self):
        return not self.failures


def read(path):
    """The flattened top cell of a GDS, raising LayoutError for a missing or unreadable file."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: layout file missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable layout ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    top.flatten(True)
    return layout, top


def _region(layout, top, name):
    return db.Region(top.shapes(layout.layer(*LAYERS[name])))


# capacitor array

def _nets(layout, top):
    """A netlist extractor of the back end with the port labels, and its layers."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    extractor.threads = 1
    layers = {name: extractor.make_layer(layout.layer(*LAYERS[name]), name)
              for name in ("Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1")}
    for name in ("Metal4", "Metal5", "TopMetal1"):
        extractor.connect(layers[name])
        labels = extractor.make_text_layer(layout.layer(*LABELS[name]), f"{name}_label")
        extractor.connect(layers[name], labels)
    for lower, cut, upper in (("Metal4", "Via4", "Metal5"), ("Metal5", "TopVia1", "TopMetal1")):
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])
    extractor.extract_netlist()
    return extractor, layers


def _net_name(extractor, layer, point):
    net = extractor.probe_net(layer, point)
    if net is None:
        return None
    return net.name or f"unnamed net {net.cluster_id}"


def _pitch(values, axis, path):
    distinct = sorted({round(value, 3) for value in values})
    steps = [round(b - a, 3) for a, b in zip(distinct, distinct[1:])]
    if not steps:
        raise LayoutError(f"{path}: the units form no array along {axis}")
    pitch = min(steps)
    for value in distinct:
        index = (value - distinct[0]) / pitch
        if abs(index - round(index)) > 1e-3:
            raise LayoutError(f"{path}: a unit at {axis} = {value:g} um is off the {pitch:g} um pitch")
    return pitch


def units(path):
    """The MIM units of a layout with their grid place and the nets of both plates."""
    layout, top = read(path)
    mim = _region(layout, top, "MIM").merged()
    if mim.is_empty():
        raise LayoutError(f"{path}: no MIM units")
    boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in mim.each()]

    # take the units of the array as the most common MIM size, the block's other caps apart
    sizes = Counter((round(box.width(), 3), round(box.height(), 3)) for box in boxes)
    ranked = sizes.most_common()
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        raise LayoutError(f"{path}: MIM units of {len(ranked)} sizes, none of them the most common")
    size = ranked[0][0]
    boxes = [box for box in boxes if (round(box.width(), 3), round(box.height(), 3)) == size]

    # place each unit on the array grid
    centres = [box.center() for box in boxes]
    pitch_x = _pitch([point.x for point in centres], "x", path)
    pitch_y = _pitch([point.y for point in centres], "y", path)
    left = min(point.x for point in centres)
    bottom = min(point.y for point in centres)

    # name the nets of both plates
    extractor, layers = _nets(layout, top)
    found = []
    for box, centre in zip(boxes, centres):
        column = round((centre.x - left) / pitch_x)
        row = round((centre.y - bottom) / pitch_y)
        found.append(Unit(column, row, box, _net_name(extractor, layers["TopMetal1"], centre),
                          _net_name(extractor, layers["Metal5"], centre)))
    return found, (pitch_x, pitch_y)


def check_array(path):
    """Every active unit has a unit at the pitch on all four sides, and a closed ring of dummies
    on VSS surrounds the array."""
    path = Path(path)
    found, (pitch_x, pitch_y) = units(path)
    places = {(unit.column, unit.row): unit for unit in found}
    active = [unit for unit in found if unit.kind == "active"]
    dummy = [unit for unit in found if unit.kind == "dummy"]
    failures = []
    if not active:
        failures.append(f"{path}: no active unit, so no array to check")

    # plates that are tied together off VSS
    for unit in found:
        if unit.kind == "loose":
            failures.append(f"{path}: unit at column {unit.column}, row {unit.row} has both plates on "
                            f"{unit.top}, not on {DUMMY_NET}")

    # four neighbours of each active unit
    for unit in active:
        missing = [side for side, (dx, dy) in (("left", (-1, 0)), ("right", (1, 0)), ("below", (0, -1)), ("above", (0, 1)))
                   if (unit.column + dx, unit.row + dy) not in places]
        if missing:
            failures.append(f"{path}: active unit {unit.bottom} at column {unit.column}, row {unit.row} has no "
                            f"neighbour {' or '.join(missing)} at the pitch")

    # a closed ring of dummies on the edge of the array
    last_column = max(place[0] for place in places)
    last_row = max(place[1] for place in places)
    edge = sorted({(column, row) for column in range(last_column + 1) for row in (0, last_row)}
                  | {(column, row) for column in (0, last_column) for row in range(last_row + 1)})
    for place in edge:
        unit = places.get(place)
        if unit is None:
            failures.append(f"{path}: dummy ring open, no unit at column {place[0]}, row {place[1]}")
        elif unit.kind == "active":
            failures.append(f"{path}: active unit {unit.bottom} on the array edge at column {place[0]}, row {place[1]}")

    checked = [
        f"{path}: {len(active)} active and {len(dummy)} dummy units on a {last_column + 1} x {last_row + 1} grid "
        f"at {pitch_x:g} um by {pitch_y:g} um",
        f"{path}: neighbours at the pitch on four sides of each active unit, and a dummy ring of {len(edge)} places",
    ]
    return Report(checked, failures)


# guard rings

def _centre_line(outer, hole):
    """Points every CENTRE_LINE_STEP round the rectangle midway between a ring's outer edge and its hole."""
    left, right = (outer.left + hole.left) / 2, (outer.right + hole.right) / 2
    bottom, top = (outer.bottom + hole.bottom) / 2, (outer.top + hole.top) / 2
    corners = [(left, bottom), (right, bottom), (right, top), (left, top), (left, bottom)]
    points = []
    for (x1, y1), (x2, y2) in zip(corners, corners[1:]):
        count = max(1, math.ceil(math.hypot(x2 - x1, y2 - y1) / CENTRE_LINE_STEP))
        points += [(x1 + (x2 - x1) * k / count, y1 + (y2 - y1) * k / count) for k in range(count)]
    return points


def check_rings(path):
    """Each tap diffusion is a closed rectangular loop with contacts all round it, ptap round NMOS
    outside NWell and ntap round PMOS inside NWell."""
    path = Path(path)
    layout, top = read(path)
    dbu = layout.dbu
    activ = _region(layout, top, "Activ").merged()
    gates = _region(layout, top, "GatPoly")
    psd = _region(layout, top, "pSD")
    nwell = _region(layout, top, "NWell")
    contacts = [box.center() for box in (polygon.bbox().to_dtype(dbu) for polygon in _region(layout, top, "Cont").each())]
    devices = activ.interacting(gates)
    taps = activ.not_interacting(gates)
    failures = []
    rings = 0
    if taps.is_empty():
        failures.append(f"{path}: no tap diffusion, so no guard ring")

    holes = [db.Region(db.Polygon(list(polygon.each_point_hole(0)))) for polygon in taps.each() if polygon.holes() == 1]
    for polygon in taps.each():
        outer = polygon.bbox().to_dtype(dbu)
        place = f"guard ring at ({outer.left:g}, {outer.bottom:g}) to ({outer.right:g}, {outer.top:g})"

        # closed and rectangular
        if polygon.holes() != 1:
            failures.append(f"{path}: {place} is not a closed loop ({polygon.holes()} holes)")
            continue
        hole = db.Polygon(list(polygon.each_point_hole(0))).bbox().to_dtype(dbu)
        if polygon.num_points_hull() != 4 or polygon.num_points_hole(0) != 4:
            failures.append(f"{path}: {place} is not a rectangular loop")
            continue
        rings += 1

        # tap kind from the implant and the well
        shape = db.Region(polygon)
        if (shape - nwell).is_empty() and (shape & psd).is_empty():
            kind, wanted = "ntap", "pmos"
        elif (shape & nwell).is_empty() and (shape - psd).is_empty():
            kind, wanted = "ptap", "nmos"
        else:
            failures.append(f"{path}: {place} is neither ntap wholly in NWell nor ptap wholly under pSD")
            continue

        # transistors inside of the matching kind, leaving those of a ring nested in this one to it
        own = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        nested = db.Region()
        for other in holes:
            if (other - own).is_empty() and not (own - other).is_empty():
                nested += other
        inside = devices.inside(own) - devices.inside(nested)
        if inside.is_empty():
            failures.append(f"{path}: {place} ({kind}) holds no transistor")
        for device in inside.each():
            device_region = db.Region(device)
            is_pmos = (device_region - nwell).is_empty() and (device_region - psd).is_empty()
            if (wanted == "pmos") != is_pmos:
                box = device.bbox().to_dtype(dbu)
                failures.append(f"{path}: {place} ({kind}) holds a transistor that is not {wanted} "
                                f"at ({box.left:g}, {box.bottom:g})")

        # contacts all round
        on_ring = [point for point in contacts if outer.contains(point) and not hole.contains(point)]
        if not on_ring:
            failures.append(f"{path}: {place} ({kind}) has no contacts")
            continue
        worst = max(min(math.hypot(x - point.x, y - point.y) for point in on_ring) for x, y in _centre_line(outer, hole))
        if worst > CONTACT_REACH:
            failures.append(f"{path}: {place} ({kind}) runs {worst:.2f} um from its nearest contact, "
                            f"more than {CONTACT_REACH:g} um")

    checked = [f"{path}: {rings} closed guard rings of tap diffusion with contacts within {CONTACT_REACH:g} um "
               f"of every point of their centre line"]
    return Report(checked, failures)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jinsettle layoutcheck", description="check capacitor arrays and guard rings")
    parser.add_argument("--array", action="append", default=[], help="GDS of a capacitor array")
    parser.add_argument("--rings", action="append", default=[], help="GDS whose tap diffusion must form guard rings")
    args = parser.parse_args(argv)
    if not args.array and not args.rings:
        parser.error("name at least one layout")
    for path in args.array + args.rings:
        paths.readable(path, "layout")

    failed = False
    for check, layouts in ((check_array, args.array), (check_rings, args.rings)):
        for path in layouts:
            report = check(path)
            for line in report.checked:
                print(f"checked {line}")
            for line in report.failures:
                print(f"FAIL {line}")
            if report.passed:
                print(f"pass {path}")
            failed = failed or not report.passed
    return 1 if failed else 0


if __name__ == "__main__":
    from .cli import command
    sys.exit(command("layoutcheck"))
