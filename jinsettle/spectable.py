"""Corner table of the specification rows from a signoff run."""

import argparse
import csv
import math
import tomllib
from collections import defaultdict
from pathlib import Path

from . import cells, corners, paths
from . import doc as docs
from .errors import Error

LIMITS = cells.ROOT / "signoff" / "mdac.limits.toml"
VALUES = cells.ROOT / "build" / "signoff" / "mdac" / "spec" / "values.csv"
START = "<!-- spec table start -->"
END = "<!-- spec table end -->"


class TableError(Error, ValueError):
    pass


def rows(path=LIMITS):
    with open(path, "rb") as handle:
        return [row for row in tomllib.load(handle).get("spec", []) if not row.get("stretch")]


def read_values(path=VALUES):
    """{(row, where): [value, ...]} from the values.csv of a signoff run."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: values of the signoff run missing")
    found = defaultdict(list)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no row, where and value columns")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: line {number} has no number: {record['value']!r}") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: line {number} holds {record['value']}")
            found[record["row"], record["where"].split(" vdd=")[0]].append(value)
    if not found:
        raise TableError(f"{path}: no values")
    return dict(found)


def margin(value, low, high):
    """Distance from value to the nearer limit, negative outside."""
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    if not distances:
        raise TableError("a row without a limit has no margin")
    return min(distances)


def worst(values, low, high):
    """The value with the least margin to the limits."""
    if not values:
        raise TableError("no values to choose from")
    return min(values, key=lambda value: margin(value, low, high))


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def table(values, spec_rows, corner_names):
    """Markdown table: the worst value of each row at each corner, and whether every corner meets it."""
    lines = ["| Row | Limit | " + " | ".join(corner_names) + " | Met |", "|---" * (len(corner_names) + 3) + "|"]
    for row in spec_rows:
        low, high = row.get("min"), row.get("max")
        if "samples" in row:
            cells_text = []
            for name in corner_names:
                found = values.get((row["name"], f"{name}, {row.get('statistic', 'all')} of {row['samples']} samples"))
                cells_text.append(" to ".join(f"{value:g}" for value in sorted(found)) if found else "")
            picked = [value for name in corner_names for value in
                      values.get((row["name"], f"{name}, {row.get('statistic', 'all')} of {row['samples']} samples"), [])]
        else:
            cells_text, picked = [], []
            for name in corner_names:
                found = values.get((row["name"], name))
                if found:
                    value = worst(found, low, high)
                    picked.append(value)
                    cells_text.append(f"{value:g}")
                else:
                    cells_text.append("")
        if picked:
            met = "yes" if all(margin(value, low, high) >= 0 for value in picked) else "no"
        else:
            met = "not measured"
        lines.append(f"| {row.get('about', row['name'])} | {limit_text(row)} | " + " | ".join(cells_text) + f" | {met} |")
    return "\n".join(lines)


def write(doc, text, commit, extracted=False):
    option = " --extracted" if extracted else ""
    view = "on the extracted block" if extracted else "on the schematic"
    block = (f"Written by `python3 -m jinsettle.spectable --doc {doc}{option}` from the values of "
             f"`signoff run signoff/mdac.toml` at commit {commit}, {view}.\n\n{text}")
    docs.replace(doc, START, END, block, TableError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jinsettle spectable", description="corner table of a signoff run")
    parser.add_argument("--values", default=str(VALUES))
    parser.add_argument("--doc", help="write the table between the markers of this document")
    parser.add_argument("--commit", help="commit of the run, by default the working tree's")
    parser.add_argument("--extracted", action="store_true", help="the run judged the extracted block")
    args = parser.parse_args(argv)
    if args.doc:
        paths.document(args.doc, START, END)
    names = corners.locked_names()
    text = table(read_values(args.values), rows(), names)
    print(text)
    if args.doc:
        write(args.doc, text, args.commit or docs.commit(), args.extracted)
        print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    from .cli import command
    raise SystemExit(command("spectable"))
