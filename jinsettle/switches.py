"""On-resistance of the MDAC switches across their signal swing."""

import copy
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import benches, cells, corners, model, spice
from . import doc as docs
from .errors import Error

# Each plain switch: its subckt in the mdac netlist, its gate drive, and the range it carries in V.
# The summing-node switch carries VCMI plus the node's own swing while the input moves.
PLAIN = {
    "input": ("mdac_sw_in", "gate", 0.35, 0.85),
    "top": ("mdac_sw_top", "nmos", 0.35, 0.45),
    "feedback": ("mdac_sw_fb", "gate", 0.35, 0.85),
    "vrefn": ("mdac_sw_refn", "nmos", 0.35, 0.35),
    "vrefp": ("mdac_sw_refp", "pmos", 0.85, 0.85),
    "vcm": ("mdac_sw_cm", "gate", 0.6, 0.6),
    "short": ("mdac_sw_short", "gate", 0.6, 0.6),
}
DEVICES = {"gate": ("n", "p"), "nmos": ("n",), "pmos": ("p",)}


class Boosted(NamedTuple):
    driver: str
    subckt: str
    phase: str
    copies: int
    low: float
    high: float


# Each boosted switch: its boosting circuit, its switch, the phase that turns it on, the number
# of switches that its circuit drives in the cell, and the range it carries in V. The VCM and
# output-short circuits take VCM as their input.
BOOSTED = {
    "input_boot": Boosted("mdac_boot", "mdac_sw_in", "P1", 4, 0.35, 0.85),
    "feedback_boot": Boosted("mdac_lift_fb", "mdac_sw_fb", "P2", 1, 0.35, 0.85),
    "vcm_boot": Boosted("mdac_lift", "mdac_sw_cm", "P2", 2, 0.6, 0.6),
    "short_boot": Boosted("mdac_lift", "mdac_sw_short", "P1", 1, 0.6, 0.6),
}
BOOT = "input_boot"
SWITCHES = list(PLAIN) + list(BOOSTED)

# Kinds of the netlists that the sweep renders: every switch plain, or every switch boosted.
KINDS = {
    "transmission_gate": {key: "transmission_gate" for key in cells.SWITCH_KINDS},
    "bootstrapped": {key: kinds[-1] for key, kinds in cells.SWITCH_KINDS.items()},
}

# The mid-supply switches and their alternatives: the sizing key of the choice, and the plain
# and the boosted sweep.
MID_SUPPLY = {
    "feedback": ("feedback_switch", "feedback", "feedback_boot"),
    "vcm": ("vcm_switch", "vcm", "vcm_boot"),
    "short": ("short_switch", "short", "short_boot"),
}
# Width sets a switch's resistance at every corner alike, so the kind is chosen by the ratio of
# its largest resistance at any corner to its largest at tt, which width cannot change. A
# mid-supply switch stays plain where the ratio is at most this. tt settles in under 5 ns, so a
# switch whose resistance grows more than twice at another corner can take that corner past
# the 8 ns of the settling row.
SPREAD_CORNER = "tt"
SPREAD_LIMIT = 2.0
MID_WORDS = {"feedback": "feedback switches", "vcm": "VCM switches", "short": "output short"}

POINTS = 21
PROBE = 0.01
# A point with more than this across 10 mV does not conduct.
OPEN_OHMS = 1e6
UNITS = 3

# The bootstrapped switch is swept in a transient, one level per clock cycle after a first cycle
# at the lowest level, and read 0.75 ns before P1 falls.
PERIOD = 20e-9
SAMPLE = 9e-9

# The OTA as one stage for the settling model at each corner: g_m gives the unity-gain frequency
# into the 1.1 pF of the AC testbench, and r_L the DC gain (mdac_ota, Results, commit a1c5b43).
# C_pi is the input capacitance of one side at VCMI from a one-off AC run at tt.
OTA_CORNERS = {
    "tt": (844e6, 86.2), "ss_hot": (697e6, 80.9), "ff_cold": (1020e6, 89.2),
    "sf": (839e6, 85.9), "fs": (845e6, 86.4), "ss_cold": (978e6, 85.0),
}
OTA_LOAD = 1.1e-12
OTA_CPI = 282e-15
LOAD = 0.5e-12
OTA_CPO = 0.1e-12
BAND = 1e-3


class SwitchError(Error, ValueError):
    pass


class Sweep(NamedTuple):
    switch: str
    corner: str
    levels: np.ndarray
    ohms: np.ndarray

    @property
    def low(self):
        return float(np.min(self.ohms))

    @property
    def high(self):
        return float(np.max(self.ohms))

    @property
    def spread(self):
        return self.high - self.low


class Point(NamedTuple):
    switch: str
    corner: str
    level: float
    ohms: float
    gds_ohms: float


def variant(kind, sizing_path=cells.SIZING, sizing=None):
    """The mdac netlist with every switch of KINDS[kind] and every size as the sizing file, or sizing, sets it."""
    sizing = copy.deepcopy(cells.load_sizing(sizing_path) if sizing is None else sizing)
    sizing.setdefault("mdac", {}).update(KINDS[kind])
    return cells.render("mdac", sizing_path, sizing)


def netlists(folder, sizing_path, sizing=None):
    """Paths of the OTA, the array, both mdac variants and the mdac in use, rendered into the run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for cell in ("mdac_ota", "mdac_caps"):
        paths[cell] = folder / f"{cell}.spice"
        paths[cell].write_text(cells.render(cell, sizing_path, sizing))
    for kind in KINDS:
        paths[kind] = folder / f"mdac_{kind}.spice"
        paths[kind].write_text(variant(kind, sizing_path, sizing))
    paths["mdac"] = folder / "mdac.spice"
    paths["mdac"].write_text(cells.render("mdac", sizing_path, sizing))
    return paths


def _includes(paths, kind):
    return [f".include {paths[cell].resolve()}" for cell in ("mdac_ota", "mdac_caps", kind)]


def _instance(name, subckt, drive, a, b):
    gates = {"gate": "vdd 0 vdd 0", "nmos": "vdd 0", "pmos": "0 vdd"}[drive]
    return f"x{name} {a} {b} {gates} {subckt}"


def plain_deck(corner, paths):
    """A DC sweep that holds each plain switch on with PROBE volts across it, and an operating point at mid-range."""
    lines = ["plain switches across their range", corners.header(corner).rstrip("\n"), *_includes(paths, "transmission_gate"),
             "vdd vdd 0 {vdd}", "vs s 0 0"]
    for name, (subckt, drive, low, high) in PLAIN.items():
        lines.append(_instance(name, subckt, drive, f"{name}a", f"{name}b"))
        lines.append(f"b{name}a {name}a 0 v = {low} + {high - low} * v(s)")
        lines.append(f"b{name}c {name}c 0 v = {low} + {high - low} * v(s) + {PROBE}")
        lines.append(f"v{name}i {name}c {name}b 0")
    parts = {name: [f"@n.x{name}.x{kind}.nsg13_lv_{kind}mos[gds]" for kind in DEVICES[drive]]
             for name, (_, drive, _, _) in PLAIN.items()}
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save all " + " ".join(part for found in parts.values() for part in found),
              f"dc vs 0 1 {1 / (POINTS - 1):.6g}"]
    for name in PLAIN:
        lines.append(f"let r_{name} = {PROBE} / abs(i(v{name}i))")
    lines.append("wrdata plain.dat " + " ".join(f"r_{name}" for name in PLAIN))
    lines += ["alter vs dc = 0.5", "op"]
    for name, found in parts.items():
        lines.append(f"let mid_{name} = {PROBE} / abs(i(v{name}i))")
        lines.append(f"let gds_{name} = " + " + ".join(found))
        lines.append(f"echo \"mid_{name} = $&mid_{name}\"")
        lines.append(f"echo \"gds_{name} = $&gds_{name}\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def boot_levels(switch=BOOT):
    return np.linspace(BOOSTED[switch].low, BOOSTED[switch].high, POINTS)


def boot_deck(corner, paths, switch=BOOT):
    """A transient of one boosting circuit and its switches, with the input on a new level in each cycle.

    One switch carries PROBE volts into an ideal source, the others load the gate as in the block."""
    boosted = BOOSTED[switch]
    levels = boot_levels(switch)
    steps = [(0.0, levels[0])]
    for index, level in enumerate(levels):
        edge = (index + 1) * PERIOD - 5e-9
        steps += [(edge, steps[-1][1]), (edge + 1e-9, level)]
    wave = " ".join(f"{time:.4g} {level:.4g}" for time, level in steps)
    width = PERIOD / 2 - 0.25e-9
    last = {"P1": "mdac_buf_p1", "P2": "mdac_buf_p2"}[boosted.phase]
    lines = [f"{switch} across its range", corners.header(corner).rstrip("\n"),
             *_includes(paths, "bootstrapped"), "vdd vdd 0 {vdd}",
             f"vp1 p1 0 pulse({{vdd}} 0 {width - 25e-12:.5g} 50p 50p {PERIOD - width - 50e-12:.5g} {PERIOD:.4g})",
             "xb p1 p1b vdd 0 mdac_buf", f"xd p1b p1d vdd 0 {last}",
             f"vin in 0 pwl({wave})",
             f"xboot in g p1d p1b vdd 0 {boosted.driver}",
             f"x0 in o0 g 0 {boosted.subckt}", "b0 c0 0 v = v(in) + " + str(PROBE), "vi0 c0 o0 0"]
    for copy_index in range(1, boosted.copies):
        lines.append(f"x{copy_index} in o1 g 0 {boosted.subckt}")
    if boosted.copies > 1:
        lines.append("b1 o1 0 v = v(in) + " + str(PROBE))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save all @n.x0.xn.nsg13_lv_nmos[gds]",
              f"tran 10p {(POINTS + 1) * PERIOD:.4g} 0 50p",
              f"let r = {PROBE} / abs(i(vi0))", "let gds = @n.x0.xn.nsg13_lv_nmos[gds]",
              "let level = v(in)", "let gate = v(g)",
              "wrdata boot.dat level r gds gate", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _conducting(switch, corner, folder, levels, ohms):
    """The sweep of one switch, refused where a point is missing, not finite or does not conduct."""
    levels, ohms = np.asarray(levels, float), np.asarray(ohms, float)
    if len(ohms) != POINTS or len(levels) != POINTS:
        raise SwitchError(f"{switch} at {corner}: {len(ohms)} of {POINTS} points in {folder}")
    if not np.all(np.isfinite(ohms)) or not np.all(np.isfinite(levels)):
        raise SwitchError(f"{switch} at {corner}: a point is not a number in {folder}")
    if np.all(ohms > OPEN_OHMS):
        raise SwitchError(f"{switch} at {corner}: never conducts in {folder}")
    if np.any(ohms > OPEN_OHMS) or np.any(ohms <= 0):
        level = levels[np.argmax((ohms > OPEN_OHMS) | (ohms <= 0))]
        raise SwitchError(f"{switch} at {corner}: does not conduct at {level:.3f} V in {folder}")
    return Sweep(switch, corner, levels, ohms)


def read_plain(folder, corner):
    """Sweeps of the plain switches from plain.dat of one run."""
    folder = Path(folder)
    try:
        scale, values = spice.read_wrdata(folder / "plain.dat", len(PLAIN))
    except spice.SpiceError as error:
        raise SwitchError(f"plain switches at {corner}: {error}") from None
    sweeps = []
    for (name, (_, _, low, high)), ohms in zip(PLAIN.items(), values):
        sweeps.append(_conducting(name, corner, folder, low + (high - low) * scale, ohms))
    return sweeps


def read_boot(folder, corner, switch=BOOT):
    """Sweep of a boosted switch from boot.dat, read SAMPLE into each cycle after the first.

    Returns the sweep and, at each level, 1 / g_ds and the gate voltage."""
    folder = Path(folder)
    try:
        time, (level, ohms, gds, gate) = spice.read_wrdata(folder / "boot.dat", 4)
    except spice.SpiceError as error:
        raise SwitchError(f"{switch} at {corner}: {error}") from None
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise SwitchError(f"{switch} at {corner}: the time column of {folder / 'boot.dat'} does not rise")
    wanted = np.array([(index + 1) * PERIOD + SAMPLE for index in range(POINTS)])
    inside = wanted[wanted <= time[-1]]
    values = [np.interp(inside, time, vector) for vector in (level, ohms, gds, gate)]
    sweep = _conducting(switch, corner, folder, values[0], values[1])
    return sweep, 1 / values[2], values[3]


def dc_deck(corner, paths, switch, level, gate=None):
    """An operating point of one switch at one level with PROBE volts across it, the second simulation of a point.

    A boosted switch takes its gate voltage from the sweep."""
    kind = "bootstrapped" if switch in BOOSTED else "transmission_gate"
    lines = [f"{switch} at {level} V", corners.header(corner).rstrip("\n"), *_includes(paths, kind),
             "vdd vdd 0 {vdd}", f"va a 0 {level}", f"vb b 0 {level + PROBE}"]
    if switch in BOOSTED:
        lines += [f"vg g 0 {gate}", f"xsw a b g 0 {BOOSTED[switch].subckt}"]
    else:
        subckt, drive, _, _ = PLAIN[switch]
        lines.append(_instance("sw", subckt, drive, "a", "b"))
    lines += [".control", "op", f"let r = {PROBE} / abs(i(vb))", "echo \"r = $&r\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dc_point(folder, corner_name, switch, level, gate=None, sizing_path=cells.SIZING):
    """V / I of one switch at one level from its own operating point."""
    folder = Path(folder)
    paths = netlists(folder / "netlists", sizing_path)
    run = spice.run_deck(dc_deck(corners.by_name(corner_name), paths, switch, level, gate), folder / "run", ["r"])
    return run.figures["r"]


def sweep(folder, corner_names=None, sizing_path=cells.SIZING, workers=None):
    """Sweep every switch at each corner: ({(switch, corner): Sweep}, [Point], {(switch, corner): gate voltages})."""
    folder = Path(folder)
    corner_names = corner_names or [corner.name for corner in corners.schematic()]
    paths = netlists(folder / "netlists", sizing_path)
    jobs = []
    for name in corner_names:
        corner = corners.by_name(name)
        figures = [f"{prefix}_{switch}" for switch in PLAIN for prefix in ("mid", "gds")]
        jobs.append(spice.Job(f"plain_{name}", plain_deck(corner, paths), folder / f"plain_{name}", figures))
        for switch in BOOSTED:
            jobs.append(spice.Job(f"{switch}_{name}", boot_deck(corner, paths, switch), folder / f"{switch}_{name}"))
    print(f"switches: {len(jobs)} runs at {', '.join(corner_names)}", flush=True)
    runs = spice.run_many(jobs, workers=workers)

    sweeps, points, gates = {}, [], {}
    per_corner = 1 + len(BOOSTED)
    for index, name in enumerate(corner_names):
        plain = runs[per_corner * index]
        for found in read_plain(plain.folder, name):
            sweeps[found.switch, name] = found
            _, _, low, high = PLAIN[found.switch]
            points.append(Point(found.switch, name, (low + high) / 2, plain.figures[f"mid_{found.switch}"],
                                1 / plain.figures[f"gds_{found.switch}"]))
        for offset, switch in enumerate(BOOSTED, 1):
            found, gds_ohms, gate = read_boot(runs[per_corner * index + offset].folder, name, switch)
            sweeps[switch, name] = found
            middle = POINTS // 2
            points.append(Point(switch, name, float(found.levels[middle]), float(found.ohms[middle]),
                                float(gds_ohms[middle])))
            gates[switch, name] = gate
    return sweeps, points, gates


# feedback switch against its targets

class Target(NamedTuple):
    corner: str
    r_s: float
    reference: float
    reference_level: float
    reference_distance: float
    optimum: float
    optimum_ns: float
    worst_level: float
    worst_ohms: float
    distance: float
    worst_ns: float


def ota_at(corner):
    """(g_m, r_L) of the one-stage OTA of the settling model at a corner."""
    if corner not in OTA_CORNERS:
        raise SwitchError(f"no OTA figures for corner {corner}")
    unity, gain_db = OTA_CORNERS[corner]
    g_m = 2 * math.pi * unity * OTA_LOAD
    return g_m, 10 ** (gain_db / 20) / g_m


def one_stage(corner, r_vrefp, c_u):
    """(r_s, r_f_opt, optimum r_f, settling there) of the one-stage model at a corner.

    r_s is the VREFP switch's r_vrefp lumped over the m units, and the optimum is
    sought from r_s to eight times r_f_opt."""
    g_m, r_l = ota_at(corner)
    r_s = model.lumped_resistance(r_vrefp, UNITS)
    reference = model.rf_opt(UNITS, r_s, g_m)
    optimum, optimum_time = model.settling_optimum(UNITS, r_s, g_m, c_u, OTA_CPI, model.load(LOAD, OTA_CPO), r_l,
                                                   BAND, r_s, 8 * reference)
    return r_s, reference, optimum, optimum_time


def targets(sweeps, c_u, feedback_switch="feedback"):
    """The feedback switch's largest relative distance from r_f_opt and from the model's settling-optimal r_f at each corner.

    r_s,unit is the VREFP switch at that corner, lumped over the m units."""
    found = []
    for (switch, corner), feedback in sweeps.items():
        if switch != feedback_switch:
            continue
        g_m, r_l = ota_at(corner)
        c_l = model.load(LOAD, OTA_CPO)
        r_s, reference, optimum, optimum_time = one_stage(corner, sweeps["vrefp", corner].high, c_u)
        from_reference = feedback.ohms / reference - 1
        farthest = int(np.argmax(np.abs(from_reference)))
        distances = feedback.ohms / optimum - 1
        worst = int(np.argmax(np.abs(distances)))
        worst_time = model.full_settling_time(UNITS, r_s, float(feedback.ohms[worst]), g_m, c_u, OTA_CPI, c_l, r_l,
                                              BAND)
        found.append(Target(corner, r_s, reference, float(feedback.levels[farthest]),
                            float(from_reference[farthest]), optimum, optimum_time * 1e9, float(feedback.levels[worst]),
                            float(feedback.ohms[worst]), float(distances[worst]), worst_time * 1e9))
    return found


# input switch choice

class Choice(NamedTuple):
    switch: str
    corner: str
    spread: float
    error_v: float
    hd3_dbc: float


def tone_slope(amplitude, frequency):
    """Largest slope of a sine of this amplitude and frequency, in V/s."""
    return 2 * math.pi * frequency * amplitude


def predicted_hd3(spread, c_u, amplitude, frequency):
    """(tracking error, HD3 in dBc) of a bottom plate whose switch resistance spreads by spread across the swing.

    With R = R0 + R2 v^2 and v = A sin(wt) the error R C dv/dt carries a third harmonic of
    R2 A^3 w C / 4 = spread C A w / 4, since the spread is R2 A^2. Both sides of the differential
    input carry it with opposite sign, so the ratio to the tone is that of one side."""
    if not spread >= 0 or not c_u > 0 or not amplitude > 0 or not frequency > 0:
        raise SwitchError(f"the prediction needs a spread of zero or more and positive C_u, amplitude and "
                          f"frequency, got {spread}, {c_u}, {amplitude}, {frequency}")
    error = spread * c_u * tone_slope(amplitude, frequency)
    if error == 0:
        return 0.0, -math.inf
    return error, 20 * math.log10(error / (4 * amplitude))


def choices(sweeps, c_u, amplitude, frequency):
    found = []
    for (switch, corner), item in sweeps.items():
        if switch in ("input", BOOT):
            error, hd3 = predicted_hd3(item.spread, c_u, amplitude, frequency)
            found.append(Choice(switch, corner, item.spread, error, hd3))
    return found


def choose(found, limit):
    """The first input switch of SWITCHES whose predicted HD3 meets limit at its worst corner, with that case.

    A plain switch comes first, because it needs no boosting circuit and stresses no device."""
    worst = {}
    for item in found:
        if item.switch not in worst or item.hd3_dbc > worst[item.switch].hd3_dbc:
            worst[item.switch] = item
    if not worst:
        raise SwitchError("no input switch to choose from")
    for switch in SWITCHES:
        if switch in worst and worst[switch].hd3_dbc <= limit:
            return worst[switch]
    best = min(worst.values(), key=lambda item: item.hd3_dbc)
    raise SwitchError(f"no input switch meets {limit} dBc: the best, {best.switch}, predicts "
                      f"{best.hd3_dbc:.1f} dBc at {best.corner}")


# mid-supply switch choice

class Spread(NamedTuple):
    switch: str
    kind: str
    corner: str
    ohms: float
    reference_ohms: float

    @property
    def ratio(self):
        return self.ohms / self.reference_ohms


def spreads(sweeps, reference=SPREAD_CORNER):
    """The corner of largest resistance of each mid-supply switch in each kind, against its largest at reference."""
    found = []
    for name, (_, plain, boosted) in MID_SUPPLY.items():
        for kind, switch in (("plain", plain), ("boosted", boosted)):
            items = [item for (key, _), item in sweeps.items() if key == switch]
            if not items:
                raise SwitchError(f"no sweep of {switch}")
            if (switch, reference) not in sweeps:
                raise SwitchError(f"no sweep of {switch} at {reference}")
            worst = max(items, key=lambda item: item.high)
            found.append(Spread(name, kind, worst.corner, worst.high, sweeps[switch, reference].high))
    return found


def choose_mid(found, limit=SPREAD_LIMIT):
    """{switch: Spread} of the chosen kind of each mid-supply switch, the plain one where it meets the limit."""
    chosen = {}
    for name in MID_SUPPLY:
        kinds = {item.kind: item for item in found if item.switch == name}
        if set(kinds) != {"plain", "boosted"}:
            raise SwitchError(f"{name}: needs a plain and a boosted sweep, got {sorted(kinds)}")
        for kind in ("plain", "boosted"):
            if kinds[kind].ratio <= limit:
                chosen[name] = kinds[kind]
                break
        else:
            best = kinds["boosted"]
            raise SwitchError(f"no {name} switch meets {limit:g} times its resistance at {SPREAD_CORNER}: the "
                              f"boosted one reaches {best.ratio:.2f} times at {best.corner}")
    return chosen


# tables and plots

NAMES = {
    "input": "Input, transmission gate", "input_boot": "Input, bootstrapped NMOS", "top": "Summing node to VCMI",
    "feedback": "Feedback", "vrefn": "VREFN", "vrefp": "VREFP", "vcm": "VCM", "short": "Output short",
    "feedback_boot": "Feedback, bootstrapped NMOS", "vcm_boot": "VCM, boosted NMOS",
    "short_boot": "Output short, boosted NMOS",
}


def resistance_table(sweeps, corner_names):
    lines = ["| Switch | Range (V) | " + " | ".join(corner_names) + " |", "|---|---|" + "---|" * len(corner_names)]
    for switch in SWITCHES:
        first = sweeps[switch, corner_names[0]]
        low, high = first.levels[0], first.levels[-1]
        span = f"{low:.2f}" if low == high else f"{low:.2f} to {high:.2f}"
        cells_text = []
        for corner in corner_names:
            item = sweeps[switch, corner]
            cells_text.append(f"{item.low:.0f}" if low == high else f"{item.low:.0f} to {item.high:.0f}")
        lines.append(f"| {NAMES[switch]} | {span} | " + " | ".join(cells_text) + " |")
    return "\n".join(lines)


def point_table(points, corner):
    lines = ["| Switch | Level (V) | V / I (Ω) | 1 / g_ds (Ω) |", "|---|---|---|---|"]
    for item in points:
        if item.corner == corner:
            lines.append(f"| {NAMES[item.switch]} | {item.level:.2f} | {item.ohms:.1f} | {item.gds_ohms:.1f} |")
    return "\n".join(lines)


def target_table(found):
    lines = ["| Corner | r_s (Ω) | r_f_opt (Ω) | Farthest from it | Model optimum (Ω) | Settling there (ns) "
             "| Farthest feedback r_f (Ω) | At (V) | Distance | Settling there (ns) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for item in found:
        lines.append(f"| {item.corner} | {item.r_s:.0f} | {item.reference:.0f} | "
                     f"{item.reference_distance * 100:+.0f} % at {item.reference_level:.2f} V | {item.optimum:.0f} | "
                     f"{item.optimum_ns:.2f} | {item.worst_ohms:.0f} | {item.worst_level:.2f} | "
                     f"{item.distance * 100:+.0f} % | {item.worst_ns:.2f} |")
    return "\n".join(lines)


def spread_table(found, chosen, limit=SPREAD_LIMIT):
    lines = [f"| Switch | Kind | Largest R at {SPREAD_CORNER} (Ω) | Largest R (Ω) | At | Ratio | Limit | Chosen |",
             "|---|---|---|---|---|---|---|---|"]
    for item in found:
        picked = "yes" if chosen.get(item.switch) == item else "no"
        lines.append(f"| {NAMES[item.switch]} | {item.kind} | {item.reference_ohms:.0f} | {item.ohms:.0f} | "
                     f"{item.corner} | {item.ratio:.2f} | {limit:g} | {picked} |")
    return "\n".join(lines)


def choice_table(found, corner_names):
    lines = ["| Corner | " + " | ".join(f"{NAMES[switch]}: spread (Ω), error (mV), HD3 (dBc)"
                                        for switch in ("input", BOOT)) + " |", "|---|---|---|"]
    by_key = {(item.switch, item.corner): item for item in found}
    for corner in corner_names:
        parts = []
        for switch in ("input", BOOT):
            item = by_key[switch, corner]
            parts.append(f"{item.spread:.1f}, {item.error_v * 1e3:.3f}, {item.hd3_dbc:.1f}")
        lines.append(f"| {corner} | " + " | ".join(parts) + " |")
    return "\n".join(lines)


def plot(sweeps, corner_names, folder):
    """One plot of resistance against voltage per switch, a line or a mark per corner."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for switch in SWITCHES:
        figure, axes = pyplot.subplots(figsize=(6, 4))
        for corner in corner_names:
            item = sweeps[switch, corner]
            style = "o" if item.levels[0] == item.levels[-1] else "-"
            axes.plot(item.levels[:1] if style == "o" else item.levels, item.ohms[:1] if style == "o" else item.ohms,
                      style, label=corner)
        axes.set_xlabel("voltage carried (V)")
        axes.set_ylabel("on-resistance (ohm)")
        axes.set_title(NAMES[switch])
        axes.grid(True)
        axes.legend()
        path = folder / f"{switch}.png"
        figure.savefig(path, dpi=100, bbox_inches="tight")
        pyplot.close(figure)
        written.append(path)
    return written


# tone of the full-scale HD3 testbench

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_value(text):
    """A number as a SPICE deck writes it, with an optional scale suffix."""
    word = str(text).strip().lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if word.endswith(suffix):
            try:
                return float(word[:-len(suffix)]) * SCALE[suffix]
            except ValueError:
                break
    try:
        return float(word)
    except ValueError:
        raise SwitchError(f"'{text}' is not a number") from None


def full_scale_tone(deck="hd3fs.sp"):
    """(amplitude of one side in V, frequency in Hz) of the full-scale HD3 testbench's tone."""
    _, text = benches.read(deck)
    values = {name: spice_value(benches.param(text, name)) for name in ("period", "count", "bin", "vpp")}
    return values["vpp"] / 4, values["bin"] / (values["count"] * values["period"])


def main(argv=None):
    parser = docs.study_parser("switches", "on-resistance of every MDAC switch across its range at the schematic "
                               "corners, the feedback switch against its targets, and the choice of the input and "
                               "mid-supply switches",
                               cells.ROOT / "build" / "switches")
    parser.add_argument("--corners", help="comma-separated corners, by default the six schematic corners")
    parser.add_argument("--sizing", default=str(cells.SIZING), help="sizing file, by default design/mdac.toml")
    args = parser.parse_args(argv)
    corner_names = args.corners.split(",") if args.corners else [corner.name for corner in corners.schematic()]

    # read every input and check every path before the first run
    for name in corner_names:
        corners.by_name(name)
    sizing = cells.load_sizing(args.sizing)
    c_u = cells.cmim_capacitance(cells.caps_context(sizing, args.sizing)["side"])
    in_use = cells.mdac_context(sizing, args.sizing)
    feedback = "feedback_boot" if in_use["feedback_switch"] == "bootstrapped" else "feedback"
    amplitude, frequency = full_scale_tone()
    _, limit = corners.limits("hd3_full_scale")
    folder = docs.prepare(args, START, END)

    found, points, _ = sweep(folder, corner_names, args.sizing)

    # tables of resistance, targets and the choices
    predictions = choices(found, c_u, amplitude, frequency)
    found_spreads = spreads(found)
    try:
        chosen_mid = choose_mid(found_spreads)
        mid_verdict = "The spread chooses " + ", ".join(
            f"the {item.kind} {MID_WORDS[name]}" for name, item in chosen_mid.items()) + "."
        differing = [name for name, item in chosen_mid.items()
                     if (item.kind == "plain") != (in_use[MID_SUPPLY[name][0]] == "transmission_gate")]
        if differing:
            mid_verdict += " The sizing file takes the other kind for " + ", ".join(differing) + "."
        mid_status = 1 if differing else 0
    except SwitchError as error:
        chosen_mid, mid_verdict, mid_status = {}, f"No kind meets the limit: {error}.", 1
    blocks = [resistance_table(found, corner_names), point_table(points, corner_names[0]),
              target_table(targets(found, c_u, feedback)), choice_table(predictions, corner_names),
              spread_table(found_spreads, chosen_mid)]
    for block in blocks:
        print(block + "\n")
    for path in plot(found, corner_names, folder / "plots"):
        print(f"switches: wrote {path}")
    try:
        chosen = choose(predictions, limit)
        kind = "transmission gate" if chosen.switch == "input" else "bootstrapped NMOS"
        verdict = (f"The prediction chooses the {kind}, at {chosen.hd3_dbc:.1f} dBc at {chosen.corner} "
                   f"against {limit:g} dBc.")
        status = 0
    except SwitchError as error:
        verdict = f"No input switch is predicted to meet the row: {error}."
        status = 1
    print(verdict)
    print(mid_verdict)

    if args.doc:
        text = (f"On-resistance in Ω, least to greatest across the range:\n\n{blocks[0]}\n\n"
                f"At the middle of each range at {corner_names[0]}:\n\n{blocks[1]}\n\n"
                f"The feedback switch in use ({NAMES[feedback]}) against its targets:\n\n{blocks[2]}\n\n"
                f"The input switches' spread against the full-scale tone of {amplitude * 2:g} Vpp on each side at "
                f"{frequency / 1e6:.2f} MHz and C_u = {c_u * 1e15:.1f} fF:\n\n{blocks[3]}\n\n{verdict}\n\n"
                f"The mid-supply switches, plain and boosted, at the corner of their largest resistance against "
                f"{SPREAD_CORNER}:\n\n"
                f"{blocks[4]}\n\n{mid_verdict}")
        docs.write(args, f"python3 -m jinsettle.switches --doc {args.doc}", START, END,
                   f"with {POINTS} points across each range and {PROBE * 1e3:g} mV across each switch.", text,
                   SwitchError)
    return max(status, mid_status)


START = "<!-- switch sweep start -->"
END = "<!-- switch sweep end -->"


if __name__ == "__main__":
    from .cli import command
    raise SystemExit(command("switches"))
