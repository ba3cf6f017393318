# mdac_ota layout

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))

import kit  # noqa: E402
from kit import db, snap  # noqa: E402
from jinsettle import cells  # noqa: E402

WIRE = 0.29
GAP = 0.42
PITCH = 0.6
SPREAD = 1.2
MARGIN = 0.7
RING = 0.36


def um(value):
    return f"{value:g}u"


def trunk_width(finger):
    """Width of a source or drain trunk across fingers of this height, two of which share a finger."""
    return snap(min(0.8, max(WIRE, finger / 2 - 0.25)))


def gate_reach(finger):
    """Distance of the gate trunk from the Activ edge. Fingers under 0.6 um bring the drain trunk
    within a space of the gate lead, so the lead moves out."""
    return 0.35 + max(0.0, 0.6 - finger) / 2


def box_of(boxes):
    total = db.DBox()
    for item in boxes:
        total += item
    return total


class Row:
    """Instances of one device side by side with their Activ bottoms level."""

    def __init__(self, block, kind, size, count, left, bottom, gate, name, gap=GAP):
        self.block, self.kind, self.gate_side = block, kind, gate
        pitch = activ_width(block, kind, size) + gap
        self.devices = [block.mos(kind, left + index * pitch, bottom, um(size["w"]), um(size["l"]), size["ng"], gate,
                                  name=f"{name}_{index + 1}") for index in range(count)]
        self.active = box_of(device.active for device in self.devices)
        self.box = kit.extent(self.devices)
        if kind == "pmos" and count > 1:
            # Fill pSD across the row, since the gaps between instances are under pSD.b
            block.rect("pSD", self.active.enlarged(0.18, 0.30))
        self.finger = self.active.height()
        self.width = trunk_width(self.finger)

    def terminals(self, key):
        return [item for device in self.devices for item in device[key]]

    def level(self, fraction):
        return snap(self.active.bottom + fraction * self.finger)

    def trunk(self, key, fraction):
        return self.block.route(self.terminals(key), "Metal2", self.level(fraction), width=self.width)

    @property
    def gate_y(self):
        reach = gate_reach(self.finger)
        return snap(self.active.top + reach if self.gate_side == "top" else self.active.bottom - reach)

    def gate(self):
        return self.block.route(self.terminals("G"), "Metal2", self.gate_y)


class Single(Row):
    """One device with its own short trunks and a column place for each terminal.

    The gate trunk runs left of the Activ, so the gate column clears the source and drain columns."""

    def __init__(self, block, kind, size, left, bottom, gate, name):
        super().__init__(block, kind, size, 1, left, bottom, gate, name)
        self.s = self.trunk("S", 0.25)
        self.d = self.trunk("D", 0.75)
        self.g = self.gate()
        device = self.devices[0]
        self.x = {
            "G": snap(self.active.left - 0.6),
            "S": snap(device["S"][0].center.x),
            "D": snap(device["D"][-1].center.x),
        }
        self.box = self.box + db.DBox(self.x["G"] - WIRE, self.box.bottom, self.box.left, self.box.top)

    def term(self, key):
        return {"G": self.g, "S": self.s, "D": self.d}[key]


def activ_width(block, kind, size):
    cell = block.layout.create_cell(kind, "SG13_dev", {"w": um(size["w"]), "l": um(size["l"]), "ng": int(size["ng"])})
    return cell.bbox_per_layer(block.layer("Activ")).width() * block.layout.dbu


def row_width(block, kind, size, count, gap=GAP):
    return count * activ_width(block, kind, size) + (count - 1) * gap


def single_width(block, kind, size):
    return activ_width(block, kind, size) + SPREAD


def column(block, x, terminals, layer="Metal3"):
    """A vertical wire at x through horizontal terminals, each stretched to x on its own layer.

    Terminals of one layer that overlap in y share a cut array, since two arrays offset by less
    than a pitch break the cut width and space rules."""
    x = snap(x)
    low, high = snap(x - WIRE / 2), snap(x + WIRE / 2)
    spans = {}
    for item in terminals:
        box = item.box
        block.rect(item.layer, db.DBox(min(box.left, low), box.bottom, max(box.right, high), box.top))
        if item.layer != layer:
            spans.setdefault(item.layer, []).append([box.bottom, box.top])
    for name, found in spans.items():
        found.sort()
        merged = [found[0]]
        for bottom, top in found[1:]:
            if bottom <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], top)
            else:
                merged.append([bottom, top])
        for bottom, top in merged:
            block.via(db.DBox(low, bottom, high, top), name, layer, alone=False, axis="x")
    bottom = min(item.box.bottom for item in terminals)
    top = max(item.box.top for item in terminals)
    return block.rect(layer, kit.padded(db.DBox(low, bottom, high, top), layer, "y"))


def tie(block, trunk, ring):
    """Stretch a trunk across both vertical sides of a ring and contact them."""
    taps = ring["tap"]
    return block.route([trunk, taps[0], taps[2]], "Metal2", trunk.center.y, width=trunk.box.height())


def down(block, box, upper, lower):
    """A via stack from upper down to lower over box, returned as its pad on lower."""
    block.via(box, lower, upper)
    return kit.Terminal(lower, kit.padded(kit.snap_box(box), lower))


def ring_round(block, boxes, kind, margin=MARGIN):
    inner = box_of(boxes).enlarged(margin, margin)
    return block.ring(kit.snap_box(inner), kind, RING)


class Power:
    """Metal5 supply spines, which the rings reach on Metal4 from a corner of a horizontal side."""

    def __init__(self, block):
        self.block = block
        self.spines = {}
        self.straps = []

    def spine(self, name, x, width=1.0):
        self.spines.setdefault(name, []).append((snap(x), width))

    def join(self, ring, name, x, side="bottom", corner="left"):
        taps = ring["tap"]
        edge = taps[1] if side == "bottom" else taps[3]
        left = edge.box.left + 0.1 if corner == "left" else edge.box.right - 1.1
        land = db.DBox(left, edge.box.bottom, left + 1.0, edge.box.top)
        pad = self.block.via(land, "Metal1", "Metal4", axis="x")
        y = snap(pad.center.y)
        start, end = sorted((pad.box.center().x, x))
        self.block.rect("Metal4", db.DBox(start, y - 0.25, end, y + 0.25))
        self.straps.append((name, x, y))

    def finish(self, bottom, top):
        for name, places in self.spines.items():
            for x, width in places:
                self.block.rect("Metal5", db.DBox(x - width / 2, bottom, x + width / 2, top))
        done = []
        for name, x, y in self.straps:
            # Give straps that meet at one spine a single cut array
            if any(name == other and x == place and abs(y - level) < 1.0 for other, place, level in done):
                continue
            done.append((name, x, y))
            width = dict(self.spines[name])[x]
            land = db.DBox(x - width / 2 + 0.05, y - 0.25, x + width / 2 - 0.05, y + 0.25)
            self.block.via(land, "Metal4", "Metal5", alone=False)


def sizing(path):
    data = cells.load_sizing(path)
    return data["ota"], cells.ota_context(data, path)["dev"]


def split(count):
    return count - count // 2, count // 2


def mirrored(block, kind, size, count, bottom, gate, name, inner=0.5):
    """A pair of rows about x = 0, the A half on the left."""
    width = row_width(block, kind, size, count)
    return (Row(block, kind, size, count, -inner - width, bottom, gate, name + "A"),
            Row(block, kind, size, count, inner, bottom, gate, name + "B"))


def track(block, y, left, right, layer="Metal2"):
    return block.rect(layer, db.DBox(left, y - WIRE / 2, max(right, left + 0.5), y + WIRE / 2))


def thin(trunk):
    """A wire-wide strip along the middle of a trunk, for stretching it out to a spine."""
    return trunk.narrowed(trunk.center.y, WIRE, "y")


def first_pmos(block, size, bottom):
    # Stack M6, M5 and M0, the M0 and M5 gates facing
    m6 = mirrored(block, "pmos", size["m6"], size["m6"]["m"], bottom + 2.0, "top", "M6")
    m5 = mirrored(block, "pmos", size["m5"], size["m5"]["m"], m6[0].active.top + 1.0, "top", "M5")
    count = size["m0"]["m"]
    width = row_width(block, "pmos", size["m0"], count)
    m0 = Row(block, "pmos", size["m0"], count, -width / 2, m5[0].active.top + 1.3, "bottom", "M0")
    ring = ring_round(block, [row.box for row in (*m6, *m5, m0)], "ntap")

    # Tie the sources to the ring
    tie(block, m6[0].trunk("S", 0.25), ring)
    tie(block, m6[1].trunk("S", 0.25), ring)
    tie(block, m0.trunk("S", 0.25), ring)

    # Join M5 sources to M6 drains
    joins, cascode_sources = [], []
    for row5, row6 in zip(m5, m6):
        source, drain = row5.trunk("S", 0.25), row6.trunk("D", 0.75)
        cascode_sources.append(thin(drain))
        for fraction in (0.2, 0.5, 0.8):
            joins.append(snap(row5.active.left + fraction * row5.active.width()))
            column(block, joins[-1], [source, drain])

    gate6 = block.route(m6[0].terminals("G") + m6[1].terminals("G"), "Metal2", m6[0].gate_y)
    gate5 = block.route(m5[0].terminals("G") + m5[1].terminals("G"), "Metal2", m5[0].gate_y)
    return {
        "ring": ring, "X1A": thin(m5[0].trunk("D", 0.75)), "X1B": thin(m5[1].trunk("D", 0.75)),
        "PA": cascode_sources[0], "PB": cascode_sources[1],
        "VBP": [gate6, m0.gate()], "VCP": gate5, "TAIL": m0.trunk("D", 0.75), "joins": joins,
    }


def clear_of(x, taken, space=0.8, step=0.05):
    """The x nearest to x that keeps space from every column in taken."""
    for count in range(400):
        for candidate in (x + count * step, x - count * step):
            if all(abs(candidate - other) >= space for other in taken):
                return snap(candidate)
    raise ValueError(f"no free column near x = {x:.2f}")


def input_quad(block, size, bottom, pmos_stage):
    # Place the quad, A B over B A
    unit = size["m1"]
    major, minor = split(unit["m"])
    inner = 0.75
    wide = row_width(block, "pmos", unit, major)
    narrow = row_width(block, "pmos", unit, minor)
    y = bottom + 2.0
    lower_left = Row(block, "pmos", unit, minor, -inner - narrow, y, "top", "M1B_lower")
    lower_right = Row(block, "pmos", unit, minor, inner, y, "top", "M1A_lower")
    y = lower_left.active.top + 2.5
    upper_left = Row(block, "pmos", unit, major, -inner - wide, y, "bottom", "M1A_upper")
    upper_right = Row(block, "pmos", unit, major, inner, y, "bottom", "M1B_upper")
    quadrants = (upper_left, upper_right, lower_left, lower_right)
    ring = ring_round(block, [item.box for item in quadrants], "ntap")

    # Tie the tail to the well ring and bring it up from M0
    tail_low = block.route(lower_left.terminals("S") + lower_right.terminals("S"), "Metal2", lower_left.level(0.25),
                           width=lower_left.width)
    tail_high = block.route(upper_left.terminals("S") + upper_right.terminals("S"), "Metal2", upper_left.level(0.75),
                            width=upper_left.width)
    tie(block, tail_low, ring)
    tie(block, tail_high, ring)

    def left(fraction):
        return snap(-inner - fraction * narrow)

    # Slide the tail columns clear of the M5 to M6 joins they pass
    for x in (left(0.5), -left(0.5)):
        column(block, clear_of(x, pmos_stage["joins"]), [pmos_stage["TAIL"], tail_low, tail_high])

    # Cross the gates to INP and INN between the rows
    gate_y = upper_left.gate_y
    inp_y, inn_y = snap(gate_y - 0.6), snap(gate_y - 1.2)
    inp = track(block, inp_y, ring.box.left, -left(0.85))
    inn = track(block, inn_y, left(0.85), ring.box.right)
    column(block, left(0.7), [upper_left.gate(), inp])
    column(block, -left(0.85), [lower_right.gate(), inp])
    column(block, -left(0.7), [upper_right.gate(), inn])
    column(block, left(0.85), [lower_left.gate(), inn])

    # Cross the drains to FA and FB on Metal4
    fa = track(block, inp_y, left(0.15), -left(0.3), "Metal4")
    fb = track(block, inn_y, left(0.3), -left(0.15), "Metal4")
    column(block, -left(0.3), [lower_right.trunk("D", 0.75), fa])
    column(block, left(0.3), [lower_left.trunk("D", 0.75), fb])
    pin_left = db.DBox(ring.box.left, inp_y - WIRE / 2, ring.box.left + 0.6, inp_y + WIRE / 2)
    pin_right = db.DBox(ring.box.right - 0.6, inn_y - WIRE / 2, ring.box.right, inn_y + WIRE / 2)
    return {
        "ring": ring, "INP": kit.Terminal("Metal2", pin_left), "INN": kit.Terminal("Metal2", pin_right),
        "FA": (left(0.15), [fa, upper_left.trunk("D", 0.25)]),
        "FB": (-left(0.15), [fb, upper_right.trunk("D", 0.25)]),
    }


def first_nmos(block, size, bottom, quad):
    # Place the M4 cascodes, gates down to keep GA and GB clear of the XCM track, and the M3 row above them
    m4 = mirrored(block, "nmos", size["m4"], size["m4"]["m"], bottom + 2.5, "bottom", "M4")
    unit = size["m3"]
    count = unit["m"]
    width = row_width(block, "nmos", unit, count)
    y = m4[0].active.top + 2.5
    inner = 0.5
    a2 = Row(block, "nmos", unit, count, -inner - width, y, "bottom", "M3A2")
    a1 = Row(block, "nmos", unit, count, -inner - 2 * width - GAP, y, "bottom", "M3A1")
    b1 = Row(block, "nmos", unit, count, inner, y, "bottom", "M3B1")
    b2 = Row(block, "nmos", unit, count, inner + width + GAP, y, "bottom", "M3B2")
    ring = ring_round(block, [row.box for row in (*m4, a1, a2, b1, b2)], "ptap")

    # Tie the M3 sources to the ring
    tie(block, block.route(a1.terminals("S") + a2.terminals("S") + b1.terminals("S") + b2.terminals("S"),
                           "Metal2", a1.level(0.75), width=a1.width), ring)

    # Join the folding nodes from the quad
    fa_m3 = block.route(a1.terminals("D") + a2.terminals("D"), "Metal2", a1.level(0.25), width=a1.width)
    fb_m3 = block.route(b1.terminals("D") + b2.terminals("D"), "Metal2", b1.level(0.25), width=b1.width)
    x_fa, terminals = quad["FA"]
    column(block, x_fa, [*terminals, m4[0].trunk("S", 0.25), fa_m3])
    x_fb, terminals = quad["FB"]
    column(block, x_fb, [*terminals, m4[1].trunk("S", 0.25), fb_m3])

    # Cross the M3 gates to XCM and XCML
    base = m4[0].active.top
    xcm = track(block, snap(base + 0.95), a1.devices[0]["G"][0].center.x, b1.devices[-1]["G"][0].center.x)
    xcml = track(block, snap(base + 1.55), a2.devices[0]["G"][0].center.x, b2.devices[-1]["G"][0].center.x)
    for row, line in ((a1, xcm), (b1, xcm), (a2, xcml), (b2, xcml)):
        gate = row.gate()
        column(block, clear_of(gate.center.x, (x_fa, x_fb)), [gate, line])

    return {
        "ring": ring, "X1A": thin(m4[0].trunk("D", 0.75)), "X1B": thin(m4[1].trunk("D", 0.75)),
        "XCM": xcm, "XCML": xcml, "GA": m4[0].gate(), "GB": m4[1].gate(), "FA": fa_m3, "FB": fb_m3,
    }


# Bias, the first-stage common-mode loop and the cascode boosters: name, size, drain, gate and source
BIAS_N = (("M13A", "m13", "GA", "FA", "VSS"), ("MB1", "mb1", "IBIAS", "IBIAS", "VSS"),
          ("MB2", "mb2", "VBP", "IBIAS", "VSS"), ("M9A", "m9", "XS", "X1A", "VSS"), ("M12", "m12", "XCM", "XCM", "VSS"),
          ("M9B", "m9", "XS", "X1B", "VSS"), ("MB7", "mb7", "VCP", "IBIAS", "VSS"),
          ("MB11", "mb11", "VBL", "IBIAS", "VSS"), ("M13B", "m13", "GB", "FB", "VSS"),
          ("M15", "m15", "XCM", "VDD", "XCML"))
BIAS_P = (("M14A", "m14", "GA", "VBP", "VDD"), ("MB3", "mb3", "VBP", "VBP", "VDD"), ("M10", "m10", "XS", "XS", "VDD"),
          ("M11", "m11", "XCM", "XS", "VDD"), ("MB10", "mb10", "VBL", "VBL", "VDD"),
          ("MB9", "mb9", "VCP", "VCP", "NB8"), ("MB8", "mb8", "NB8", "VCP", "VDD"), ("M14B", "m14", "GB", "VBP", "VDD"))
BIAS_BUSES = ("IBIAS", "VBP", "VCP", "VBL", "NB8", "XS", "XCM", "XCML", "X1A", "X1B", "FA", "FB", "GA", "GB")


def bias(block, size, bottom):
    # Place both bias rows on one line, gates up
    widths = [single_width(block, "nmos", size[key]) for _, key, *_ in BIAS_N]
    widths += [single_width(block, "pmos", size[key]) for _, key, *_ in BIAS_P]
    split_gap = 3.0
    x = -(sum(widths) + split_gap) / 2 + SPREAD
    y = bottom + 2.0
    placed = {}
    for kind, table in (("nmos", BIAS_N), ("pmos", BIAS_P)):
        for name, key, *nets in table:
            device = Single(block, kind, size[key], x, y, "top", name)
            placed[name] = (device, dict(zip("DGS", nets)))
            x += single_width(block, kind, size[key])
        x += split_gap
    nring = ring_round(block, [placed[name][0].box for name, *_ in BIAS_N], "ptap")
    pring = ring_round(block, [placed[name][0].box for name, *_ in BIAS_P], "ntap")

    # Run a bus per bias net above the rings
    level = max(nring.box.top, pring.box.top) + 0.8
    buses = {}
    for index, net in enumerate(BIAS_BUSES):
        xs = [device.x[key] for device, nets in placed.values() for key, name in nets.items() if name == net]
        buses[net] = track(block, snap(level + index * PITCH), min(xs), max(xs))

    # Drop a column from every terminal to its bus or its ring
    for name, (device, nets) in placed.items():
        ring = nring if device.kind == "nmos" else pring
        for key, net in nets.items():
            if net == "VDD" and device.kind == "nmos":
                continue
            target = buses.get(net, ring["tap"][1])
            column(block, device.x[key], [device.term(key), target])

    # Run the M15 gate lead across to the left side of the PMOS ring, its VDD
    resistor = placed["M15"][0]
    block.route([resistor.g, pring["tap"][0]], "Metal2", resistor.g.center.y, width=resistor.g.box.height())
    return {"nring": nring, "pring": pring, "top": level + len(BIAS_BUSES) * PITCH, **buses}


SWITCH_ORDER = ("MSA4", "MSA3", "MSA2", "MSA1", "MI1", "MI2", "MX", "MI3", "MI4", "MSB1", "MSB2", "MSB3", "MSB4")
SWITCH_SIZES = {"MS": ("swn", "swp"), "MI": ("invn", "invp"), "MX": ("x1n", "x1p")}
# X1A and X1B take the top rows, nearest the first stage, with an empty row between them and the clocks
SWITCH_BUSES = (("P1D",), ("P2D",), ("RBA", "RBB"), ("RTA", "RTB"), ("VCM",), ("VBL",), ("OUTP", "OUTN"),
                ("CMFB",), ("P1",), ("P2",), ("P1B",), ("P2B",), (), ("X1A",), ("X1B",))


def switch_nets(name):
    """Drain, N gate, P gate and source nets of a transmission gate or a buffer."""
    if name == "MX":
        return "X1A", "P1D", "P1B", "X1B"
    if name.startswith("MI"):
        stage = int(name[2])
        phase = "P1" if stage < 3 else "P2"
        source = phase if stage in (1, 3) else phase + "B"
        drain = phase + "B" if stage in (1, 3) else phase + "D"
        return drain, source, source, None
    side, index = name[2], int(name[3])
    phase = "P1" if index < 3 else "P2"
    drain = ("RB" if index in (1, 3) else "RT") + side
    source = {1: "VCM", 2: "VBL", 3: "OUTP" if side == "A" else "OUTN", 4: "CMFB"}[index]
    return drain, phase + "D", phase + "B", source


def switch_band(block, size, bottom):
    # Pair each N device with its P device in one column place
    units = {name: [size[key] for key in SWITCH_SIZES[name[:2]]] for name in SWITCH_ORDER}
    places = {name: max(single_width(block, "nmos", units[name][0]), single_width(block, "pmos", units[name][1]))
              for name in SWITCH_ORDER}
    start = -sum(places.values()) / 2 + SPREAD
    lefts = {}
    for name in SWITCH_ORDER:
        lefts[name] = snap(start)
        start += places[name]
    lower, upper = {}, {}
    y = bottom + 2.0
    for name in SWITCH_ORDER:
        lower[name] = Single(block, "nmos", units[name][0], lefts[name], y, "top", name + "N")
    nring = ring_round(block, [item.box for item in lower.values()], "ptap")

    # Lay the buses between the rings
    level = nring.box.top + 0.8
    rows = {net: snap(level + index * PITCH) for index, nets in enumerate(SWITCH_BUSES) for net in nets}
    y = level + len(SWITCH_BUSES) * PITCH + 0.6 + RING + MARGIN + 0.85
    for name in SWITCH_ORDER:
        upper[name] = Single(block, "pmos", units[name][1], lefts[name], y, "bottom", name + "P")
    pring = ring_round(block, [item.box for item in upper.values()], "ntap")

    wanted = {}
    for name in SWITCH_ORDER:
        drain, gate_n, gate_p, source = switch_nets(name)
        n, p = lower[name], upper[name]
        wanted.setdefault(drain, []).append((n.x["D"], [n.d, p.d]))
        wanted.setdefault(gate_n, []).append((n.x["G"], [n.g]))
        wanted.setdefault(gate_p, []).append((p.x["G"], [p.g]))
        if source:
            wanted.setdefault(source, []).append((n.x["S"], [n.s, p.s]))
        else:
            column(block, n.x["S"], [n.s, nring["tap"][1]])
            column(block, p.x["S"], [p.s, pring["tap"][3]])
    buses = {}
    for net, places in wanted.items():
        xs = [x for x, _ in places]
        buses[net] = track(block, rows[net], min(xs), max(xs))
        for x, terminals in places:
            column(block, x, [*terminals, buses[net]])
    return {"nring": nring, "pring": pring, "top": pring.box.top, "level": level, **buses}


def capacitor(block, side, inner, bottom, sign):
    """A cap_cmim whose bottom plate edge nearest the centre is at x = inner, with both plates
    brought out toward the centre and dropped to Metal3 posts. Returns the cap, top and bottom posts."""
    left = inner - 0.6 - side if sign < 0 else inner + 0.6
    cap = block.cmim(left, bottom + 0.6, um(side), um(side))
    mim, plate = cap.mim, cap["top"][0].box
    edge = mim.right if sign < 0 else mim.left
    toward = -sign

    # Run the top plate out on TopMetal1, clear of the bottom plate
    y = snap(mim.top - 1.4)
    near = plate.right - 1.0 if sign < 0 else plate.left + 1.0
    far = edge + toward * 2.74
    land = kit.snap_box(db.DBox(far - toward * 1.64, y - 0.82, far, y + 0.82))
    block.rect("TopMetal1", db.DBox(min(near, far), y - 0.82, max(near, far), y + 0.82))
    block.via(land, "TopMetal1", "Metal4", alone=False)
    centre = land.center()
    top = down(block, db.DBox(centre.x - 0.1, centre.y - 0.1, centre.x + 0.1, centre.y + 0.1), "Metal4", "Metal3")

    # Run the bottom plate out on Metal5
    y = snap(mim.bottom + 1.0)
    reach = edge + toward * 1.6
    block.rect("Metal5", db.DBox(min(edge, reach), y - 0.3, max(edge, reach), y + 0.3))
    x = snap(reach - toward * 0.3)
    low = down(block, db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1), "Metal5", "Metal3")
    return cap, top, low


def second_stage(block, size, ota, side, sign, edge, cascode_source, switch, power):
    # Keep the output and CMFB spines at the inner edge of the side column
    out_x = sign * (edge + 0.5)
    cmfb_x = sign * (edge + 1.3)
    inner = edge + 2.3
    out_net = "OUTP" if side == "A" else "OUTN"

    def place_row(kind, unit, bottom, gate, name):
        width = row_width(block, kind, unit, unit["m"])
        left = -(inner + 1.4) - width if sign < 0 else inner + 1.4
        return Row(block, kind, unit, unit["m"], left, bottom, gate, name)

    # Place the compensation cap with its top plate lead level with the M6 drains
    cc_side = cells.cmim_side_um(ota["cc"])
    cc_bottom = cascode_source.center.y - cc_side + 0.8
    cc, cc_top, cc_low = capacitor(block, cc_side, sign * (inner + 1.4), cc_bottom, sign)
    column(block, cc_top.center.x, [cc_top, cascode_source])

    # Place M8 above the cap
    m8 = place_row("pmos", size["m8"], cc.box.top + 2.0, "top", "M8" + side)
    ring8 = ring_round(block, [m8.box], "ntap")
    tie(block, m8.trunk("S", 0.25), ring8)
    drain8 = m8.trunk("D", 0.75)
    column(block, cmfb_x, [m8.gate(), switch["CMFB"]])

    # Place M7 on top, so the output column stops below the X1 gate lead
    m7 = place_row("nmos", size["m7"], ring8.box.top + 2.0, "top", "M7" + side)
    ring7 = ring_round(block, [m7.box], "ptap")
    tie(block, m7.trunk("S", 0.25), ring7)
    low_pad = down(block, cc_low.box, "Metal3", "Metal2")
    column(block, out_x, [switch[out_net], drain8, low_pad, m7.trunk("D", 0.75)])

    # Place the CMFB caps beside the switch band
    cs_side = cells.cmim_side_um(ota["cmfb_cc"])
    cr_side = cells.cmim_side_um(ota["cmfb_cs"])
    cap_top = switch["level"] - 1.0
    cr, cr_top, cr_low = capacitor(block, cr_side, sign * (edge + 4.8), cap_top - cr_side - 1.2, sign)
    cs_inner = (cr.box.left - 3.2) if sign < 0 else (cr.box.right + 3.2)
    cs, cs_top, cs_low = capacitor(block, cs_side, cs_inner, cap_top - cs_side - 1.2, sign)
    column(block, cs_top.center.x, [cs_top, switch["CMFB"]])
    column(block, cs_low.center.x, [cs_low, switch[out_net]])
    column(block, cr_top.center.x, [cr_top, switch["RT" + side]])
    column(block, cr_low.center.x, [cr_low, switch["RB" + side]])

    # Tie the rings to the supply spines
    corner = "right" if sign < 0 else "left"
    vss = [place for place, _ in power.spines["VSS"] if place * sign > 0][0]
    vdd = [place for place, _ in power.spines["VDD"] if place * sign > 0][0]
    power.join(ring8, "VDD", vdd, "bottom", corner)
    power.join(ring7, "VSS", vss, "bottom", corner)
    return {"box": box_of([ring7.box, ring8.box, cc.box, cs.box, cr.box]), "X1": [m7.gate()]}


def draw(path, sizing_path=cells.SIZING):
    ota, size = sizing(sizing_path)
    block = kit.Block("mdac_ota")
    power = Power(block)

    # Stack the centre column from the switch band up to the bias
    switch = switch_band(block, size, 0.0)
    pmos_stage = first_pmos(block, size, switch["top"] + 2.0)
    quad = input_quad(block, size, pmos_stage["ring"].box.top + 2.0, pmos_stage)
    nmos_stage = first_nmos(block, size, quad["ring"].box.top + 2.0, quad)
    bias_stage = bias(block, size, nmos_stage["ring"].box.top + 2.0)

    # Set the channels beside the centre column
    centre = box_of(item.box for item in (switch["nring"], switch["pring"], pmos_stage["ring"], quad["ring"],
                                          nmos_stage["ring"], bias_stage["nring"], bias_stage["pring"]))
    reach = snap(max(-centre.left, centre.right))
    spine = {
        "GA": -reach - 1.0, "VBP": -reach - 1.8, "X1A": -reach - 2.6, "FA": -reach - 3.4, "XCM": -reach - 4.2,
        "GB": reach + 1.0, "VCP": reach + 1.8, "X1B": reach + 2.6, "FB": reach + 3.4, "VBL": reach + 4.2,
        "XCML": reach + 5.0,
    }
    for sign in (-1, 1):
        power.spine("VSS", sign * (reach + 1.4))
        power.spine("VDD", sign * (reach + 2.8))
    edge = reach + 5.4

    # Join the centre column to the channel spines
    column(block, spine["VBP"], [bias_stage["VBP"], *pmos_stage["VBP"]])
    column(block, spine["VCP"], [bias_stage["VCP"], pmos_stage["VCP"]])
    column(block, spine["VBL"], [bias_stage["VBL"], switch["VBL"]])
    for net in ("GA", "GB", "FA", "FB", "XCM", "XCML"):
        column(block, spine[net], [bias_stage[net], nmos_stage[net]])

    # Tie the centre rings to the supply spines
    for ring, name, side in ((switch["nring"], "VSS", "bottom"), (switch["pring"], "VDD", "top"),
                             (pmos_stage["ring"], "VDD", "bottom"), (nmos_stage["ring"], "VSS", "top"),
                             (bias_stage["nring"], "VSS", "bottom"), (bias_stage["pring"], "VDD", "bottom")):
        middle = ring.box.center().x
        for sign, corner in ((-1, "left"), (1, "right")):
            x = [place for place, _ in power.spines[name] if place * sign > 0][0]
            if abs(middle) < 1.0 or middle * sign > 0:
                power.join(ring, name, x, side, corner)

    # Place the second stage, compensation and CMFB caps on each side
    sides = [second_stage(block, size, ota, side, sign, edge, pmos_stage["P" + side], switch, power)
             for sign, side in ((-1, "A"), (1, "B"))]

    # Run X1A and X1B from the switch band past both stages
    for side, found in zip("AB", sides):
        net = "X1" + side
        column(block, spine[net], [switch[net], pmos_stage[net], nmos_stage[net], bias_stage[net], *found["X1"]])

    # Label the ports
    block.pin(bias_stage["IBIAS"], "IBIAS")
    block.pin(quad["INP"], "INP")
    block.pin(quad["INN"], "INN")
    for net in ("VCM", "P1", "P2", "OUTP", "OUTN"):
        block.pin(switch[net], net)

    everything = box_of([centre, *(item["box"] for item in sides)])
    power.finish(everything.bottom, everything.top)
    for name in ("VSS", "VDD"):
        x, width = power.spines[name][0]
        block.pin(kit.Terminal("Metal5", db.DBox(x - width / 2, everything.bottom, x + width / 2, everything.top)), name)

    return block.write(path)


if __name__ == "__main__":
    kit.generate("mdac_ota", draw, "layout/ota.py")
