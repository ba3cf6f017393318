"""Gain figure with each clock phase tripled."""

import math
import time
from pathlib import Path
from typing import NamedTuple

from . import benches, cells, corners, measure, post, spice
from . import doc as docs
from .errors import Error

DECK = "gain.sp"
WORKDIR = cells.ROOT / "build" / "phases"
START = "<!-- phase table start -->"
END = "<!-- phase table end -->"

# A phase is complete when tripling it moves the gain error by less than this, in percent.
LIMIT = 0.01

# Each clock of the comparison and the phase widths it sets in the deck
CLOCKS = (
    ("normal", {}),
    ("p1", {"p1w": "29.75n"}),
    ("p2", {"p2w": "29.75n"}),
)


class PhaseError(Error, ValueError):
    pass


class Phases(NamedTuple):
    corner: str
    normal: float
    p1: float
    p2: float

    @property
    def p1_moved(self):
        return self.p1 - self.normal

    @property
    def p2_moved(self):
        return self.p2 - self.normal

    @property
    def p1_complete(self):
        return abs(self.p1_moved) < LIMIT

    @property
    def p2_complete(self):
        return abs(self.p2_moved) < LIMIT


def judge(corner, normal, p1, p2):
    """The gain errors of one corner in percent, refused where any is missing or not finite."""
    values = {"normal": normal, "p1": p1, "p2": p2}
    for clock, value in values.items():
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PhaseError(f"{corner}: no gain error with the {clock} clock ({value!r})")
    return Phases(corner, float(normal), float(p1), float(p2))


def figure(folder):
    """Gain error in percent of one run of the gain testbench."""
    try:
        return post.gain(folder)
    except (post.PostError, measure.MeasureError) as error:
        raise PhaseError(f"{folder}: no gain error: {error}") from None


def deck(corner, widths):
    text = benches.prepare(DECK, corners.by_name(corner), benches.MDAC_NETLISTS)
    return benches.with_params(text, **widths) if widths else text


def run(workdir=WORKDIR, corner_names=None, workers=None):
    """Run the gain testbench with the normal clock and with each phase tripled at each corner."""
    workdir = Path(workdir)
    corner_names = corner_names or corners.locked_names()
    runs = [(corner, clock, widths) for corner in corner_names for clock, widths in CLOCKS]
    jobs = [spice.Job(f"{corner}_{clock}", deck(corner, widths), workdir / f"{corner}_{clock}")
            for corner, clock, widths in runs]
    print(f"phases: {len(jobs)} runs of {DECK}", flush=True)
    start = time.time()
    results = spice.run_many(jobs, workers=workers)
    print(f"phases: every run done in {time.time() - start:.0f} s", flush=True)

    # gather the three clocks of each corner
    found = {}
    for (corner, clock, _), result in zip(runs, results):
        found[corner, clock] = figure(result.folder)
    return [judge(corner, *(found[corner, clock] for clock, _ in CLOCKS)) for corner in corner_names]


def table(phases):
    lines = ["| Corner | Normal clock (%) | P1 tripled (%) | Moved by (%) | P2 tripled (%) | Moved by (%) | Complete |",
             "|---|---|---|---|---|---|---|"]
    for item in phases:
        incomplete = [name for name, complete in (("P1", item.p1_complete), ("P2", item.p2_complete)) if not complete]
        verdict = "yes" if not incomplete else "no, " + " and ".join(incomplete)
        lines.append(f"| {item.corner} | {item.normal:.4f} | {item.p1:.4f} | {item.p1_moved:+.4f} | {item.p2:.4f} | "
                     f"{item.p2_moved:+.4f} | {verdict} |")
    return "\n".join(lines)


def misses(phases):
    """Lines naming each phase that moves the figure by LIMIT or more, at its corner."""
    found = []
    for item in phases:
        for name, moved, complete, tripled in (("p1", item.p1_moved, item.p1_complete, item.p1),
                                               ("p2", item.p2_moved, item.p2_complete, item.p2)):
            if not complete:
                found.append(f"jinsettle:miss:{name}_incomplete at {item.corner}: {item.normal:.4f} % with the normal "
                             f"clock, {tripled:.4f} % with {name.upper()} tripled ({moved:+.4f} %)")
    return found


def main(argv=None):
    parser = docs.study_parser("phases", "gain error with each clock phase tripled at the five corners", WORKDIR)
    args = parser.parse_args(argv)
    phases = run(docs.prepare(args, START, END))
    text = table(phases)
    print(text)
    if args.doc:
        docs.write(args, f"python3 -m jinsettle.phases --doc {args.doc}", START, END,
                   f"on the schematic, with `{DECK}` as the sign-off runs it and with P1 or P2 of 29.75 ns.", text,
                   PhaseError)
    found = misses(phases)
    for line in found:
        print(f"phases: {line}")
    return 1 if found else 0


if __name__ == "__main__":
    from .cli import command
    raise SystemExit(command("phases"))
