# Parallel fingers of an extracted netlist

import argparse
import re
import sys
from pathlib import Path

from . import paths
from .errors import Error

# MOS models of the kit and the parameters that Magic writes for them
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
MOS_PARAMETERS = {"w", "l", "ad", "as", "pd", "ps", "m", "pre_layout"}
JUNCTIONS = ("ad", "as", "pd", "ps")
# other subcircuit devices, kept as they are: model: (nodes, parameters)
KEPT = {"cap_cmim": (2, {"w", "l", "m"})}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MergeError(Error, ValueError):
    pass


def value(text, where):
    """A SPICE number with its scale suffix, refused where it is not one."""
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: {text!r} is not a number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def logical_lines(text, source):
    """(line number, text) of each card, with continuation lines joined."""
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not cards or cards[-1][1].startswith("*") or not cards[-1][1].strip():
                raise MergeError(f"{source}:{number}: continuation line with no card before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:])
        else:
            cards.append((number, line))
    return cards


class Device:
    """One MOS finger, with its drain and source as written."""

    def __init__(self, name, nodes, model, parameters, where, line):
        self.name, self.model, self.where, self.line = name, model, where, line
        self.drain, self.gate, self.source, self.bulk = nodes
        self.parameters = parameters
        self.numbers = {key: value(text, f"{where}: {key}") for key, text in parameters.items()}
        for key in ("w", "l"):
            if key not in self.numbers:
                raise MergeError(f"{where}: {name} has no {key}")
        given = [key for key in JUNCTIONS if key in self.numbers]
        if given and len(given) != len(JUNCTIONS):
            raise MergeError(f"{where}: {name} gives {', '.join(given)} of {', '.join(JUNCTIONS)}, so the model "
                             f"would compute the others")
        self.count = self.numbers.get("m", 1.0)
        if self.count != int(self.count) or self.count < 1:
            raise MergeError(f"{where}: {name} has m={parameters['m']}, not a whole count")

    def key(self):
        """Fingers with the same key are parallel: model, gate, bulk, drain and source either way, L, W, every
        other parameter, and junctions given or left to the model."""
        others = tuple(sorted((key, number) for key, number in self.numbers.items()
                              if key not in JUNCTIONS and key != "m"))
        return (self.model, self.gate, self.bulk, frozenset((self.drain, self.source)), others,
                "ad" in self.numbers)

    def junctions(self, drain):
        """ad, as, pd and ps seen from the group's drain node, swapped where this finger is turned round."""
        numbers = {key: self.numbers.get(key, 0.0) for key in JUNCTIONS}
        if drain != self.drain:
            numbers["ad"], numbers["as"] = numbers["as"], numbers["ad"]
            numbers["pd"], numbers["ps"] = numbers["ps"], numbers["pd"]
        return numbers


def card(tokens, number, source):
    """A subcircuit device card as (name, nodes, model, parameters)."""
    where = f"{source}:{number}"
    positional = [token for token in tokens if "=" not in token]
    named = [token for token in tokens if "=" in token]
    if tokens[:len(positional)] != positional:
        raise MergeError(f"{where}: a node or model follows a parameter: {' '.join(tokens)}")
    if len(positional) < 3:
        raise MergeError(f"{where}: a device needs nodes and a model: {' '.join(tokens)}")
    name, *nodes, model = positional
    parameters = {}
    for token in named:
        key, _, text = token.partition("=")
        if not key or not text or key.lower() in parameters:
            raise MergeError(f"{where}: cannot read the parameter {token!r}")
        parameters[key.lower()] = text
    return name, nodes, model, parameters


def merge(text, source="netlist"):
    """The netlist with parallel MOS fingers merged into one device each, as
    (merged text, devices before, devices after). Every other card stays as it is, in place."""
    cards = logical_lines(text, source)
    out = []
    groups = {}
    devices = 0
    inside = ended = False
    for number, line in cards:
        stripped = line.strip()
        where = f"{source}:{number}"
        if not stripped or stripped.startswith("*"):
            out.append(line)
            continue
        tokens = stripped.split()
        head = tokens[0].lower()

        # subcircuit bounds
        if head == ".subckt":
            if inside or ended or len(tokens) < 2:
                raise MergeError(f"{where}: a second or empty .subckt")
            inside = True
            out.append(line)
            continue
        if head == ".ends":
            if not inside:
                raise MergeError(f"{where}: .ends with no .subckt")
            inside, ended = False, True
            out.append(line)
            continue
        if head == ".end" and ended:
            out.append(line)
            continue
        if not inside:
            raise MergeError(f"{where}: cannot read a card outside the subcircuit: {stripped}")

        # capacitors and resistors
        if head[0] in ("c", "r"):
            if len(tokens) != 4:
                raise MergeError(f"{where}: cannot read {stripped}")
            value(tokens[3], where)
            out.append(line)
            continue
        if head[0] != "x":
            raise MergeError(f"{where}: cannot read {stripped}")

        # subcircuit devices
        name, nodes, model, parameters = card(tokens, number, source)
        if model not in KEPT and model not in MOS:
            raise MergeError(f"{where}: {name} is a {model}, whose parameters are not known here")
        count, known = KEPT[model] if model in KEPT else (4, MOS_PARAMETERS)
        unknown = sorted(set(parameters) - known)
        if unknown:
            raise MergeError(f"{where}: {name} has parameters not known here: {', '.join(unknown)}")
        if len(nodes) != count:
            raise MergeError(f"{where}: {name} of {model} has {len(nodes)} nodes against {count}")
        if model in KEPT:
            out.append(line)
            continue
        device = Device(name, nodes, model, parameters, where, line)
        devices += 1
        key = device.key()
        if key in groups:
            groups[key].append(device)
        else:
            groups[key] = [device]
            out.append(key)
    if not ended:
        raise MergeError(f"{source}: no complete .subckt ... .ends")

    lines = [merged_line(groups[item]) if isinstance(item, tuple) else item for item in out]
    return "\n".join(lines) + "\n", devices, len(groups)


def merged_line(group):
    """One card for a group of parallel fingers: the first finger's nets, L and W, m set to the count and each
    junction the mean over the fingers. A lone finger keeps its card."""
    first = group[0]
    if len(group) == 1:
        return first.line
    count = sum(device.count for device in group)
    sums = dict.fromkeys(JUNCTIONS, 0.0)
    for device in group:
        for key, number in device.junctions(first.drain).items():
            sums[key] += number * device.count
    parameters = dict(first.parameters)
    for key in JUNCTIONS:
        if key in parameters:
            parameters[key] = f"{sums[key] / count:.9g}"
    parameters["m"] = f"{count:g}"
    words = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
    return " ".join(words + [f"{key}={text}" for key, text in parameters.items()])


def ground_couplings(text, below, keep, ground="VSS", source="netlist"):
    """The netlist with every coupling capacitor under below farad moved to ground at both of its
    nets, one capacitor per net, as (text, capacitors moved). Couplings of the nets in keep stay."""
    if not below > 0:
        raise MergeError(f"a threshold of {below} F moves nothing")
    cards = logical_lines(text, source)
    nets = set()
    for _, line in cards:
        tokens = line.split()
        if tokens and tokens[0][0].lower() in "cxr":
            nets.update(tokens[1:3] if tokens[0][0].lower() in "cr" else tokens[1:-1])
    missing = sorted(set(keep) - nets)
    if missing or ground not in nets:
        raise MergeError(f"{source}: no net {', '.join(missing or [ground])} to keep couplings of or ground to")
    out, grounded, moved = [], {}, 0
    for number, line in cards:
        tokens = line.split()
        if tokens and tokens[0][0].lower() == "c" and len(tokens) == 4:
            first, second = tokens[1:3]
            farad = value(tokens[3], f"{source}:{number}")
            if farad < below and first not in keep and second not in keep and ground not in (first, second):
                for net in (first, second):
                    grounded[net] = grounded.get(net, 0.0) + farad
                moved += 1
                continue
        if tokens and tokens[0].lower() == ".ends":
            out += [f"Cground{index} {net} {ground} {farad:.6g}" for index, (net, farad) in enumerate(sorted(grounded.items()))]
        out.append(line)
    return "\n".join(out) + "\n", moved


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jinsettle merge",
                                     description="merge the parallel MOS fingers of an extracted netlist")
    parser.add_argument("netlist", help="netlist from signoff extract")
    parser.add_argument("output", help="merged netlist to write")
    parser.add_argument("--ground-below", type=float, metavar="FARAD",
                        help="move coupling capacitors under this value to ground at both nets")
    parser.add_argument("--keep", nargs="*", default=[], metavar="NET", help="nets whose couplings all stay")
    args = parser.parse_args(argv)

    source = paths.readable(args.netlist, "extracted netlist")
    output = paths.writable(args.output, "merged netlist")
    text, before, after = merge(source.read_text(), str(source))
    note = f"* parallel fingers merged by python3 -m jinsettle.merge from {source.name}"
    if args.ground_below is not None:
        text, moved = ground_couplings(text, args.ground_below, args.keep, source=str(source))
        note += (f"\n* couplings under {args.ground_below:g} F moved to VSS at both nets, apart from those of"
                 f" {' '.join(args.keep) or 'no net'}")
        print(f"moved {moved} coupling capacitors under {args.ground_below:g} F to VSS")

    # say where the file came from after its own title
    title, _, body = text.partition("\n")
    output.write_text(f"{title}\n{note}\n{body}" if title.startswith("*") else f"{note}\n{text}")
    print(f"merged {before} MOS devices of {source} into {after} in {output}")
    return 0


if __name__ == "__main__":
    from .cli import command
    sys.exit(command("merge"))
