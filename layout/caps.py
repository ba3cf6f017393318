# mdac_caps layout

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))

import kit  # noqa: E402
from kit import db, snap  # noqa: E402
from jinsettle import cells  # noqa: E402

# A summing wire runs in the middle of a channel, TM1.b from the plates on both sides.
# The extra micron keeps each summing node under 0.2 fF from the other side's C_f plate.
SUM_WIDTH = 1.64
CHANNEL = 3 * 1.64 + 1.1
MIM_TO_METAL5 = 0.6
MIM_TO_TOPMETAL1 = 0.05
PLATE_SPACE = 0.6

# Bottom plates leave on Metal4, one strip per unit under its column.
STRIP = 1.0
STRIP_PLACES = (0.25, 0.5, 0.75)
BRIDGE = 4.0
EXIT_BRIDGE = 1.0
EXIT = 3.0

# TopVia1 of a dummy's tie, past the Metal5 plate edge
TIE_WIDTH = 1.64
TIE_VIA = 0.42
TIE_REACH = 1.0


class Array:
    def __init__(self, block, side):
        self.block = block
        self.side = side
        self.pitch = snap(side + 2 * MIM_TO_TOPMETAL1 + CHANNEL)
        self.units = {(column, row): name for column, row, name in cells.caps_units()}
        self.columns = 1 + max(column for column, _ in self.units)
        self.rows = 1 + max(row for _, row in self.units)
        self.placed = {}

    def corner(self, column, row):
        return snap(column * self.pitch), snap(row * self.pitch)

    def gap(self, index):
        """Centre of the channel between unit index and index + 1, along either axis."""
        return snap(index * self.pitch + self.side + (self.pitch - self.side) / 2)

    def centre(self, index):
        return snap(index * self.pitch + self.side / 2)

    def place(self):
        for (column, row), name in sorted(self.units.items()):
            x, y = self.corner(column, row)
            self.placed[column, row] = self.block.cmim(x, y, f"{self.side:g}u", f"{self.side:g}u", name=name)

    def plate(self, column, row, layer):
        device = self.placed[column, row]
        return (device["top"] if layer == "TopMetal1" else device["bottom"])[0].box


def tie(array, column, row, direction):
    """Join a dummy's top plate to its bottom plate through a TopVia1 just past the Metal5 edge."""
    block = array.block
    bottom = array.plate(column, row, "Metal5")
    top = array.plate(column, row, "TopMetal1")
    dx, dy = direction
    half = TIE_WIDTH / 2
    if dx:
        edge = bottom.right if dx > 0 else bottom.left
        middle = bottom.center().y
        via_x = edge + dx * TIE_REACH / 2
        block.rect("Metal5", db.DBox(min(edge, edge + dx * TIE_REACH), middle - half,
                                     max(edge, edge + dx * TIE_REACH), middle + half))
        via = db.DBox(via_x - TIE_VIA / 2, middle - TIE_VIA / 2, via_x + TIE_VIA / 2, middle + TIE_VIA / 2)
        plate_edge = top.right if dx > 0 else top.left
        reach = via_x + dx * (TIE_VIA / 2 + 0.42)
        block.rect("TopMetal1", db.DBox(min(plate_edge, reach), middle - half, max(plate_edge, reach), middle + half))
    else:
        edge = bottom.top if dy > 0 else bottom.bottom
        middle = bottom.center().x
        via_y = edge + dy * TIE_REACH / 2
        block.rect("Metal5", db.DBox(middle - half, min(edge, edge + dy * TIE_REACH),
                                     middle + half, max(edge, edge + dy * TIE_REACH)))
        via = db.DBox(middle - TIE_VIA / 2, via_y - TIE_VIA / 2, middle + TIE_VIA / 2, via_y + TIE_VIA / 2)
        plate_edge = top.top if dy > 0 else top.bottom
        reach = via_y + dy * (TIE_VIA / 2 + 0.42)
        block.rect("TopMetal1", db.DBox(middle - half, min(plate_edge, reach), middle + half, max(plate_edge, reach)))
    block.rect("TopVia1", via)


def bridge(array, first, second, width=BRIDGE):
    """A Metal5 bridge between the bottom plates of two neighbouring dummies."""
    a = array.plate(*first, "Metal5")
    b = array.plate(*second, "Metal5")
    if first[1] == second[1]:
        middle = a.center().y
        left, right = sorted((a, b), key=lambda box: box.left)
        box = db.DBox(left.right - 0.5, middle - width / 2, right.left + 0.5, middle + width / 2)
    else:
        middle = a.center().x
        low, high = sorted((a, b), key=lambda box: box.bottom)
        box = db.DBox(middle - width / 2, low.top - 0.5, middle + width / 2, high.bottom + 0.5)
    array.block.rect("Metal5", box)


def dummies(array):
    """Tie every dummy's plates together and join the dummies into VSS."""
    last_column, last_row = array.columns - 1, array.rows - 1
    exits = {array.summing_exit["SUMP"], array.summing_exit["SUMN"]}
    ring = [(column, row) for (column, row), name in array.units.items()
            if name == "D" and (column in (0, last_column) or row in (0, last_row))]
    inner = [(column, row) for (column, row), name in array.units.items() if name == "D" and (column, row) not in ring]

    # tie each dummy away from the summing channels
    for column, row in ring:
        if row == 0:
            tie(array, column, row, (0, -1))
        elif row == last_row:
            tie(array, column, row, (0, 1))
        else:
            tie(array, column, row, (-1 if column == 0 else 1, 0))
    for column, row in inner:
        tie(array, column, row, (0, -1) if row < array.rows / 2 else (0, 1))

    # bridge the ring, narrow where a summing node leaves over it
    for column, row in ring:
        for neighbour in ((column + 1, row), (column, row + 1)):
            if neighbour in ring:
                crossed = row == neighbour[1] == 0 and column in exits
                bridge(array, (column, row), neighbour, EXIT_BRIDGE if crossed else BRIDGE)

    # bridge each inner dummy to the ring
    for column, row in inner:
        outward = (column, 0) if row < array.rows / 2 else (column, last_row)
        step = -1 if outward[1] < row else 1
        path = [(column, index) for index in range(row, outward[1] + step, step)]
        for first, second in zip(path, path[1:]):
            bridge(array, first, second)
    return ring, inner


def shields(array):
    """A Metal5 grid on VSS in every gap between plates, M5.f clear of them.

    It stands between the summing wires and the bottom plates of the other side and
    over the Metal4 strips where they pass under a summing channel."""
    block = array.block
    width = snap(array.pitch - array.side - 2 * MIM_TO_METAL5 - 2 * PLATE_SPACE)
    low = -MIM_TO_METAL5
    high_x = (array.columns - 1) * array.pitch + array.side + MIM_TO_METAL5
    high_y = (array.rows - 1) * array.pitch + array.side + MIM_TO_METAL5
    for index in range(array.columns - 1):
        x = array.gap(index)
        block.rect("Metal5", db.DBox(x - width / 2, low, x + width / 2, high_y))
    for index in range(array.rows - 1):
        y = array.gap(index)
        block.rect("Metal5", db.DBox(low, y - width / 2, high_x, y + width / 2))


def summing(array):
    """Route SUMP and SUMN on TopMetal1 in channels that never cross, and bring both out at the bottom.

    SUMP runs in the channel left of the active columns and in the channel above the middle row.
    SUMN, its mirror, runs right of the active columns and below the middle row."""
    block = array.block
    active = [(column, row, name) for (column, row), name in array.units.items() if name != "D"]
    first = min(column for column, _, _ in active)
    last = max(column for column, _, _ in active)
    middle_row = sorted({row for _, row, _ in active})[1]
    half = SUM_WIDTH / 2
    bottom = snap(-MIM_TO_METAL5 - EXIT)
    pins = {}

    for net, spine_index, channel_index, tap_side in (("SUMP", first - 1, middle_row, 1), ("SUMN", last, middle_row - 1, -1)):
        spine = array.gap(spine_index)
        channel = array.gap(channel_index)
        units = [(column, row) for column, row, name in active if cells.summing_node(name) == net]
        top_row = max(row for _, row in units)

        # spine from the bottom edge to the top active row
        spine_top = array.centre(top_row) + half
        block.rect("TopMetal1", db.DBox(spine - half, bottom, spine + half, spine_top))
        pins[net] = kit.Terminal("TopMetal1", kit.snap_box(db.DBox(spine - half, bottom, spine + half, bottom + SUM_WIDTH)))

        # channel from the spine across to the farthest unit off the spine's column
        spine_column = first if net == "SUMP" else last
        far = max((unit for unit in units if unit[0] != spine_column), key=lambda unit: abs(array.centre(unit[0]) - spine))
        block.rect("TopMetal1", db.DBox(min(spine, array.centre(far[0])) - half, channel - half,
                                        max(spine, array.centre(far[0])) + half, channel + half))

        # tap each unit from the spine or the channel
        for column, row in units:
            plate = array.plate(column, row, "TopMetal1")
            if column == spine_column:
                y = plate.center().y
                if net == "SUMP":
                    block.rect("TopMetal1", db.DBox(spine, y - half, plate.left + 0.5, y + half))
                else:
                    block.rect("TopMetal1", db.DBox(plate.right - 0.5, y - half, spine, y + half))
            else:
                x = plate.center().x
                if row == channel_index:
                    block.rect("TopMetal1", db.DBox(x - half, plate.top - 0.5, x + half, channel))
                else:
                    block.rect("TopMetal1", db.DBox(x - half, channel, x + half, plate.bottom + 0.5))
        array.summing_exit[net] = spine_index
    return pins


def bottom_plates(array):
    """Drop each active unit's bottom plate to a Metal4 strip that runs under its column to the top edge,
    away from the summing nodes, which leave at the bottom."""
    block = array.block
    edge = snap((array.rows - 1) * array.pitch + array.side + MIM_TO_METAL5 + EXIT)
    pins = {}
    columns = {}
    for (column, row), name in sorted(array.units.items()):
        if name != "D":
            columns.setdefault(column, []).append((row, name))
    mirror = array.columns - 1
    for column, units in columns.items():
        for index, (row, name) in enumerate(sorted(units)):
            place = STRIP_PLACES[index] if column < mirror / 2 else STRIP_PLACES[len(STRIP_PLACES) - 1 - index]
            if len(units) == 1:
                place = 0.5
            x = snap(column * array.pitch + place * array.side)
            plate = array.plate(column, row, "Metal5")
            via_box = db.DBox(x - STRIP / 2, plate.center().y - 1.0, x + STRIP / 2, plate.center().y + 1.0)
            block.via(via_box, "Metal5", "Metal4", alone=False)
            block.rect("Metal4", db.DBox(x - STRIP / 2, via_box.bottom - 0.05, x + STRIP / 2, edge))
            pins[name] = kit.Terminal("Metal4", kit.snap_box(db.DBox(x - STRIP / 2, edge - 1.0, x + STRIP / 2, edge)))
    return pins


def draw(path, sizing_path=cells.SIZING):
    sizing = cells.load_sizing(sizing_path)
    context = cells.caps_context(sizing, sizing_path)
    block = kit.Block("mdac_caps")
    array = Array(block, context["side"])
    array.summing_exit = {}
    array.place()

    pins = summing(array)
    pins.update(bottom_plates(array))
    ring, _ = dummies(array)
    shields(array)

    # label the ports, VSS on the bottom-left dummy
    for name, terminal in pins.items():
        block.pin(terminal, name)
    corner = array.plate(*min(ring), "Metal5")
    block.pin(kit.Terminal("Metal5", kit.snap_box(db.DBox(corner.left, corner.bottom, corner.left + 2.0, corner.bottom + 2.0))), "VSS")

    return block.write(path)


if __name__ == "__main__":
    kit.generate("mdac_caps", draw, "layout/caps.py")
