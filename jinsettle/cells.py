# Cell netlists from templates

import math
import re
import tomllib
from pathlib import Path

import jinja2

from . import paths
from .errors import Error

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = Path(__file__).resolve().parent / "templates"
SIZING = ROOT / "design" / "mdac.toml"

# cap_cmim area and perimeter capacitance at the typical corner (capacitors_mod.lib)
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_EDGE_F_PER_UM = 40e-18
GRID_UM = 0.01

DEVICE_KEYS = ("w", "l", "ng", "m")

# Units of mdac_caps, top row first. C_f and the three C_s units of each side share
# one centroid: CFP sits at the mean of CS0P, CS1P and CS2P, and CFN at that of the
# N units. D is a dummy with both plates on VSS.
CAPS_ARRAY = (
    "D D    D    D    D    D",
    "D CS1P D    D    CS1N D",
    "D CS2N CFP  CFN  CS2P D",
    "D CS0P D    D    CS0N D",
    "D D    D    D    D    D",
)
INPUT_SWITCHES = ("transmission_gate", "bootstrapped")
# kinds of each switch that the sizing file chooses, plain first
SWITCH_KINDS = {
    "input_switch": INPUT_SWITCHES,
    "feedback_switch": ("transmission_gate", "bootstrapped"),
    "vcm_switch": ("transmission_gate", "boosted"),
    "short_switch": ("transmission_gate", "boosted"),
}
MDAC_PORTS = ("INP", "INN", "OUTP", "OUTN", "VREFP", "VREFN", "VCM", "VCMI", "IBIAS", "P1", "P1E", "P2",
              "UP0", "UP1", "UP2", "DN0", "DN1", "DN2", "VDD", "VSS")
CAPS_PORTS = ("SUMP", "SUMN", "CFP", "CFN", "CS0P", "CS1P", "CS2P", "CS0N", "CS1N", "CS2N", "VSS")


class SizingError(Error, ValueError):
    pass


def load_sizing(path=SIZING):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"{path}: sizing file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None


def cmim_side_um(capacitance):
    """Side of a square cap_cmim that gives the capacitance, on the layout grid."""
    if not capacitance > 0:
        raise SizingError(f"cap_cmim of {capacitance} F is not positive")
    a, b, c = CMIM_AREA_F_PER_UM2, 4 * CMIM_EDGE_F_PER_UM, -capacitance
    side = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return round(round(side / GRID_UM) * GRID_UM, 2)


def cmim_capacitance(side_um):
    return CMIM_AREA_F_PER_UM2 * side_um ** 2 + 4 * CMIM_EDGE_F_PER_UM * side_um


def _section(sizing, key, path):
    try:
        return sizing[key]
    except KeyError:
        raise SizingError(f"{path}: missing sizing key '{key}'") from None


def _template_devices(cell):
    return sorted(set(re.findall(r"\bdev\.(\w+)", (TEMPLATES / f"{cell}.spice.j2").read_text())))


def ota_context(sizing, path=SIZING):
    ota = _section(sizing, "ota", path)
    devices = _devices("mdac_ota", ota, path, "ota")
    for key in ("cc", "cmfb_cc", "cmfb_cs", "ibias"):
        if key not in ota:
            raise SizingError(f"{path}: missing sizing key 'ota.{key}'")
    return {
        "dev": devices,
        "cc_side": cmim_side_um(ota["cc"]),
        "cmfb_cc_side": cmim_side_um(ota["cmfb_cc"]),
        "cmfb_cs_side": cmim_side_um(ota["cmfb_cs"]),
    }


def caps_units():
    """[(column, row, name)] of mdac_caps with row 0 at the bottom."""
    rows = [line.split() for line in reversed(CAPS_ARRAY)]
    return [(column, row, name) for row, names in enumerate(rows) for column, name in enumerate(names)]


def summing_node(name):
    """Net of the top plate: SUMP or SUMN for an active unit, VSS for a dummy."""
    if name == "D":
        return "VSS"
    return "SUMP" if name.endswith("P") else "SUMN"


def caps_context(sizing, path=SIZING):
    caps = _section(sizing, "caps", path)
    if "cu" not in caps:
        raise SizingError(f"{path}: missing sizing key 'caps.cu'")
    units = caps_units()
    return {
        "ports": " ".join(CAPS_PORTS),
        "side": cmim_side_um(caps["cu"]),
        "active": sorted(((summing_node(name), name) for _, _, name in units if name != "D"),
                         key=lambda pair: CAPS_PORTS.index(pair[1])),
        "dummies": sum(1 for _, _, name in units if name == "D"),
    }


def _devices(cell, section, path, where):
    devices = _section(section, "device", f"{path} [{where}]")
    for name in _template_devices(cell):
        if name not in devices:
            raise SizingError(f"{path}: missing sizing key '{where}.device.{name}'")
    for name, size in devices.items():
        for key in DEVICE_KEYS:
            if key not in size:
                raise SizingError(f"{path}: missing sizing key '{where}.device.{name}.{key}'")
    return devices


def mdac_context(sizing, path=SIZING):
    mdac = _section(sizing, "mdac", path)
    for key in (*SWITCH_KINDS, "cboot", "clift", "clift_fb"):
        if key not in mdac:
            raise SizingError(f"{path}: missing sizing key 'mdac.{key}'")
    for key, kinds in SWITCH_KINDS.items():
        if mdac[key] not in kinds:
            raise SizingError(f"{path}: mdac.{key} is '{mdac[key]}', where one of {', '.join(kinds)} is needed")
    return {"ports": " ".join(MDAC_PORTS), "dev": _devices("mdac", mdac, path, "mdac"),
            **{key: mdac[key] for key in SWITCH_KINDS},
            "cboot_side": cmim_side_um(mdac["cboot"]), "clift_side": cmim_side_um(mdac["clift"]),
            "clift_fb_side": cmim_side_um(mdac["clift_fb"])}


def series_source(netlist, device, source):
    """A netlist with a voltage source in series with one device's gate, for a testbench's own copy.

    source is the source's value as SPICE text, a DC level or a waveform."""
    pattern = re.compile(rf"^(X{re.escape(device.upper())}\s+\S+\s+)(\S+)(\s.*)$", re.M)
    found = pattern.findall(netlist)
    if len(found) != 1:
        raise SizingError(f"device {device} is on {len(found)} lines of the netlist, where one is needed")
    gate = found[0][1]
    inner = f"{gate}_SHIFT_{device.upper()}"
    return pattern.sub(lambda match: f"{match.group(1)}{inner}{match.group(3)}\n"
                                     f"VSHIFT_{device.upper()} {inner} {gate} {source}", netlist)


def environment():
    """The jinja2 environment of the netlist templates, which fails on an undefined name."""
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render(cell, sizing_path=SIZING, sizing=None):
    """The netlist of a cell, from the sizing file or from sizing, a loaded copy of it that a study has changed."""
    sizing_path = Path(sizing_path)
    contexts = {"mdac_ota": ota_context, "mdac_caps": caps_context, "mdac": mdac_context}
    if cell not in contexts:
        raise SizingError(f"no template for cell '{cell}'")
    if sizing is None:
        sizing = load_sizing(sizing_path)
    context = contexts[cell](sizing, sizing_path)
    try:
        return environment().get_template(f"{cell}.spice.j2").render(**context)
    except jinja2.UndefinedError as error:
        raise SizingError(f"{sizing_path}: {error} (template {cell}.spice.j2)") from None


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="jinsettle cell", description="render a cell netlist")
    parser.add_argument("cell")
    parser.add_argument("output")
    parser.add_argument("--sizing", default=str(SIZING))
    args = parser.parse_args(argv)
    text = render(args.cell, args.sizing)
    paths.writable(args.output, "netlist").write_text(text)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    from .cli import command
    raise SystemExit(command("cell"))
