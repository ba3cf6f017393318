"""Gain error at mismatch seeds that the sign-off does not draw."""

import math
import statistics
import time
from pathlib import Path

from . import benches, cells, corners, measure, post, spice
from . import doc as docs
from .errors import Error

DECK = "gain.sp"
CORNER = "tt"
WORKDIR = cells.ROOT / "build" / "seeds"
START = "<!-- extra seeds start -->"
END = "<!-- extra seeds end -->"
ROW = "gain_error_mc"


class SeedError(Error, ValueError):
    pass


def window(path=corners.LIMITS):
    """Lower and upper limit of the Monte Carlo row of the specification, in percent."""
    try:
        low, high = corners.limits(ROW, path)
    except corners.CornerError as error:
        raise SeedError(str(error)) from None
    if low is None or high is None:
        raise SeedError(f"{path}: no row {ROW} with a min and a max")
    return float(low), float(high)


def parse(text):
    """Seeds from a list such as 7013-7024,9001."""
    seeds = []
    for part in text.split(","):
        part = part.strip()
        try:
            first, _, last = part.partition("-")
            first, last = int(first), int(last or first)
        except ValueError:
            raise SeedError(f"'{part}' is not a seed or a range of seeds") from None
        if last < first:
            raise SeedError(f"seed range {part} runs backwards")
        seeds.extend(range(first, last + 1))
    if not seeds or any(seed < 1 for seed in seeds):
        raise SeedError(f"seeds must be whole numbers of 1 or more, got '{text}'")
    if len(set(seeds)) != len(seeds):
        raise SeedError(f"a seed is given twice in '{text}'")
    return seeds


def figure(folder):
    try:
        value = post.gain(folder)
    except (post.PostError, measure.MeasureError) as error:
        raise SeedError(f"{folder}: no gain error: {error}") from None
    if not math.isfinite(value):
        raise SeedError(f"{folder}: gain error of {value}")
    return value


def run(seeds, workdir=WORKDIR, workers=None):
    """{seed: gain error in percent} of the gain testbench at tt with the kit's mismatch sections."""
    workdir = Path(workdir)
    text = benches.prepare(DECK, corners.by_name(CORNER), benches.MDAC_NETLISTS, mismatch=True)
    jobs = [spice.Job(f"seed_{seed}", text, workdir / f"seed_{seed}", seed=seed) for seed in seeds]
    print(f"seeds: {len(jobs)} runs of {DECK} at {CORNER} with mismatch", flush=True)
    start = time.time()
    results = spice.run_many(jobs, workers=workers)
    print(f"seeds: every run done in {time.time() - start:.0f} s", flush=True)
    return {seed: figure(result.folder) for seed, result in zip(seeds, results)}


def outside(found, limits):
    """Seeds whose gain error lies outside the Monte Carlo row, worst first."""
    low, high = limits
    return sorted((seed for seed, value in found.items() if not low <= value <= high),
                  key=lambda seed: -max(low - found[seed], found[seed] - high))


def table(found, limits):
    low, high = limits
    lines = [f"| Seed | Gain error (%) | Within {low:g} % to {high:g} % |", "|---|---|---|"]
    for seed, value in found.items():
        lines.append(f"| {seed} | {value:.4f} | {'yes' if low <= value <= high else 'no'} |")
    values = list(found.values())
    if len(values) > 1:
        lines.append(f"| mean and sigma | {statistics.fmean(values):.4f} and {statistics.stdev(values):.4f} | |")
    return "\n".join(lines)


def main(argv=None):
    parser = docs.study_parser("seeds", "gain error of the gain testbench at tt for mismatch seeds that the sign-off "
                               "does not draw", WORKDIR)
    parser.add_argument("--seeds", required=True, help="seeds and ranges, such as 7013-7024")
    args = parser.parse_args(argv)
    seeds = parse(args.seeds)
    limits = window()
    found = run(seeds, docs.prepare(args, START, END))
    text = table(found, limits)
    print(text)
    if args.doc:
        docs.write(args, f"python3 -m jinsettle.seeds --seeds {args.seeds} --doc {args.doc}", START, END,
                   f"on the schematic, with `{DECK}` at {CORNER} and the kit's mismatch sections.", text, SeedError)
    worst = outside(found, limits)
    if worst:
        print("seeds: outside the Monte Carlo row: " + ", ".join(f"{seed} ({found[seed]:.4f} %)" for seed in worst))
    return 0


if __name__ == "__main__":
    from .cli import command
    raise SystemExit(command("seeds"))
