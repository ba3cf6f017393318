"""On-resistance of the MDAC switches and the first cut of the feedback switch."""

import argparse
import math
from pathlib import Path
from typing import NamedTuple

from . import cells, corners, model, spice

# Each switch of design/mdac.toml: (NMOS, PMOS) device keys and the levels it passes.
SWITCHES = {
    "input": (("inn", "inp"), (0.35, 0.6, 0.85)),
    "top": (("top", None), (0.4,)),
    "feedback": (("fbn", "fbp"), (0.35, 0.6, 0.85)),
    "vrefn": (("refn", None), (0.35,)),
    "vrefp": ((None, "refp"), (0.85,)),
    "vcm": (("cmn", "cmp"), (0.6,)),
    "short": (("shn", "shp"), (0.6,)),
}
PROBE = 0.01
UNITS = 3

# The OTA as one stage for the settling model: g_m gives the measured unity-gain frequency
# of 901 MHz into the 1.1 pF of the AC testbench at tt (mdac_ota, Results, commit 44b4d7d),
# and C_pi is the input capacitance of one side at VCMI from a one-off AC run at tt.
OTA_GM = 2 * math.pi * 901e6 * 1.1e-12
OTA_GAIN = 10 ** (70.4 / 20)
OTA_CPI = 282e-15
LOAD = 0.5e-12
OTA_CPO = 0.1e-12
BAND = 1e-3


class Resistance(NamedTuple):
    switch: str
    level: float
    ohms: float
    gds_ohms: float


def deck(sizing, corner):
    """A deck that holds each switch on with PROBE volts across it at each level, and prints V / I and 1 / g_ds."""
    devices = sizing["mdac"]["device"]
    lines = ["switch on-resistance at fixed levels", corners.header(corner).rstrip("\n"), "vdd vdd 0 {vdd}"]
    probes = []
    for switch, (keys, levels) in SWITCHES.items():
        for index, level in enumerate(levels):
            name = f"{switch}{index}"
            lines.append(f"v{name}a {name}a 0 {level}")
            lines.append(f"v{name}b {name}b 0 {level + PROBE}")
            parts = []
            for kind, key in zip(("nmos", "pmos"), keys):
                if key is None:
                    continue
                size = devices[key]
                gate, bulk = ("vdd", "0") if kind == "nmos" else ("0", "vdd")
                lines.append(f"x{name}{kind[0]} {name}b {gate} {name}a {bulk} sg13_lv_{kind} "
                             f"w={size['w']}u l={size['l']}u ng={size['ng']} m={size['m']}")
                parts.append(f"@n.x{name}{kind[0]}.nsg13_lv_{kind}[gds]")
            probes.append((switch, level, name, parts))
    lines += [".control", "save all " + " ".join(part for *_, parts in probes for part in parts), "op"]
    for switch, level, name, parts in probes:
        lines.append(f"let r_{name} = {PROBE} / abs(i(v{name}b))")
        lines.append(f"let g_{name} = " + " + ".join(parts))
        lines.append(f"echo \"r_{name} = $&r_{name}\"")
        lines.append(f"echo \"gds_{name} = $&g_{name}\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def resistances(folder, corner_name="tt", sizing_path=cells.SIZING):
    sizing = cells.load_sizing(sizing_path)
    cells.mdac_context(sizing, sizing_path)
    text, probes = deck(sizing, corners.by_name(corner_name))
    wanted = [f"{prefix}_{name}" for _, _, name, _ in probes for prefix in ("r", "gds")]
    run = spice.run_deck(text, Path(folder), wanted)
    return [Resistance(switch, level, run.figures[f"r_{name}"], 1 / run.figures[f"gds_{name}"])
            for switch, level, name, _ in probes]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jinsettle switches",
                                     description="switch on-resistance and the settling model's feedback switch")
    parser.add_argument("--workdir", default="build/switches", help="run folder, which must not exist")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    found = resistances(args.workdir, args.corner)
    print(f"on-resistance at {args.corner}, V / I with {PROBE * 1e3:g} mV across, beside 1 / g_ds:")
    print(f"  {'switch':10s} {'level (V)':>9s} {'V / I (ohm)':>12s} {'1 / g_ds (ohm)':>15s}")
    for item in found:
        print(f"  {item.switch:10s} {item.level:9.2f} {item.ohms:12.1f} {item.gds_ohms:15.1f}")

    # settling model at the MDAC's own values
    sizing = cells.load_sizing()
    c_u = cells.cmim_capacitance(cells.caps_context(sizing)["side"])
    unit = next(item.ohms for item in found if item.switch == "vrefp")
    r_s = model.lumped_resistance(unit, UNITS)
    c_l = model.load(LOAD, OTA_CPO)
    r_l = OTA_GAIN / OTA_GM
    reference = model.rf_opt(UNITS, r_s, OTA_GM)
    condition = model.cancellation(UNITS, r_s, OTA_GM, c_u, c_l)
    best, time = model.settling_optimum(UNITS, r_s, OTA_GM, c_u, OTA_CPI, c_l, r_l, BAND, r_s, 4 * reference)
    print(f"OTA as one stage: g_m {OTA_GM * 1e3:.2f} mS, C_pi {OTA_CPI * 1e15:.0f} fF, C_L {c_l * 1e12:.2f} pF, "
          f"r_L {r_l / 1e3:.0f} kohm; C_u {c_u * 1e15:.1f} fF, m = {UNITS}")
    print(f"r_s,unit {unit:.1f} ohm (VREFP switch), lumped r_s = r_s,unit / {UNITS} = {r_s:.1f} ohm")
    print(f"reference r_f_opt = m r_s + (m + 1) / g_m = {reference:.0f} ohm; cancellation (m + 1) C_L = "
          f"{condition.left * 1e12:.2f} pF < m C_o (1 + g_m r_s) = {condition.right * 1e12:.2f} pF "
          f"{'holds' if condition.holds else 'fails'}")
    print(f"settling-optimal r_f of the model with C_pi and r_L: {best:.0f} ohm ({time * 1e9:.2f} ns to 0.1 %)")
    feedback = [item for item in found if item.switch == "feedback"]
    print("feedback switch as drawn: " + ", ".join(f"{item.ohms:.0f} ohm at {item.level:.2f} V" for item in feedback))
    return 0
