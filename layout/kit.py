# SG13G2 layout primitives

import math
import os
import sys
import tempfile
from dataclasses import dataclass, field

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "MIM": (36, 0), "Vmim": (129, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
GRID = 0.005

# Metal rules: width (M1.a, Mn.a, TM1.a), space (M1.b, Mn.b, TM1.b), area (M1.d, Mn.d)
WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20, "TopMetal1": 1.64}
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal1": 1.64}
AREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144, "TopMetal1": 0.0}


@dataclass(frozen=True)
class Cut:
    layer: str
    size: float
    space: float
    array_space: float
    below: float
    above: float


# Cuts between METALS[i] and METALS[i + 1]. Every via gets the 0.05 endcap enclosure on all
# four sides, which meets V1.c/c1, Vn.c/c1 and Mn.c/c1 without working out line ends.
CUTS = (
    Cut("Via1", 0.19, 0.22, 0.29, 0.05, 0.05),
    Cut("Via2", 0.19, 0.22, 0.29, 0.05, 0.05),
    Cut("Via3", 0.19, 0.22, 0.29, 0.05, 0.05),
    Cut("Via4", 0.19, 0.22, 0.29, 0.05, 0.05),
    Cut("TopVia1", 0.42, 0.42, 0.42, 0.10, 0.42),
)

# Contact rules: size Cnt.a, space Cnt.b, Activ and GatPoly enclosure Cnt.c/Cnt.d, Metal1 endcap M1.c1
CONT_SIZE, CONT_SPACE, CONT_ENCLOSURE, CONT_METAL = 0.16, 0.18, 0.07, 0.05

# Tap rules: pSD over P+ Activ pSD.c1, NWell over N+ Activ NW.e
PSD_ENCLOSURE, NWELL_ENCLOSURE = 0.03, 0.24


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_box(box):
    return db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))


def load_pcells():
    root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    os.environ.setdefault("KLAYOUT_PATH", root)
    for path in (os.path.join(root, "python"), os.path.join(root, "python", "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.append(path)

    # Give the PCell library a temp folder of its own while it loads. It writes and removes
    # preprocessed modules under fixed names there, so two generators at once collide.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="sg13g2_pycells_") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = shared
    return db.Library.library_by_name("SG13_dev")


@dataclass
class Terminal:
    layer: str
    box: db.DBox

    @property
    def center(self):
        return self.box.center()

    def narrowed(self, middle, width, axis="x"):
        """The part of the terminal within width about x = middle (axis x) or y = middle (axis y)."""
        box = self.box
        if axis == "x":
            return Terminal(self.layer, snap_box(db.DBox(max(box.left, middle - width / 2), box.bottom,
                                                         min(box.right, middle + width / 2), box.top)))
        return Terminal(self.layer, snap_box(db.DBox(box.left, max(box.bottom, middle - width / 2),
                                                     box.right, min(box.top, middle + width / 2))))


@dataclass
class Device:
    name: str
    box: db.DBox
    terminals: dict = field(default_factory=dict)
    active: db.DBox = None
    mim: db.DBox = None

    def __getitem__(self, key):
        return self.terminals[key]


def _cut_array(region, cut):
    """Cut boxes centred in region, as many as fit with the cut's enclosure; at least one."""
    def count(length, space):
        return max(1, int((length - 2 * max(cut.below, cut.above) + space + 1e-9) // (cut.size + space)))

    space = cut.space
    columns, rows = count(region.width(), space), count(region.height(), space)
    if columns > 3 and rows > 3:
        # V1.b1 and Vn.b1 ask for 0.29 in arrays larger than 3 x 3
        space = cut.array_space
        columns, rows = count(region.width(), space), count(region.height(), space)
    pitch = cut.size + space
    left = snap(region.center().x - (columns * pitch - space) / 2)
    bottom = snap(region.center().y - (rows * pitch - space) / 2)
    return [db.DBox(snap(left + i * pitch), snap(bottom + j * pitch),
                    snap(left + i * pitch + cut.size), snap(bottom + j * pitch + cut.size))
            for i in range(columns) for j in range(rows)]


def _wire_width(layer):
    """A wire wide enough to take a single via pad, 0.29 below TopMetal1."""
    return WIDTH[layer] if layer == "TopMetal1" else max(WIDTH[layer], 0.29)


def padded(box, layer, axis=None):
    """Grow box about its centre to the metal's minimum width and area, along axis (x or y) when given."""
    width, height = max(box.width(), WIDTH[layer]), max(box.height(), WIDTH[layer])
    if width * height < AREA[layer]:
        if axis == "x":
            width = AREA[layer] / height + GRID
        elif axis == "y":
            height = AREA[layer] / width + GRID
        else:
            side = math.sqrt(AREA[layer]) + GRID
            width, height = max(width, side), max(height, side)
    centre = box.center()
    return snap_box(db.DBox(centre.x - width / 2, centre.y - height / 2, centre.x + width / 2, centre.y + height / 2))


class Block:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.library = load_pcells()
        self.top = self.layout.create_cell(name)
        self.count = {}

    def layer(self, name):
        number, datatype = LAYERS[name] if isinstance(name, str) else name
        return self.layout.layer(number, datatype)

    def rect(self, layer, box):
        box = snap_box(box)
        self.top.shapes(self.layer(layer)).insert(box)
        return Terminal(layer, box)

    def _name(self, prefix):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        return f"{prefix}{self.count[prefix]}"

    def _place(self, pcell, params, x, y):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise ValueError(f"SG13_dev has no PCell {pcell}")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))
        return cell, db.DVector(snap(x), snap(y))

    def _boxes(self, cell, offset, layer):
        found = {(box.left, box.bottom, box.right, box.top)
                 for box in (item.shape().dbox.transformed(item.dtrans()) for item in cell.begin_shapes_rec(self.layer(layer)))}
        return sorted((db.DBox(*corners).moved(offset) for corners in found), key=lambda box: (box.left, box.bottom))

    def mos(self, kind, x, y, w, l, ng=1, gate="top", name=None):
        """An nmos or pmos with its Activ corner at (x, y) and the gates strapped on one side.

        Terminals: S and D (Metal1 strips, alternating from the left, S first), G (the Metal1 strap)."""
        cell, offset = self._place(kind, {"w": w, "l": l, "ng": int(ng)}, x, y)
        active = self._boxes(cell, offset, "Activ")
        active = max(active, key=lambda box: box.area())
        strips = [box for box in self._boxes(cell, offset, "Metal1") if box.width() < 0.3]
        strips = sorted({(box.left, box.right): box for box in strips}.values(), key=lambda box: box.left)
        gates = self._boxes(cell, offset, "GatPoly")
        gates = sorted({(box.left, box.right): box for box in gates}.values(), key=lambda box: box.left)

        # Strap the fingers with a poly bar 0.10 off the Activ (Gat.d) and contacts 0.27 off it (Cnt.e)
        sign = 1 if gate == "top" else -1
        edge = active.top if gate == "top" else active.bottom

        def band(near, far):
            return sorted((snap(edge + sign * near), snap(edge + sign * far)))

        poly_left, poly_right = gates[0].left, gates[-1].right
        middle = (poly_left + poly_right) / 2
        contacts = max(1, int((poly_right - poly_left - 2 * CONT_ENCLOSURE + CONT_SPACE) // (CONT_SIZE + CONT_SPACE)))
        span = contacts * (CONT_SIZE + CONT_SPACE) - CONT_SPACE
        start = snap(middle - span / 2)
        poly_left = min(poly_left, start - CONT_ENCLOSURE)
        poly_right = max(poly_right, start + span + CONT_ENCLOSURE)
        low, high = band(0.10, 0.50)
        self.rect("GatPoly", db.DBox(poly_left, low, poly_right, high))
        low, high = band(0.27, 0.43)
        for index in range(contacts):
            left = start + index * (CONT_SIZE + CONT_SPACE)
            self.rect("Cont", db.DBox(left, low, left + CONT_SIZE, high))

        # Keep the strap 0.22 from the strips (M1.b) and at least M1.d in area
        low, high = band(0.22, 0.48)
        length = max(span + 2 * CONT_METAL, AREA["Metal1"] / (high - low) + GRID)
        strap = self.rect("Metal1", db.DBox(middle - length / 2, low, middle + length / 2, high))

        if kind == "pmos":
            # Cover the gate contacts with the device's NWell, so an ntap ring's well is one piece with it
            well = max(self._boxes(cell, offset, "NWell"), key=lambda box: box.area())
            low, high = band(0.0, 0.81)
            self.rect("NWell", well + db.DBox(well.left, low, well.right, high))

        low, high = band(0.10, 0.50)
        box = cell.dbbox().moved(offset) + strap.box + db.DBox(poly_left, low, poly_right, high)
        return Device(name or self._name("M"), box, {
            "S": [Terminal("Metal1", strip) for strip in strips[0::2]],
            "D": [Terminal("Metal1", strip) for strip in strips[1::2]],
            "G": [strap],
        }, active=active)

    def nmos(self, x, y, w, l, ng=1, gate="top", name=None):
        return self.mos("nmos", x, y, w, l, ng, gate, name)

    def pmos(self, x, y, w, l, ng=1, gate="top", name=None):
        return self.mos("pmos", x, y, w, l, ng, gate, name)

    def cmim(self, x, y, w, l, name=None):
        """A MIM cap with its MIM corner at (x, y). Terminals: top (TopMetal1), bottom (Metal5)."""
        cell, offset = self._place("cmim", {"w": w, "l": l}, x, y)
        top = max(self._boxes(cell, offset, "TopMetal1"), key=lambda box: box.area())
        bottom = max(self._boxes(cell, offset, "Metal5"), key=lambda box: box.area())
        mim = max(self._boxes(cell, offset, "MIM"), key=lambda box: box.area())
        return Device(name or self._name("C"), cell.dbbox().moved(offset),
                      {"top": [Terminal("TopMetal1", top)], "bottom": [Terminal("Metal5", bottom)]}, mim=mim)

    def ring(self, box, kind, width=0.36, name=None):
        """A closed tap ring whose Activ starts at the edge of box. kind: ptap (substrate) or ntap (NWell).

        Terminals: tap (the four Metal1 sides, left, bottom, right, top). The ntap ring's NWell covers box."""
        width = round(width / (2 * GRID)) * 2 * GRID
        inner = snap_box(box)
        outer = snap_box(inner.enlarged(width, width))
        sides = [
            db.DBox(outer.left, outer.bottom, inner.left, outer.top),
            db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
            db.DBox(inner.right, outer.bottom, outer.right, outer.top),
            db.DBox(outer.left, inner.top, outer.right, outer.top),
        ]
        active = db.Region()
        for side in sides:
            active.insert(self._box(side))
        self.top.shapes(self.layer("Activ")).insert(active.merged())

        if kind == "ptap":
            self._frame("pSD", outer.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE), inner.enlarged(-PSD_ENCLOSURE, -PSD_ENCLOSURE))
            extent = outer.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE)
        elif kind == "ntap":
            extent = self.rect("NWell", outer.enlarged(NWELL_ENCLOSURE, NWELL_ENCLOSURE)).box
        else:
            raise ValueError(f"ring kind {kind}")

        # Space the contacts evenly on the centre line, corners included, at no less than Cnt.b
        half = width / 2
        path = db.DBox(inner.left - half, inner.bottom - half, inner.right + half, inner.top + half)
        pitch = CONT_SIZE + CONT_SPACE
        columns = max(2, int((path.width() + 1e-9) // pitch) + 1)
        rows = max(2, int((path.height() + 1e-9) // pitch) + 1)
        points = set()
        for index in range(columns):
            x = snap(path.left + index * path.width() / (columns - 1))
            points |= {(x, path.bottom), (x, path.top)}
        for index in range(rows):
            y = snap(path.bottom + index * path.height() / (rows - 1))
            points |= {(path.left, y), (path.right, y)}
        for x, y in points:
            self.rect("Cont", db.DBox(x - CONT_SIZE / 2, y - CONT_SIZE / 2, x + CONT_SIZE / 2, y + CONT_SIZE / 2))

        # Cover the contacts with a Metal1 frame, CONT_METAL over them on both sides
        metal = half - CONT_SIZE / 2 - CONT_METAL
        inside, outside = inner.enlarged(metal, metal), outer.enlarged(-metal, -metal)
        self._frame("Metal1", outside, inside)
        taps = [Terminal("Metal1", snap_box(side)) for side in (
            db.DBox(outside.left, outside.bottom, inside.left, outside.top),
            db.DBox(outside.left, outside.bottom, outside.right, inside.bottom),
            db.DBox(inside.right, outside.bottom, outside.right, outside.top),
            db.DBox(outside.left, inside.top, outside.right, outside.top))]
        return Device(name or self._name("R"), extent, {"tap": taps})

    def _box(self, box):
        return snap_box(box).to_itype(self.layout.dbu)

    def _frame(self, layer, outer, inner):
        frame = db.Region(self._box(outer)) - db.Region(self._box(inner))
        self.top.shapes(self.layer(layer)).insert(frame)

    def wire(self, layer, start, end, width=None):
        """A straight wire between two points, either horizontal or vertical, with square ends of half its width."""
        half = (width or WIDTH[layer]) / 2
        (x1, y1), (x2, y2) = start, end
        box = db.DBox(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        return self.rect(layer, box)

    def via(self, box, bottom, top, alone=True, axis=None):
        """A via stack over box between two metals, with cut arrays that fill box. Returns the top pad.

        Pads on the inner metals are grown to the minimum area, along axis (x or y) when given, and
        so are the end pads unless alone is False, where the caller's wires already give the area."""
        low, high = sorted((METALS.index(bottom), METALS.index(top)))
        box = snap_box(box)
        pad = None
        for level in range(low, high):
            cut = CUTS[level]
            extent = db.DBox()
            for item in _cut_array(box, cut):
                self.rect(cut.layer, item)
                extent += item
            below, above = box + extent.enlarged(cut.below, cut.below), box + extent.enlarged(cut.above, cut.above)
            self.rect(METALS[level], padded(below, METALS[level], axis) if alone or level > low else below)
            pad = self.rect(METALS[level + 1], padded(above, METALS[level + 1], axis) if alone or level + 1 < high else above)
            box = box + extent
        return pad

    def route(self, terminals, layer, at, axis="x", width=None, branch=None):
        """A trunk on layer at y = at (axis x) or x = at (axis y) with a branch from every terminal.

        With no branch layer each terminal is stretched on its own layer across the trunk. With one,
        a branch of that layer's width runs from the terminal's centre to the trunk. Via stacks are
        dropped where layers change. Returns the trunk as a Terminal."""
        width = width or _wire_width(layer)
        low, high = snap(at - width / 2), snap(at + width / 2)
        if axis == "x":
            start = min(item.box.left for item in terminals)
            end = max(item.box.right for item in terminals)
            trunk = self.rect(layer, padded(db.DBox(start, low, end, high), layer, "x"))
        else:
            start = min(item.box.bottom for item in terminals)
            end = max(item.box.top for item in terminals)
            trunk = self.rect(layer, padded(db.DBox(low, start, high, end), layer, "y"))

        for item in terminals:
            if branch and branch != item.layer:
                along = item.center.x if axis == "x" else item.center.y
                long = "x" if item.box.width() >= item.box.height() else "y"
                item = Terminal(branch, self.via(item.narrowed(along, _wire_width(branch), axis).box, item.layer, branch, axis=long).box)
                item = item.narrowed(along, _wire_width(branch), axis)
            box = item.box
            if axis == "x":
                stretched = db.DBox(box.left, min(box.bottom, low), box.right, max(box.top, high))
                crossing = db.DBox(box.left, low, box.right, high)
            else:
                stretched = db.DBox(min(box.left, low), box.bottom, max(box.right, high), box.top)
                crossing = db.DBox(low, box.bottom, high, box.top)
            self.rect(item.layer, stretched)
            if item.layer != layer:
                self.via(crossing, item.layer, layer, alone=False, axis="y" if axis == "x" else "x")
        return trunk

    def pin(self, terminal, text, at=None):
        """A port: the pin shape (datatype 2) over the terminal and its name as text (datatype 25)."""
        number, _ = LAYERS[terminal.layer]
        self.top.shapes(self.layout.layer(number, 2)).insert(snap_box(terminal.box))
        point = at or terminal.center
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(snap(point.x), snap(point.y)))))

    def write(self, path):
        """Write the top cell, dropping the PCell variants that the drawing left unused."""
        for cell in list(self.layout.top_cells()):
            if cell.cell_index() != self.top.cell_index():
                self.layout.delete_cell(cell.cell_index())
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)
        return path


def extent(devices, margin=0.0):
    """The box round some devices, grown by margin."""
    box = db.DBox()
    for device in devices:
        box += device.box
    return box.enlarged(margin, margin)


def generate(cell, draw, script):
    """Command line of a layout generator: draw cell from the sizing file into a GDS."""
    import argparse
    import time

    from jinsettle import cells

    parser = argparse.ArgumentParser(description=f"draw the {cell} layout")
    parser.add_argument("output", nargs="?", default=f"build/gds/{cell}.gds")
    parser.add_argument("--sizing", default=str(cells.SIZING))
    args = parser.parse_args()
    started = time.time()
    print(f"drawing {cell} from {args.sizing}")
    try:
        written = draw(args.output, args.sizing)
    except cells.SizingError as error:
        raise SystemExit(f"{script}: {error}")
    print(f"wrote {written} in {time.time() - started:.1f} s")
