"""Time of each testbench run in a signoff run's folders."""

import argparse
import re
from collections import defaultdict
from pathlib import Path

from . import cells
from . import doc as docs

SPEC = cells.ROOT / "build" / "signoff" / "mdac" / "spec"
DECK = "run.sp"
LOG = "run.log"
# signoff names the run folder of mismatch sample N at a corner CORNER_sample_N
SAMPLE = re.compile(r"_sample_\d+$")
START = "<!-- cpu table start -->"
END = "<!-- cpu table end -->"


class TimeError(ValueError):
    pass


def span(folder):
    """Seconds from the writing of a run's deck to the last write of its log."""
    folder = Path(folder)
    deck, log = folder / DECK, folder / LOG
    for path in (deck, log):
        if not path.is_file():
            raise TimeError(f"{folder}: {path.name} missing, so the run has no time")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds <= 0:
        raise TimeError(f"{folder}: the log is not newer than the deck ({seconds:.3f} s)")
    return seconds


def spans(spec=SPEC):
    """{testbench label: [seconds of each run]}, with mismatch samples apart from the corners."""
    spec = Path(spec)
    if not spec.is_dir():
        raise TimeError(f"{spec}: no spec folder of a signoff run")
    found = defaultdict(list)
    for deck in sorted(spec.glob(f"*/*/{DECK}")):
        folder = deck.parent
        bench = folder.parent.name
        label = f"{bench}, mismatch samples" if SAMPLE.search(folder.name) else f"{bench}, corners"
        found[label].append(span(folder))
    if not found:
        raise TimeError(f"{spec}: no run folders")
    return dict(found)


def table(found):
    lines = ["| Testbench | Runs | Time per run (s) | Time in all (s) |", "|---|---|---|---|"]
    total = 0.0
    for label in sorted(found, key=lambda name: -sum(found[name])):
        times = found[label]
        total += sum(times)
        lines.append(f"| {label} | {len(times)} | {min(times):.0f} to {max(times):.0f} | {sum(times):.0f} |")
    lines.append(f"| all | {sum(len(times) for times in found.values())} | | {total:.0f} ({total / 60:.1f} min) |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jinsettle cputime",
                                     description="time of each testbench run in the folders of a signoff run")
    parser.add_argument("--spec", default=str(SPEC))
    parser.add_argument("--doc", help="write the table between the markers of this document")
    parser.add_argument("--commit", help="commit of the run, by default the working tree's")
    parser.add_argument("--cores", type=int, help="cores the run had, for the note above the table")
    args = parser.parse_args(argv)
    text = table(spans(args.spec))
    print(text)
    if args.doc:
        cores = f" on {args.cores} cores" if args.cores else ""
        note = (f"Written by `python3 -m jinsettle.cputime --doc {args.doc}` from the run folders of "
                f"`signoff run signoff/mdac.toml` at commit {args.commit or docs.commit()}{cores}, on the schematic.")
        docs.replace(args.doc, START, END, f"{note}\n\n{text}", TimeError)
        print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
