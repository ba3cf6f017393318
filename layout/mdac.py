# mdac layout

import functools
import os
import sys
import tempfile
from dataclasses import dataclass, field

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))

import caps  # noqa: E402
import kit  # noqa: E402
import ota  # noqa: E402
from kit import db, snap  # noqa: E402
from ota import um  # noqa: E402
from jinsettle import cells  # noqa: E402

WIRE = 0.29
TRACK_PITCH = 0.65
COLUMN_SPACE = 0.55
OWN_SPACE = 0.5
GAP = 0.9
MARGIN = 0.7
RING = 0.36
SPINE_PITCH = 0.6

# Instances of the MDAC that other cells draw, or that sit at the summing nodes
SEPARATE = ("XOTA", "XCAPS", "XTOPP", "XTOPN")


@dataclass
class Transistor:
    name: str
    kind: str
    nets: dict
    w: float
    l: float
    ng: int
    group: str

    @property
    def bulk(self):
        return self.nets["B"]


@dataclass
class Capacitor:
    name: str
    top: str
    bottom: str
    side: float
    group: str


@dataclass
class Netlist:
    transistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    separate: dict = field(default_factory=dict)


def parse_value(text):
    return float(text.rstrip("u"))


def flatten(text):
    """Transistors and MIM caps of the MDAC's own subcircuits, with nets named as signoff names them."""
    subcircuits, top = {}, None
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = (words[1], words[2:], [])
            subcircuits[words[1]] = current
            continue
        if words[0] == ".ends":
            current = None
            continue
        if current is not None:
            current[2].append(words)
    if "mdac" not in subcircuits:
        raise cells.SizingError("the netlist has no subcircuit mdac")
    name, ports, lines = subcircuits["mdac"]
    netlist = Netlist()
    for words in lines:
        instance, cell = words[0], words[-1]
        if instance in SEPARATE:
            netlist.separate[instance] = words[1:-1]
            continue
        if cell not in subcircuits:
            raise cells.SizingError(f"instance {instance} of mdac is of {cell}, which the netlist does not define")
        _, inner_ports, body = subcircuits[cell]
        mapping = dict(zip(inner_ports, words[1:-1]))

        def net(inner, instance=instance, mapping=mapping):
            return mapping.get(inner, f"{instance.lower()}_{inner.lower()}")

        for device in body:
            if device[3] == "cap_cmim":
                params = dict(item.split("=") for item in device[4:])
                netlist.capacitors.append(Capacitor(f"{instance}.{device[0]}", net(device[1]), net(device[2]),
                                                    parse_value(params["w"]), instance))
                continue
            model = device[5]
            params = dict(item.split("=") for item in device[6:])
            kind = "nmos" if model.endswith("nmos") else "pmos"
            nets = dict(zip("DGSB", (net(item) for item in device[1:5])))
            netlist.transistors.append(Transistor(f"{instance}.{device[0]}", kind, nets, parse_value(params["w"]),
                                                  parse_value(params["l"]), int(params["ng"]), instance))
    return netlist


@dataclass
class Shape:
    """Activ size and strip places of a transistor, from its PCell at the origin."""
    width: float
    finger: float
    sources: list
    drains: list


class Shapes:
    def __init__(self):
        self.known = {}

    def __call__(self, device):
        key = (device.kind, device.w, device.l, device.ng)
        if key not in self.known:
            placed = kit.Block("scratch").mos(device.kind, 0.0, 0.0, um(device.w), um(device.l), device.ng)
            self.known[key] = Shape(placed.active.width(), placed.active.height(),
                                    [(item.box.left, item.box.right) for item in placed["S"]],
                                    [(item.box.left, item.box.right) for item in placed["D"]])
        return self.known[key]


@dataclass
class Column:
    """A Metal3 column place: the terminal's x range, and the x taken."""
    key: str
    net: str
    low: float
    high: float
    outward: bool = False
    x: float = None


@dataclass
class Item:
    """A transistor, or an island of transistors in an NWell ring of their own, placed in a row."""
    devices: list
    left: float
    width: float
    shapes: list
    island: str = None
    columns: list = field(default_factory=list)

    @property
    def right(self):
        return self.left + self.width


def device_columns(device, shape, left, power):
    """Column places of one transistor whose Activ starts at left."""
    found = [Column("G", device.nets["G"], left - 0.65, left - 0.35)]
    for key, strips in (("S", shape.sources), ("D", shape.drains)):
        net = device.nets[key]
        low = snap(left + (strips[0][0] + strips[0][1]) / 2)
        high = snap(left + (strips[-1][0] + strips[-1][1]) / 2)
        found.append(Column(key, net, low, high, outward=net == power))
    return found


class Row:
    """Transistors of one kind side by side in one guard ring, facing their channel."""

    def __init__(self, kind, facing, groups):
        self.kind, self.facing, self.groups = kind, facing, groups
        self.power = "VSS" if kind == "nmos" else "VDD"
        self.items = []

    def plan(self, shapes, start, blocked):
        """Place every item from x = start, each column clear of blocked and of its own neighbours."""
        cursor = start
        for devices, island in self.groups:
            while True:
                item = self._island(shapes, devices, island, cursor) if island else self._single(shapes, devices[0], cursor)
                if choose(item.columns, blocked):
                    break
                cursor = snap(cursor + 0.1)
            self.items.append(item)
            cursor = snap(item.right + 0.3)
        self.left, self.right = start, cursor - 0.3

    def _single(self, shapes, device, cursor):
        shape = shapes(device)
        left = snap(cursor + 0.7)
        return Item([device], cursor, shape.width + 0.7, [(device, left, shape)],
                    columns=device_columns(device, shape, left, self.power))

    def _island(self, shapes, devices, net, cursor):
        well = snap(cursor + 0.3)
        inner = snap(well + 0.24 + RING)
        x = snap(inner + 0.45 + 0.65)
        found, placed = [], []
        for device in devices:
            shape = shapes(device)
            found += device_columns(device, shape, x, power=None)
            placed.append((device, x, shape))
            x = snap(x + shape.width + 1.0)
        outer = snap(x - 1.0 + 0.45 + RING)
        found.append(Column("T", net, inner - RING + 0.2, outer - 0.2))
        return Item(devices, cursor, outer + 0.24 - cursor, placed, island=net, columns=found)

    def channel_columns(self):
        return [column for item in self.items for column in item.columns if not column.outward]


def choose(columns, blocked):
    """Give each column an x, COLUMN_SPACE from blocked and OWN_SPACE from the others of its item."""
    taken = []
    for column in sorted(columns, key=lambda column: column.high - column.low):
        x = free(column.low, column.high, taken, OWN_SPACE, [] if column.outward else blocked)
        if x is None:
            return False
        column.x = x
        taken.append(x)
    return True


def free(low, high, taken, space, blocked=(), step=0.05):
    """The x nearest the middle of [low, high] that keeps space from taken and COLUMN_SPACE from blocked."""
    middle = (low + high) / 2
    span = max(0, int(round((high - low) / 2 / step)))
    for count in range(span + 1):
        for candidate in (middle - count * step, middle + count * step):
            if low - 1e-9 <= candidate <= high + 1e-9 \
                    and all(abs(candidate - other) >= space - 1e-9 for other in taken) \
                    and all(abs(candidate - other) >= COLUMN_SPACE - 1e-9 for other in blocked):
                return snap(candidate)
    return None


PLATES = ("CS0P", "CS2N", "CS1P", "CFP", "CFN", "CS1N", "CS2P", "CS0N")
# switches of each plate: N devices, then the P reference switch
PLATE_SWITCHES = {
    "CS0P": ("XINCS0P", "XRDN0P", "XRCM0P", "XRUP0P"), "CS2N": ("XINCS2N", "XRUP2N", "XRCM2N", "XRDN2N"),
    "CS1P": ("XINCS1P", "XRDN1P", "XRCM1P", "XRUP1P"), "CFP": ("XINCFP", "XFBP", "XSHORT"),
    "CFN": ("XINCFN", "XFBN"), "CS1N": ("XINCS1N", "XRUP1N", "XRCM1N", "XRDN1N"),
    "CS2P": ("XINCS2P", "XRDN2P", "XRCM2P", "XRUP2P"), "CS0N": ("XINCS0N", "XRUP0N", "XRCM0N", "XRDN0N"),
}
BUFFERS = ("XBP1", "XDP1", "XBP1E", "XDP1E", "XBP2", "XDP2")
LOGIC = tuple(f"{name}{bit}" for bit in range(3) for name in ("XUPB", "XUPD", "XDNB", "XDND", "XMID", "XCMB", "XCMD"))
LIFTS_LOW = ("XLIFTCM0", "XLIFTCM1")
LIFTS_HIGH = ("XLIFTCM2", "XLIFTFBP", "XLIFTFBN", "XLIFTSH")
BOOTS = ("XBOOTP", "XBOOTN")
# Ports that leave at the top edge; the others run in the side channels to the OTA
TOP_PORTS = ("INP", "INN", "VREFP", "VREFN", "P1E", "UP0", "UP1", "UP2", "DN0", "DN1", "DN2")
LEFT_NETS = ("OUTP", "P1", "VCM", "IBIAS", "VCMI", "P1ED")
RIGHT_NETS = ("OUTN", "P2", "VCMI", "P1ED")


def groups(netlist, instances, kind, islands=False):
    """Row groups of some instances: each transistor of the kind alone, and with islands each
    instance's transistors on a bulk of their own in one island."""
    found = []
    for instance in instances:
        devices = [device for device in netlist.transistors if device.group == instance]
        for device in devices:
            if device.kind == kind and device.bulk in ("VSS", "VDD"):
                found.append(([device], None))
        own = [device for device in devices if device.bulk not in ("VSS", "VDD")]
        if islands and own:
            found.append((own, own[0].bulk))
    return found


def band_plan(netlist):
    plate_n = [name for plate in PLATES for name in PLATE_SWITCHES[plate]]
    plate_p = [name for plate in PLATES for name in PLATE_SWITCHES[plate]]
    lifts = (*LIFTS_LOW, *LIFTS_HIGH, *BOOTS)
    return [
        (Row("nmos", "up", groups(netlist, (*plate_n, *BUFFERS), "nmos")),
         Row("pmos", "down", groups(netlist, (*plate_p, *BUFFERS, *LOGIC), "pmos"))),
        (Row("nmos", "up", groups(netlist, (*LOGIC, *LIFTS_LOW), "nmos", islands=True)),
         Row("nmos", "down", groups(netlist, LIFTS_HIGH, "nmos", islands=True))),
        (Row("nmos", "up", groups(netlist, BOOTS, "nmos", islands=True)),
         Row("pmos", "down", groups(netlist, lifts, "pmos"))),
    ]


class CycleError(ValueError):
    def __init__(self, nets):
        super().__init__(f"the channel's nets {', '.join(sorted(nets))} must each lie below another")
        self.nets = nets


@dataclass
class Drop:
    """A Metal4 wire that comes into a channel at x and lands on its net's track."""
    net: str
    x: float


def assign_tracks(spans, below):
    """Tracks of a channel, bottom up: spans is {net: (left, right)}, below {net: nets under it}.

    Nets on one track keep 0.5 apart, and a net lies above every net that must be below it."""
    track, placed = {}, 0
    left = dict(spans)
    while left:
        ready = [net for net in left if all(other in track for other in below.get(net, ()))]
        ready.sort(key=lambda net: left[net][0])
        end, taken = None, []
        for net in ready:
            if end is None or left[net][0] > end + 0.5:
                taken.append(net)
                end = left[net][1]
        if not taken:
            raise CycleError(set(left))
        for net in taken:
            track[net] = placed
            del left[net]
        placed += 1
    return track, placed


def constraints(lower, upper, drops):
    """{net: nets that must lie below it}: a column that climbs past a column or drop of another net near
    its x must end below it."""
    below = {}
    rising = [(column.x, column.net) for column in lower]
    falling = [(column.x, column.net) for column in upper]
    pads = [(drop.x, drop.net) for drop in drops]
    for first, second in ((rising, falling), (rising, pads), (pads, falling)):
        for x, net in first:
            for other_x, other in second:
                # Two via arrays of one net that nearly meet break the cut rules, so that pair can never be
                if abs(x - other_x) < COLUMN_SPACE - 1e-9 and (net != other or abs(x - other_x) > 1e-9):
                    below.setdefault(other, set()).add(net)
    return below


class Band:
    """A row facing up, its channel, and a row facing down."""

    def __init__(self, index, lower, upper):
        self.index, self.lower, self.upper = index, lower, upper
        self.drops = []
        self.sides = {}
        self.through = set()

    def plan(self, shapes, start, reserved):
        self.lower.plan(shapes, start, reserved)
        blocked = list(reserved)
        for attempt in range(40):
            self.upper.items = []
            self.upper.plan(shapes, start, blocked)
            try:
                assign_tracks(self.spans(extended=False), self.below())
            except CycleError as error:
                found = [column.x for column in self.lower.channel_columns() if column.net in error.nets]
                if set(found) <= set(blocked):
                    raise
                blocked += found
                continue
            return
        raise ValueError(f"band {self.index}: no placement without a cycle")

    def columns(self):
        return self.lower.channel_columns() + self.upper.channel_columns()

    def nets(self):
        return {column.net for column in self.columns()} | {drop.net for drop in self.drops}

    def below(self):
        return constraints(self.lower.channel_columns(), self.upper.channel_columns(), self.drops)

    def spans(self, extended=True):
        places = {}
        for column in self.columns():
            places.setdefault(column.net, []).append(column.x)
        for drop in self.drops:
            places.setdefault(drop.net, []).append(drop.x)
        spans = {net: [min(xs) - 0.3, max(xs) + 0.3] for net, xs in places.items()}
        if extended:
            for net in self.through:
                left, right = self.sides[net]
                spans.setdefault(net, [left, right])
            for net, (left, right) in self.sides.items():
                if left is not None:
                    spans[net][0] = min(spans[net][0], left - 0.3)
                if right is not None:
                    spans[net][1] = max(spans[net][1], right + 0.3)
        return spans

    def route(self):
        self.track, self.count = assign_tracks(self.spans(), self.below())

    @property
    def left(self):
        return min(self.lower.left, self.upper.left)

    @property
    def right(self):
        return max(self.lower.right, self.upper.right)


@dataclass
class Entry:
    """A vertical Metal4 wire of one net between levels (channel indices, -1 the array, the band count
    the top edge), landing on the net's track in each channel of drops."""
    net: str
    x: float
    low: float
    high: float
    drops: tuple


def entry_x(net, wanted, low, high, entries, bands, drops):
    """An x near wanted, SPINE_PITCH from every entry that shares a level, whose drops leave each
    channel's tracks in an order that exists."""
    for count in range(2400):
        for candidate in (wanted + count * 0.05, wanted - count * 0.05):
            x = snap(candidate)
            if any(abs(x - other.x) < SPINE_PITCH - 1e-9 and other.low <= high and low <= other.high
                   for other in entries):
                continue
            if all(fits(bands[index], Drop(net, x)) for index in drops if index >= 0):
                return x
    raise ValueError(f"no place for the entry of {net}")


def fits_all(band, drops):
    band.drops += drops
    try:
        assign_tracks(band.spans(extended=False), band.below())
        return True
    except CycleError:
        return False
    finally:
        del band.drops[-len(drops):]


def fits(band, drop):
    return fits_all(band, [drop])


class Layout:
    def __init__(self, sizing_path):
        self.sizing = cells.load_sizing(sizing_path)
        self.netlist = flatten(cells.render("mdac", sizing_path))
        self.block = kit.Block("mdac")
        self.shapes = Shapes()
        self.entries = []

    # sub-cells drawn by their own generators, without their labels
    def subcell(self, module, name, sizing_path):
        with tempfile.TemporaryDirectory(prefix=f"{name}_") as folder:
            path = os.path.join(folder, f"{name}.gds")
            module.draw(path, sizing_path)
            source = db.Layout()
            source.read(path)
        top = source.top_cell()
        pins = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            if info.datatype == 25:
                for shape in top.shapes(index).each():
                    if shape.is_text():
                        pins[shape.text_string] = ((info.layer, 0), db.DPoint(shape.dtext.x, shape.dtext.y))
            if info.datatype in (2, 25):
                source.clear_layer(index)
        cell = self.block.layout.create_cell(name)
        cell.copy_tree(top)
        return cell, pins, top.dbbox()

    def top_switch(self, instance):
        """The one transistor of a summing node's top switch, whose instance reads A B EN VSS."""
        nets = self.netlist.separate[instance]
        size = self.sizing["mdac"]["device"]["top"]
        return Transistor(instance, "nmos", dict(zip("DGSB", (nets[0], nets[2], nets[1], nets[3]))),
                          size["w"], size["l"], size["ng"], instance)

    def place(self, cell, x, y):
        self.block.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))

    def clear(self, layer, box, space=0.25):
        """No shape of layer within space of box, in everything drawn so far."""
        index = self.block.layer(layer)
        probe = kit.snap_box(box.enlarged(space, space)).to_itype(self.block.layout.dbu)
        return self.block.top.begin_shapes_rec_touching(index, probe).at_end()


class Drawn:
    """A row as drawn: its ring and the Metal2 terminal of every column."""

    def __init__(self, layout, row, bottom):
        self.row = row
        block = layout.block
        up = row.facing == "up"
        islands = any(item.island for item in row.items)
        raise_by = (1.86 if up else 2.05) if islands else (1.01 if up else 1.2)
        inner_bottom = bottom + RING
        tallest = max(shape.finger for item in row.items for _, _, shape in item.shapes)
        self.activ = snap(inner_bottom + raise_by)
        top = self.activ + tallest + (0.5 if up else 0.31) + (1.05 if islands else 0.0)
        inner_top = snap(top + MARGIN)
        self.bottom, self.top = bottom, inner_top + RING
        self.terminals = {}
        extent = db.DBox(row.left - 0.2, inner_bottom, row.right + 0.9, inner_top)

        for item in row.items:
            placed = []
            for device, left, shape in item.shapes:
                placed.append(self.transistor(block, device, left, shape, up))
            if item.island:
                inner = kit.extent(placed).enlarged(0.45, 0.45)
                inner = db.DBox(item.left + 0.3 + 0.24 + RING, inner.bottom, item.right - 0.24 - RING, inner.top)
                ring = block.ring(kit.snap_box(inner), "ntap", RING)
                side = ring["tap"][3] if up else ring["tap"][1]
                self.terminals[id(item), "T"] = side

        self.ring = block.ring(kit.snap_box(extent), "ptap" if row.kind == "nmos" else "ntap", RING)
        self.outer = self.ring["tap"][1] if up else self.ring["tap"][3]

    def transistor(self, block, device, left, shape, up):
        part = block.mos(device.kind, left, self.activ, um(device.w), um(device.l), device.ng,
                         "top" if up else "bottom", name=device.name)
        finger = shape.finger
        reach = ota.gate_reach(finger)
        gate_y = snap(part.active.top + reach if up else part.active.bottom - reach)
        self.terminals[device.name, "G"] = block.route(part["G"], "Metal2", gate_y)
        for key in ("S", "D"):
            strips = part[key]
            if device.ng == 1:
                strip = strips[0].box
                middle = strip.center().y
                half = max(0.15, finger / 2 - 0.1)
                box = db.DBox(strip.left, middle - half, strip.right, middle + half)
                pad = block.via(box, "Metal1", "Metal2", axis="y")
                self.terminals[device.name, key] = pad
            else:
                level = snap(part.active.bottom + (0.25 if key == "S" else 0.75) * finger)
                width = ota.trunk_width(finger)
                self.terminals[device.name, key] = block.route(strips, "Metal2", level, width=width)
        return part

    def terminal(self, item, index):
        column = item.columns[index]
        if column.key == "T":
            return self.terminals[id(item), "T"]
        return self.terminals[item.shapes[index // 3][0].name, column.key]


# Side spines from the array out. A spine nearer the array stops higher, so the rails below cross none.
LEFT_ORDER = ("IBIAS", "P1ED", "VCMI", "OUTP", "P1", "VCM")
RIGHT_ORDER = ("P1ED", "VCMI", "OUTN", "P2")
# OTA pins taken down to rails under the OTA, and the height of each rail
BOTTOM = {"OUTP": 2.2, "P1": 1.6, "VCM": 1.0, "OUTN": 2.2, "P2": 1.6}
SIDE_PORTS = ("OUTP", "P1", "VCM", "IBIAS", "VCMI", "OUTN", "P2")
CAP_GAP = 2.6


def capacitor(block, cap, left, bottom):
    """A cap_cmim with its MIM corner at (left, bottom), both plates brought down to Metal4 posts below it."""
    side = cap.side
    placed = block.cmim(left, bottom, um(side), um(side))
    mim = placed.mim
    post_y = snap(mim.bottom - 1.45)

    posts = cap_posts(cap, left)

    # Bring the top plate down on TopMetal1 past the bottom plate, flush with its edge
    x = posts[cap.top]
    block.rect("TopMetal1", db.DBox(x - 0.82, post_y - 0.82, x + 0.82, mim.bottom + 1.0))
    block.via(db.DBox(x - 0.21, post_y - 0.21, x + 0.21, post_y + 0.21), "Metal4", "TopMetal1")

    # Bring the bottom plate down on Metal5
    bottom_x = posts[cap.bottom]
    block.rect("Metal5", db.DBox(bottom_x - 0.4, post_y - 0.4, bottom_x + 0.4, mim.bottom - 0.3))
    block.via(db.DBox(bottom_x - 0.15, post_y - 0.15, bottom_x + 0.15, post_y + 0.15), "Metal4", "Metal5")
    return {cap.top: (x, post_y), cap.bottom: (bottom_x, post_y)}


@functools.cache
def top_plate_inset(side):
    """How far the cmim PCell's TopMetal1 plate lies inside its MIM, which moves with the cap's size."""
    placed = kit.Block("scratch").cmim(0.0, 0.0, um(side), um(side))
    return placed["top"][0].box.left - placed.mim.left


def cap_posts(cap, left):
    return {cap.top: snap(left + top_plate_inset(cap.side) + 0.82), cap.bottom: snap(left + cap.side - 1.2)}


def draw(path, sizing_path=cells.SIZING):
    layout = Layout(sizing_path)
    block = layout.block
    ota_cell, ota_pins, ota_box = layout.subcell(ota, "mdac_ota", sizing_path)
    caps_cell, caps_pins, caps_box = layout.subcell(caps, "mdac_caps", sizing_path)

    # Frame: supplies outside, the side spines, then the array
    spine_x = {}
    outer = 3.8
    for index, net in enumerate(reversed(LEFT_ORDER)):
        spine_x["L", net] = snap(outer + index * SPINE_PITCH)
    array_left = snap(spine_x["L", LEFT_ORDER[0]] + 0.8)
    array_dx = array_left + caps_box.right
    array_right = array_left + caps_box.width()
    for index, net in enumerate(RIGHT_ORDER):
        spine_x["R", net] = snap(array_right + 0.8 + index * SPINE_PITCH)
    right_outer = spine_x["R", RIGHT_ORDER[-1]]
    supply_x = {("L", "VSS"): 2.94, ("L", "VDD"): 1.12,
                ("R", "VSS"): snap(right_outer + 0.86), ("R", "VDD"): snap(right_outer + 2.68)}
    width = supply_x["R", "VDD"] + 1.12
    centre = array_left + caps_box.width() / 2

    # Stack the OTA over the rails and the array over the OTA
    ota_dx = snap(centre - ota_box.center().x)
    ota_dy = snap(2.8 - ota_box.bottom)
    layout.place(ota_cell, ota_dx, ota_dy)
    ota_top = ota_dy + ota_box.top
    array_dy = snap(ota_top + 1.5 - caps_box.bottom)
    block.top.insert(db.DCellInstArray(caps_cell.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(array_dx, array_dy))))
    array_top = array_dy + caps_box.top

    # Plan the bands: x places first
    plan = band_plan(layout.netlist)
    bands = [Band(index, lower, upper) for index, (lower, upper) in enumerate(plan)]
    start = snap(array_left + 1.0)
    plate_x = {}
    for plate in PLATES:
        layer, point = caps_pins[plate]
        plate_x[plate] = snap(array_dx - point.x)
    bands[0].drops = [Drop(plate, x) for plate, x in plate_x.items()]
    for band in bands:
        band.plan(layout.shapes, start, [drop.x for drop in band.drops])
    entries = [Entry(plate, x, -1, 0, (0,)) for plate, x in plate_x.items()]

    # Place the boosting caps in shelves from the top left, each post where its channel can take it
    booster_band = {}
    for band in bands:
        for column in band.columns():
            booster_band.setdefault(column.net, set()).add(band.index)
    limit = snap(array_right - 1.0)
    shelves, shelf, cursor = [], [], start
    for cap in sorted(layout.netlist.capacitors, key=lambda cap: -cap.side):
        footprint = cap.side + CAP_GAP
        if cursor + footprint > limit:
            shelves.append(shelf)
            shelf, cursor = [], start
        channel = min(booster_band[cap.top] | booster_band[cap.bottom])
        while True:
            posts = cap_posts(cap, cursor)
            if all(abs(x - other.x) >= SPINE_PITCH for x in posts.values() for other in entries) \
                    and fits_all(bands[channel], [Drop(net, x) for net, x in posts.items()]):
                break
            cursor = snap(cursor + 0.05)
        shelf.append((cap, cursor, channel))
        for net, x in posts.items():
            entries.append(Entry(net, x, channel, len(bands), (channel,)))
            bands[channel].drops.append(Drop(net, x))
        cursor = snap(cursor + footprint)
    shelves.append(shelf)

    # Join nets that several bands share, and bring the top ports in from the top edge
    present = {}
    for band in bands:
        for net in {column.net for column in band.columns()}:
            present.setdefault(net, []).append(band.index)
    sided = set(LEFT_ORDER) | set(RIGHT_ORDER) | {"VDD", "VSS"}
    capped = {entry.net for entry in entries}
    for net, found in sorted(present.items()):
        if net in sided or net in capped:
            continue
        if net in TOP_PORTS:
            low, high = min(found), len(bands)
        elif len(found) > 1:
            low, high = min(found), max(found)
        else:
            continue
        xs = sorted(column.x for index in found for column in bands[index].columns() if column.net == net)
        x = entry_x(net, xs[len(xs) // 2], low, high, entries, bands, found)
        entries.append(Entry(net, x, low, high, tuple(found)))
        for index in found:
            bands[index].drops.append(Drop(net, x))

    # Take side nets to their spines and supplies to theirs, with VCMI across the first channel
    bands[0].through.add("VCMI")
    for band in bands:
        for net in band.nets() | band.through:
            left = spine_x.get(("L", net))
            right = spine_x.get(("R", net))
            if net == "VSS":
                left = supply_x["L", "VSS"]
            if net == "VDD":
                right = supply_x["R", "VDD"]
            if left is not None or right is not None:
                band.sides[net] = (left, right)
        band.route()

    # Stack the bands over the array
    bottom = snap(array_top + 0.6)
    drawn = []
    for band in bands:
        lower = Drawn(layout, band.lower, bottom)
        band.track_y = {net: snap(lower.top + 0.6 + index * TRACK_PITCH) for net, index in band.track.items()}
        upper = Drawn(layout, band.upper, snap(lower.top + 0.6 + band.count * TRACK_PITCH + 0.3))
        drawn.append((lower, upper))
        bottom = snap(upper.top + 0.8)
    top = bottom

    # Lay the tracks and drop every column onto its track or its ring
    for band, (lower, upper) in zip(bands, drawn):
        spans = band.spans()
        tracks = {}
        for net, (left, right) in spans.items():
            y = band.track_y[net]
            tracks[net] = block.rect("Metal2", db.DBox(left, y - WIRE / 2, max(right, left + 0.5), y + WIRE / 2))
        # Strap each ring's outer side and take it to both supply spines
        straps = {}
        for row_drawn in (lower, upper):
            net = row_drawn.row.power
            side = row_drawn.outer.box
            y = side.center().y
            block.via(side, "Metal1", "Metal2", alone=False, axis="x")
            straps[id(row_drawn)] = block.rect("Metal2", db.DBox(supply_x["L", net] - 0.5, y - 0.145,
                                                                 supply_x["R", net] + 0.5, y + 0.145))
            for key in ("L", "R"):
                x = supply_x[key, net]
                if net == "VSS":
                    block.via(db.DBox(x - 0.3, y - 0.145, x + 0.3, y + 0.145), "Metal2", "Metal5", axis="y")
                else:
                    block.via(db.DBox(x - 0.21, y - 0.21, x + 0.21, y + 0.21), "Metal2", "TopMetal1")

        for row_drawn in (lower, upper):
            for item in row_drawn.row.items:
                for index, column in enumerate(item.columns):
                    terminal = row_drawn.terminal(item, index)
                    target = straps[id(row_drawn)] if column.outward else tracks[column.net]
                    ota.column(block, column.x, [terminal, target])
        for net, (left, right) in band.sides.items():
            y = band.track_y[net]
            for x in (left, right):
                if x is None:
                    continue
                box = db.DBox(x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
                if net == "VSS":
                    block.via(box, "Metal2", "Metal5", alone=False, axis="y")
                elif net == "VDD":
                    block.via(db.DBox(x - 0.21, y - 0.21, x + 0.21, y + 0.21), "Metal2", "TopMetal1")
                else:
                    block.via(box, "Metal2", "Metal4", alone=False, axis="y")
        band.tracks = tracks

    # Draw the caps in their shelves down from the top, and the entries
    posts = {}
    y = top
    for shelf in shelves:
        tallest = max(cap.side for cap, _, _ in shelf)
        y = snap(y - tallest - 0.3)
        for cap, left, _ in shelf:
            posts.update(capacitor(block, cap, left, y + (tallest - cap.side)))
        y = snap(y - 2.6 - 2.4)
    if y < drawn[0][1].bottom:
        raise ValueError("the boosting caps reach below the second band")
    for entry in entries:
        ys = [bands[index].track_y[entry.net] for index in entry.drops if index >= 0]
        if entry.low < 0:
            ys.append(array_top - 1.0)
        if entry.net in posts:
            ys.append(posts[entry.net][1])
        if entry.high >= len(bands) and entry.net in TOP_PORTS:
            ys.append(top)
        low, high = min(ys), max(ys)
        block.rect("Metal4", db.DBox(entry.x - 0.145, low - 0.25, entry.x + 0.145, high + 0.25))
        for index in entry.drops:
            if index >= 0:
                track_y = bands[index].track_y[entry.net]
                block.via(db.DBox(entry.x - WIRE / 2, track_y - WIRE / 2, entry.x + WIRE / 2, track_y + WIRE / 2),
                          "Metal2", "Metal4", alone=False, axis="y")
        if entry.net in TOP_PORTS:
            block.pin(kit.Terminal("Metal4", db.DBox(entry.x - 0.145, top - 1.0, entry.x + 0.145, top + 0.25)), entry.net)

    layout.frame = {"width": width, "top": top, "ota_dx": ota_dx, "ota_dy": ota_dy, "array_dx": array_dx,
                    "array_dy": array_dy, "array_top": array_top, "ota_top": ota_top, "spine_x": spine_x,
                    "supply_x": supply_x, "bands": bands, "ota_pins": ota_pins, "caps_pins": caps_pins,
                    "caps_box": caps_box}
    periphery(layout)
    return block.write(path)



def shape_at(layout, layer, point):
    """The box of the shape of layer under a point, in everything drawn so far."""
    index = layout.block.layer(layer)
    probe = db.DBox(point.x - 0.01, point.y - 0.01, point.x + 0.01, point.y + 0.01).to_itype(layout.block.layout.dbu)
    found = db.DBox()
    iterator = layout.block.top.begin_shapes_rec_touching(index, probe)
    while not iterator.at_end():
        found += iterator.shape().dbbox().transformed(iterator.dtrans())
        iterator.next()
    if found.empty():
        raise ValueError(f"no {layer} under ({point.x:.2f}, {point.y:.2f})")
    return found


def drop_place(layout, track, start, down_to=None, up_to=None):
    """An x nearest start where a Metal4 wire can leave a Metal2 track for a height, with the track
    stretched along its own line to that x where it must be."""
    y = track.center().y
    for count in range(2000):
        for x in (start + count * 0.05, start - count * 0.05):
            x = snap(x)
            stretch = None
            if x < track.left + 0.2:
                stretch = db.DBox(x - 0.3, track.bottom, track.left, track.top)
            elif x > track.right - 0.2:
                stretch = db.DBox(track.right, track.bottom, x + 0.3, track.top)
            if stretch is not None:
                probe = db.DBox(stretch.left if x < track.left else stretch.left + 0.3, stretch.bottom,
                                stretch.right - 0.3 if x < track.left else stretch.right, stretch.top)
                if probe.width() > 0 and not layout.clear("Metal2", probe, 0.22):
                    continue
            pad = db.DBox(x - 0.145, y - 0.25, x + 0.145, y + 0.25)
            low, high = (down_to, y) if down_to is not None else (y, up_to)
            wire = db.DBox(x - 0.145, low, x + 0.145, high)
            if layout.clear("Metal3", pad, 0.22) and layout.clear("Metal4", wire, 0.22):
                if stretch is not None:
                    layout.block.rect("Metal2", stretch)
                return x
    raise ValueError(f"no place to leave the track at y = {y:.2f}")


def periphery(layout):
    block, frame = layout.block, layout.frame
    ox, oy = frame["ota_dx"], frame["ota_dy"]
    spine_x, supply_x = frame["spine_x"], frame["supply_x"]
    reach = {}

    def pin_point(name):
        layer, point = frame["ota_pins"][name]
        return db.DPoint(point.x + ox, point.y + oy)

    def note(side, net, y):
        reach.setdefault((side, net), []).append(y)

    # Take the OTA's outputs, clocks and VCM down to rails under it and out to the side spines
    for net, rail in BOTTOM.items():
        point = pin_point(net)
        track = shape_at(layout, "Metal2", point)
        x = drop_place(layout, track, point.x, down_to=rail - 0.145)
        y = track.center().y
        block.via(db.DBox(x - 0.145, y - 0.145, x + 0.145, y + 0.145), "Metal2", "Metal4", alone=False, axis="y")
        block.rect("Metal4", db.DBox(x - 0.145, rail - 0.145, x + 0.145, y + 0.25))
        side = "L" if net in LEFT_ORDER else "R"
        spine = spine_x[side, net]
        block.rect("Metal4", db.DBox(min(x, spine) - 0.145, rail - 0.145, max(x, spine) + 0.145, rail + 0.145))
        note(side, net, rail)

    # Bring IBIAS up out of the OTA and over to its spine in the gap under the array
    point = pin_point("IBIAS")
    track = shape_at(layout, "Metal2", point)
    gap_y = snap(frame["ota_top"] + 0.75)
    x = drop_place(layout, track, point.x, up_to=gap_y + 0.25)
    y = track.center().y
    block.via(db.DBox(x - 0.145, y - 0.145, x + 0.145, y + 0.145), "Metal2", "Metal4", alone=False, axis="y")
    spine = spine_x["L", "IBIAS"]
    block.rect("Metal4", db.DBox(x - 0.145, y - 0.25, x + 0.145, gap_y + 0.145))
    block.rect("Metal4", db.DBox(spine - 0.145, gap_y - 0.145, x + 0.145, gap_y + 0.145))
    note("L", "IBIAS", gap_y)

    # Join the OTA's ground spines to the array's dummies, and its supply spines to a rail under it
    for name, (layer, point) in frame["ota_pins"].items():
        if name not in ("VSS", "VDD"):
            continue
        for sign in (-1, 1):
            x = snap(ox + sign * abs(point.x))
            spine = shape_at(layout, "Metal5", db.DPoint(x, point.y + oy))
            if name == "VSS":
                block.rect("Metal5", db.DBox(spine.left, spine.top - 1.0, spine.right, frame["array_dy"] - 1.0 + 0.6 + 2.0))
            else:
                block.rect("Metal5", db.DBox(spine.left, 0.7, spine.right, spine.bottom + 1.0))
                block.via(db.DBox(x - 0.21, 1.0, x + 0.21, 1.42), "Metal5", "TopMetal1")
    block.rect("TopMetal1", db.DBox(supply_x["L", "VDD"] - 0.82, 0.38, supply_x["R", "VDD"] + 0.82, 2.02))

    summing(layout, note)

    # Run the side spines and the supplies up the sides
    top = frame["top"]
    for band in frame["bands"]:
        for net, (left, right) in band.sides.items():
            if left is not None and ("L", net) in spine_x:
                note("L", net, band.track_y[net])
            if right is not None and ("R", net) in spine_x:
                note("R", net, band.track_y[net])
    labelled = set()
    for (side, net), ys in reach.items():
        x = spine_x[side, net]
        high = top if net in SIDE_PORTS and net not in labelled else max(ys)
        block.rect("Metal4", db.DBox(x - 0.145, min(ys) - 0.145, x + 0.145, high))
        if net in SIDE_PORTS and net not in labelled:
            block.pin(kit.Terminal("Metal4", db.DBox(x - 0.145, top - 1.0, x + 0.145, top)), net)
            labelled.add(net)
    for side in ("L", "R"):
        x = supply_x[side, "VSS"]
        block.rect("Metal5", db.DBox(x - 0.5, frame["vss_low"], x + 0.5, top))
        x = supply_x[side, "VDD"]
        block.rect("TopMetal1", db.DBox(x - 0.82, 0.38, x + 0.82, top))

    # Tie the side ground spines into the array's edge dummies
    middle = snap(frame["array_dy"] + frame["caps_box"].center().y)
    array_left = frame["array_dx"] - frame["caps_box"].right
    array_right = frame["array_dx"] - frame["caps_box"].left
    block.rect("Metal5", db.DBox(supply_x["L", "VSS"], middle - 1.0, array_left + 1.5, middle + 1.0))
    block.rect("Metal5", db.DBox(array_right - 1.5, middle - 1.0, supply_x["R", "VSS"], middle + 1.0))
    block.pin(kit.Terminal("Metal5", db.DBox(supply_x["L", "VSS"] - 0.5, top - 2.0, supply_x["L", "VSS"] + 0.5, top)), "VSS")
    block.pin(kit.Terminal("TopMetal1", db.DBox(supply_x["L", "VDD"] - 0.82, top - 2.0, supply_x["L", "VDD"] + 0.82, top)), "VDD")


def summing(layout, note):
    """Bring each summing node straight down from the array into the OTA's upper corner, across to its input,
    and reset it there through its top switch, whose clock and VCMI come in from the side."""
    block, frame = layout.block, layout.frame
    ox, oy = frame["ota_dx"], frame["ota_dy"]
    spine_x, supply_x = frame["spine_x"], frame["supply_x"]
    lowest = []
    for array_pin, ota_pin, switch, side in (("SUMN", "INP", "XTOPN", "L"), ("SUMP", "INN", "XTOPP", "R")):
        layer, point = frame["caps_pins"][array_pin]
        x = snap(frame["array_dx"] - point.x)
        layer, point = frame["ota_pins"][ota_pin]
        target = db.DPoint(point.x + ox, point.y + oy)
        sign = -1 if side == "L" else 1
        y = snap(target.y)
        block.rect("TopMetal1", db.DBox(x - 0.82, y - 0.82, x + 0.82, frame["array_dy"] - 2.0))
        block.rect("TopMetal1", db.DBox(min(x, target.x) - 0.82, y - 0.82, max(x, target.x) + 0.82, y + 0.82))
        block.via(db.DBox(target.x - 0.145, y - 0.145, target.x + 0.145, y + 0.145), "Metal2", "TopMetal1")

        # Place the top switch outside the summing line, gate up
        device = layout.top_switch(switch)
        shape = layout.shapes(device)
        left = snap(x + sign * 3.0 - (shape.width if sign < 0 else 0.0))
        bottom = snap(y + 4.0)
        part = block.mos("nmos", left, bottom, um(device.w), um(device.l), device.ng, "top", name=switch)
        ring = ota.ring_round(block, [part.box], "ptap")
        gate = block.route(part["G"], "Metal2", snap(part.active.top + 0.35))
        source = block.route(part["S"], "Metal2", snap(part.active.bottom + 0.25 * shape.finger), width=0.8)
        drain = block.route(part["D"], "Metal2", snap(part.active.bottom + 0.75 * shape.finger), width=0.8)
        for terminal, net in ((gate, "P1ED"), (source, "VCMI")):
            spine = spine_x[side, net]
            ty = terminal.center.y
            block.rect("Metal2", db.DBox(min(spine, terminal.box.left) - 0.145, ty - 0.145,
                                         max(spine, terminal.box.right) + 0.145, ty + 0.145))
            block.via(db.DBox(spine - 0.145, ty - 0.145, spine + 0.145, ty + 0.145), "Metal2", "Metal4",
                      alone=False, axis="y")
            note(side, net, ty)
        dy = drain.center.y
        block.rect("Metal2", db.DBox(min(x, drain.box.left) - 0.145, dy - 0.145, max(x, drain.box.right) + 0.145, dy + 0.145))
        block.via(db.DBox(x - 0.145, dy - 0.145, x + 0.145, dy + 0.145), "Metal2", "TopMetal1")

        # Tie the ring's outer side to the ground spine
        taps = ring["tap"]
        tap = taps[0] if side == "L" else taps[2]
        ty = taps[1].center.y
        block.via(kit.snap_box(db.DBox(tap.box.left, ty - 0.13, tap.box.right, ty + 0.13)), "Metal1", "Metal2")
        ground = supply_x[side, "VSS"]
        block.rect("Metal2", db.DBox(min(ground, tap.box.left) - 0.3, ty - 0.145, max(ground, tap.box.right), ty + 0.145))
        block.via(db.DBox(ground - 0.3, ty - 0.145, ground + 0.3, ty + 0.145), "Metal2", "Metal5", axis="y")
        lowest.append(ty - 1.0)
    frame["vss_low"] = min(lowest)


if __name__ == "__main__":
    kit.generate("mdac", draw, "layout/mdac.py")
