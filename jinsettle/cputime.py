"""Time of each testbench run in a signoff run's folders."""

import argparse
import json
import re
from collections import defaultdict
from pathlib import Path

from . import cells, paths
from . import doc as docs
from .errors import Error

SPEC = cells.ROOT / "build" / "signoff" / "mdac" / "spec"
REPORT = "report.json"
DECK = "run.sp"
LOG = "run.log"
# The spans must add up to the spec check's wall time times the cores within
# this fraction, and no run of the MDAC takes under a second.
AGREEMENT = 0.25
SHORTEST = 1.0
# signoff names the run folder of mismatch sample N at a corner CORNER_sample_N
SAMPLE = re.compile(r"_sample_\d+$")
START = "<!-- cpu table start -->"
END = "<!-- cpu table end -->"


class TimeError(Error, ValueError):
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


def wall_time(report):
    """Seconds of wall time of the spec check in a signoff run's report.json."""
    report = Path(report)
    try:
        data = json.loads(report.read_text())
    except OSError:
        raise TimeError(f"{report}: report of the signoff run missing") from None
    except json.JSONDecodeError as error:
        raise TimeError(f"{report}: not JSON ({error})") from None
    try:
        seconds = float(data["checks"]["spec"]["seconds"])
    except (KeyError, TypeError, ValueError):
        raise TimeError(f"{report}: no wall time of the spec check") from None
    if not seconds > 0:
        raise TimeError(f"{report}: spec check wall time of {seconds} s")
    return seconds


def hold(found, wall, cores):
    """Refuse spans that cannot be the runs' times: a run under SHORTEST seconds, or a sum that differs from
    the wall time times the cores by more than AGREEMENT. Returns the sum and its relative difference."""
    if cores < 1:
        raise TimeError(f"{cores} cores")
    short = [(label, seconds) for label, times in found.items() for seconds in times if seconds < SHORTEST]
    if short:
        label, seconds = min(short, key=lambda item: item[1])
        raise TimeError(f"{len(short)} runs took under {SHORTEST:g} s, such as one of {label} in {seconds:.3f} s, "
                        "so the folders do not hold the runs' own times")
    total = sum(sum(times) for times in found.values())
    available = wall * cores
    difference = (total - available) / available
    if abs(difference) > AGREEMENT:
        raise TimeError(f"the runs add up to {total:.0f} s against {available:.0f} s of wall time on {cores} cores "
                        f"({100 * difference:+.1f} %, more than {100 * AGREEMENT:.0f} % apart)")
    return total, difference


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
    parser.add_argument("--report", help="report.json of the run, by default the one beside the spec folder")
    parser.add_argument("--cores", type=int, required=True, help="cores the signoff run had")
    parser.add_argument("--doc", help="write the table between the markers of this document")
    parser.add_argument("--commit", help="commit of the run, by default the working tree's")
    parser.add_argument("--extracted", action="store_true", help="the run judged the extracted block")
    args = parser.parse_args(argv)
    report = Path(args.report) if args.report else Path(args.spec).parent / REPORT
    if args.doc:
        paths.document(args.doc, START, END)
    found = spans(args.spec)
    wall = wall_time(report)
    total, difference = hold(found, wall, args.cores)
    text = table(found)
    print(text)
    print(f"cputime: {total:.0f} s in the runs against {wall:.1f} s of wall time on {args.cores} cores "
          f"({100 * difference:+.1f} %)")
    if args.doc:
        option = " --extracted" if args.extracted else ""
        note = (f"Written by `python3 -m jinsettle.cputime --cores {args.cores} --doc {args.doc}{option}` from the run folders "
                f"of `signoff run signoff/mdac.toml` at commit {args.commit or docs.commit()} on {args.cores} cores, "
                f"{'on the extracted block' if args.extracted else 'on the schematic'}. The runs add up to {total:.0f} s against {wall:.0f} s of wall time of the spec "
                f"check times {args.cores} cores ({100 * difference:+.1f} %).")
        docs.replace(args.doc, START, END, f"{note}\n\n{text}", TimeError)
        print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    from .cli import command
    raise SystemExit(command("cputime"))
