"""Summing-node parasitics of the capacitor array."""

import argparse
import math
import sys
from collections import defaultdict
from pathlib import Path
from typing import NamedTuple

from . import cells, paths
from .errors import Error

# Parasitic capacitance at a summing node, as a fraction of C_f, that adds 0.05 % of gain error.
LIMIT = 0.0005
PENDING = cells.ROOT / "signoff" / "pending"
MISS = "jinsettle:miss:caps_summing_parasitics"
# In the whole MDAC the summing nodes are sp and sn. Besides the 0.05 % line to the outputs and the
# other side's plates, they may hold 60 fF to quiet nets (VSS and the other summing node).
BLOCK_NODES = {"sp": "sn", "sn": "sp"}
QUIET_LIMIT = 60e-15
QUIET = ("VSS",)
OUTPUTS = ("OUTP", "OUTN")
BLOCK_MISS = "jinsettle:miss:summing_parasitics"


class ParasiticError(Error, ValueError):
    pass


class Summing(NamedTuple):
    node: str
    total: float
    nets: dict
    own: dict


def read_capacitors(path):
    """Total capacitance between each pair of nets, {(a, b): farad} with a < b, from a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticError(f"{path}: extracted netlist missing")
    pairs = defaultdict(float)
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ParasiticError(f"{path}: line {number} is not a capacitor: {line.strip()}")
        try:
            value = float(words[3])
        except ValueError:
            raise ParasiticError(f"{path}: line {number} has no value in farad: {line.strip()}") from None
        if not math.isfinite(value) or value < 0:
            raise ParasiticError(f"{path}: line {number} has a capacitance of {words[3]}")
        first, second = words[1], words[2]
        if first != second:
            pairs[tuple(sorted((first, second)))] += value
    if not pairs:
        raise ParasiticError(f"{path}: no capacitors between nets")
    return dict(pairs)


def own_plates():
    """{summing node: bottom-plate nets of its own C_f and C_s}."""
    found = defaultdict(set)
    for _, _, name in cells.caps_units():
        if name != "D":
            found[cells.summing_node(name)].add(name)
    return dict(found)


def summing(pairs, node, own):
    """Capacitance between node and every net other than its own plates, and to its own plates."""
    nets, mine = {}, {}
    for (first, second), value in pairs.items():
        if node not in (first, second):
            continue
        other = second if first == node else first
        (mine if other in own else nets)[other] = value
    if not nets and not mine:
        raise ParasiticError(f"summing node {node} has no capacitance in the netlist")
    return Summing(node, sum(nets.values()), nets, mine)


class Block(NamedTuple):
    node: str
    signal: dict
    quiet: dict
    other: dict


def block_groups(pairs, node):
    """A summing node of the whole MDAC with its couplings in groups, its own C_f and C_s plates left out:
    signal (outputs and the other side's plates), quiet (VSS and the other summing node) and other."""
    if node not in BLOCK_NODES:
        raise ParasiticError(f"{node} is not a summing node of mdac")
    side = "p" if node == "sp" else "n"
    plates = {name.lower() for name in cells.CAPS_PORTS if name.startswith(("CF", "CS"))}
    own = {plate for plate in plates if plate.endswith(side)}
    signal, quiet, other = {}, {}, {}
    for (first, second), farad in pairs.items():
        if node not in (first, second):
            continue
        net = second if first == node else first
        if net in own:
            continue
        if net in OUTPUTS or net in plates:
            signal[net] = farad
        elif net in QUIET or net == BLOCK_NODES[node]:
            quiet[net] = farad
        else:
            other[net] = farad
    if not (signal or quiet or other):
        raise ParasiticError(f"summing node {node} has no capacitance in the netlist")
    return Block(node, signal, quiet, other)


def block_verdict(found, limit, pending=PENDING):
    """(passed, lines) of every summing node against both lines: a miss passes only when listed."""
    lines, missed = [], []
    for item in found:
        for group, bound in (("signal", limit), ("quiet", QUIET_LIMIT)):
            total = sum(getattr(item, group).values())
            if total > bound:
                missed.append(f"{item.node} has {total * 1e15:.2f} fF of {group} couplings against {bound * 1e15:.2f} fF")
    if not missed:
        return True, ["pass both summing nodes within both lines"]
    if listed(BLOCK_MISS, pending):
        return True, [f"listed miss {BLOCK_MISS}: {text}" for text in missed]
    return False, [f"FAIL {text}, and {BLOCK_MISS} is not in signoff/pending" for text in missed]


def block_main(netlist, limit):
    pairs = read_capacitors(netlist)
    found = [block_groups(pairs, node) for node in sorted(BLOCK_NODES)]
    for item in found:
        print(f"{item.node}: signal {sum(item.signal.values()) * 1e15:.3f} fF (limit {limit * 1e15:.3f} fF), "
              f"quiet {sum(item.quiet.values()) * 1e15:.3f} fF (limit {QUIET_LIMIT * 1e15:.0f} fF), "
              f"other {sum(item.other.values()) * 1e15:.3f} fF")
        for group in ("signal", "quiet", "other"):
            for net, farad in sorted(getattr(item, group).items(), key=lambda pair: -pair[1]):
                print(f"  {group:7s} {net:18s} {farad * 1e15:8.3f} fF")
    passed, lines = block_verdict(found, limit)
    print("\n".join(lines))
    return 0 if passed else 1


def worst(found):
    """The summing node with the most capacitance to other nets."""
    return max(found, key=lambda item: item.total)


def listed(name, path=PENDING):
    return any(line.split()[:1] == [name] for line in Path(path).read_text().splitlines())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jinsettle parasitics",
                                     description="capacitance at the summing nodes of mdac_caps")
    parser.add_argument("netlist", nargs="?", default=str(cells.ROOT / "build" / "extracted" / "mdac_caps.spice"))
    parser.add_argument("--sizing", default=str(cells.SIZING))
    parser.add_argument("--block", action="store_true", help="the netlist is the whole MDAC's, summing nodes sp and sn")
    args = parser.parse_args(argv)

    sizing = cells.load_sizing(args.sizing)
    c_f = cells.cmim_capacitance(cells.caps_context(sizing, args.sizing)["side"])
    limit = LIMIT * c_f
    paths.readable(PENDING, "pending list")
    if args.block:
        return block_main(args.netlist, limit)
    pairs = read_capacitors(args.netlist)
    found = [summing(pairs, node, own) for node, own in sorted(own_plates().items())]

    # print each node's table
    for item in found:
        print(f"{item.node}: {item.total * 1e15:.3f} fF to nets other than its own C_f and C_s "
              f"(limit {limit * 1e15:.3f} fF, 0.05 % of C_f = {c_f * 1e15:.1f} fF)")
        for net, value in sorted(item.nets.items(), key=lambda pair: -pair[1]):
            print(f"  {net:18s} {value * 1e15:8.3f} fF")
        for net, value in sorted(item.own.items()):
            print(f"  {net:18s} {value * 1e15:8.3f} fF  (own plate, beside the device)")

    passed, line = verdict(found, limit)
    print(line)
    return 0 if passed else 1


def verdict(found, limit, pending=PENDING):
    """(passed, line) for the worst summing node: over the limit passes only as a listed miss."""
    most = worst(found)
    if most.total <= limit:
        return True, f"pass {most.node} has {most.total * 1e15:.3f} fF"
    text = f"{most.node} has {most.total * 1e15:.2f} fF against {limit * 1e15:.2f} fF"
    if listed(MISS, pending):
        return True, f"listed miss {MISS}: {text}"
    return False, f"FAIL {text}, and {MISS} is not in signoff/pending"


if __name__ == "__main__":
    from .cli import command
    sys.exit(command("parasitics"))
