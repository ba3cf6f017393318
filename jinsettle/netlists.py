# Merged OTA netlist against Magic's

import argparse
import math
import resource
import sys
from pathlib import Path

from . import corners, merge, ota, paths
from . import doc as docs
from .errors import Error

ROOT = Path(__file__).resolve().parent.parent
MAGIC = ROOT / "build" / "extracted" / "mdac_ota.spice"
MERGED = ROOT / "build" / "merged" / "mdac_ota.spice"
WORKDIR = ROOT / "build" / "ota_netlists"
CORNERS = ("tt", "ss_hot")
MARKERS = ("<!-- ota netlists table start -->", "<!-- ota netlists table end -->")
MISS = "jinsettle:miss:merged_netlist"


class ComparisonError(Error, ValueError):
    pass


def within(first, second, decimals):
    """True where two figures, rounded as the document prints them, lie one unit of the last digit apart or
    less. A missing figure on either side never agrees."""
    if not (math.isfinite(first) and math.isfinite(second)):
        return False
    unit = 10.0 ** -decimals
    return abs(round(first, decimals) - round(second, decimals)) <= unit * (1 + 1e-9)


def compare(magic, merged):
    """Rows (corner, label, Magic's figure, merged figure, decimals, agrees) of every shown figure."""
    if set(magic) != set(merged):
        raise ComparisonError(f"the two runs hold corners {sorted(magic)} and {sorted(merged)}")
    rows = []
    for corner in magic:
        first, second = ota.shown(magic[corner]), ota.shown(merged[corner])
        for (label, value, decimals), (_, other, _) in zip(first, second):
            rows.append((corner, label, value, other, decimals, within(value, other, decimals)))
    return rows


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(function, *args, **keywords):
    """(result, CPU seconds of the child processes that the call waited for)."""
    before = children_cpu()
    result = function(*args, **keywords)
    return result, children_cpu() - before


def devices(path):
    """(MOS devices, capacitors) of a netlist, each refused where the netlist cannot be read."""
    text = Path(path).read_text()
    _, count, _ = merge.merge(text, str(path))
    capacitors = sum(1 for line in text.splitlines() if line[:1] in ("C", "c"))
    return count, capacitors


def figure(value, decimals):
    return f"{value:.{decimals}f}" if math.isfinite(value) else "no figure"


def table(rows, costs, corner_names):
    """Markdown of the figure comparison and of the CPU times."""
    lines = ["| Corner | Figure | Magic's netlist | Merged netlist | Within rounding |", "|---|---|---|---|---|"]
    for corner, label, value, other, decimals, agrees in rows:
        lines.append(f"| {corner} | {label} | {figure(value, decimals)} | {figure(other, decimals)} "
                     f"| {'yes' if agrees else 'no'} |")
    lines += ["", f"| Netlist | MOS devices | Capacitors | CPU time at {' and '.join(corner_names)} (s) |",
              "|---|---|---|---|"]
    for name, (count, capacitors, seconds) in costs.items():
        lines.append(f"| {name} | {count} | {capacitors} | {seconds:.0f} |")
    return "\n".join(lines)


def misses(rows):
    return [f"{label} at {corner}: {figure(value, decimals)} on Magic's netlist against "
            f"{figure(other, decimals)} merged" for corner, label, value, other, decimals, agrees in rows
            if not agrees]


def write_doc(path, rows, costs, corner_names, command):
    found = misses(rows)
    block = [f"Written by `{command}` at commit {ota.commit()}.", "", table(rows, costs, corner_names), ""]
    if found:
        block += [f"Figures outside the rounding, listed as `{MISS}`:", ""] + [f"- {line}" for line in found]
    else:
        block.append("Every figure of the two netlists lies within one unit of its last printed digit.")
    docs.replace(path, *MARKERS, "\n".join(block), ComparisonError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jinsettle netlists",
                                     description="the OTA characterisation on Magic's netlist and on its merge")
    parser.add_argument("--magic", default=str(MAGIC), help="netlist from signoff extract")
    parser.add_argument("--merged", default=str(MERGED), help="the same netlist after jinsettle merge")
    parser.add_argument("--corner", action="append", help=f"corner name (default: {' and '.join(CORNERS)})")
    parser.add_argument("--workdir", default=str(WORKDIR))
    parser.add_argument("--workers", type=int)
    parser.add_argument("--doc", help="rewrite the comparison table in this document")
    args = parser.parse_args(argv)

    # check every path before the first run
    names = args.corner or list(CORNERS)
    corner_list = [corners.by_name(name) for name in names]
    netlists = {"Magic's": paths.readable(args.magic, "extracted netlist"),
                "Merged": paths.readable(args.merged, "merged netlist")}
    counts = {name: devices(path) for name, path in netlists.items()}
    if args.doc:
        paths.document(args.doc, *MARKERS)
    paths.folder(args.workdir, "work folder")

    # one netlist at a time, so that each CPU time is its own
    results, costs = {}, {}
    for name, path in netlists.items():
        print(f"characterising {name} netlist {path} at {', '.join(names)}", flush=True)
        folder = Path(args.workdir) / ("magic" if name == "Magic's" else "merged")
        results[name], seconds = timed(ota.characterise, corner_list, folder, path, args.workers, probes=False)
        costs[f"{name} ({path.name}, {path.parent.name})"] = (*counts[name], seconds)

    rows = compare(results["Magic's"], results["Merged"])
    print(table(rows, costs, names))
    for line in misses(rows):
        print(f"miss {MISS}: {line}")
    if args.doc:
        command = "python3 -m jinsettle.netlists " + " ".join(argv if argv is not None else sys.argv[1:])
        write_doc(args.doc, rows, costs, names, command)
        print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    from .cli import command
    sys.exit(command("netlists"))
