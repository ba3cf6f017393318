# Testbench decks with a corner header

import re
from pathlib import Path

from . import corners as corners_module
from .errors import Error

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
# netlists that every MDAC testbench includes, as make renders them
MDAC_NETLISTS = [ROOT / "build" / "cells" / f"{cell}.spice" for cell in ("mdac_ota", "mdac_caps", "mdac")]


class BenchError(Error, ValueError):
    pass


def read(name):
    path = BENCHES / name
    try:
        text = path.read_text()
    except OSError:
        raise BenchError(f"bench deck missing: {path}") from None
    title = text.split("\n", 1)[0].strip()
    if not title or title.startswith((".", "*", "+")):
        raise BenchError(f"{path}: the first line must be the deck's title")
    return path, text


def prepare(name, corner, netlist, params=None, mismatch=False):
    """Deck text with models, temperature, supply and the cell netlists after its title.

    netlist is one path or a list of them."""
    path, text = read(name)
    netlists = [Path(item) for item in (netlist if isinstance(netlist, (list, tuple)) else [netlist])]
    for item in netlists:
        if not item.is_file():
            raise BenchError(f"cell netlist missing: {item} (run make first)")
    title, _, body = text.partition("\n")
    lines = [title, corners_module.header(corner, mismatch).rstrip("\n")]
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value}")
    lines += [f".include {item.resolve()}" for item in netlists]
    return "\n".join(lines) + "\n" + body


def _param_pattern(name):
    return re.compile(rf"^(\.param\b[^\n]*?\s{re.escape(name)}\s*=\s*)(\{{[^}}\n]*\}}|[^\s{{}}]+)", re.I | re.M)


def param(text, name):
    """The value that the deck's own .param lines give a name, as written."""
    found = _param_pattern(name).findall(text)
    if len(found) != 1:
        raise BenchError(f"the deck sets {name} on {len(found)} .param lines, where one is needed")
    return found[0][1]


def with_params(text, **values):
    """Deck text with names of its own .param lines set to new values."""
    for name, value in values.items():
        param(text, name)
        text = _param_pattern(name).sub(lambda match: match.group(1) + str(value), text)
    return text
