# Process corners of the specification

import os
import re
import tomllib
from pathlib import Path
from typing import NamedTuple

from .errors import Error

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mdac.limits.toml"
KIT = "ihp-sg13g2"

# The optimiser and the OTA characterisation add ss_cold on the schematic,
# because switches near mid-supply are weakest at slow and cold.
SCHEMATIC_EXTRA = ({"name": "ss_cold", "process": "ss", "vdd": 1.14, "temp": -40,
                    "res": "wcs", "cap": "wcs"},)


class CornerError(Error, ValueError):
    pass


class Corner(NamedTuple):
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def models_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set, so the kit's model libraries cannot be found")
    return Path(root) / KIT / "libs.tech" / "ngspice" / "models"


def _sections(library):
    path = models_dir() / library
    try:
        text = path.read_text()
    except OSError:
        raise CornerError(f"kit model library missing: {path}") from None
    return {match.lower() for match in re.findall(r"^\.LIB\s+(\S+)", text, re.M | re.I)}


def _corner(entry, source):
    try:
        corner = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                        float(entry["temp"]), entry.get("res", "typ"), entry.get("cap", "typ"))
    except KeyError as missing:
        raise CornerError(f"{source}: corner {entry.get('name', '?')} lacks {missing}") from None
    return corner


def locked(path=LIMITS):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: {error}") from None
    entries = data.get("corner")
    if not entries:
        raise CornerError(f"{path}: no [[corner]] entries")
    return [_corner(entry, path) for entry in entries]


def locked_names(path=LIMITS):
    """Names of the specification's corners, in the order of the limits file."""
    return tuple(corner.name for corner in locked(path))


def schematic(path=LIMITS):
    return locked(path) + [_corner(entry, "jinsettle.corners") for entry in SCHEMATIC_EXTRA]


def by_name(name, path=LIMITS):
    for corner in schematic(path):
        if corner.name == name:
            return corner
    raise CornerError(f"no corner named '{name}' in {path} or the schematic corners")


def header(corner, mismatch=False):
    """Model sections, temperature and supply for one corner, checked against the kit.

    With mismatch set, the sections that draw each device's mismatch from the deck's seed."""
    suffix = "_mismatch" if mismatch else ""
    wanted = (("cornerMOSlv.lib", f"mos_{corner.process}{suffix}"),
              ("cornerCAP.lib", f"cap_{corner.cap}{suffix}"),
              ("cornerRES.lib", f"res_{corner.res}{suffix}"))
    lines = [f"* corner {corner.name}" + (", with mismatch" if mismatch else "")]
    for library, section in wanted:
        if section.lower() not in _sections(library):
            raise CornerError(f"corner {corner.name}: kit {KIT} has no section {section} in {library}")
        lines.append(f".lib {library} {section}")
    lines.append(f".temp {corner.temp:g}")
    lines.append(f".param vdd={corner.vdd:g}")
    return "\n".join(lines) + "\n"


def limits(row, path=LIMITS):
    """(min, max) of one row of the specification, None where the row sets no such limit."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            found = [entry for entry in tomllib.load(handle).get("spec", []) if entry.get("name") == row]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: {error}") from None
    if len(found) != 1 or not ({"min", "max"} & set(found[0])):
        raise CornerError(f"{path}: no row {row} with a limit")
    return found[0].get("min"), found[0].get("max")
