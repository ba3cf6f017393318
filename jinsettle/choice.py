"""Full-scale HD3 of the MDAC with each input switch and summing-node switch."""

import copy
import math
import time
from pathlib import Path
from typing import NamedTuple

from . import benches, cells, corners, measure, post, spice
from . import doc as docs
from .errors import Error

DECK = "hd3fs.sp"
WORKDIR = cells.ROOT / "build" / "choice"
START = "<!-- switch choice start -->"
END = "<!-- switch choice end -->"
ROW = "hd3_full_scale"

# Each variant: its name, the input switch, and the width of the summing-node switch in um.
# The summing-node switch keeps its length and finger width.
VARIANTS = (
    ("transmission gate, 4 µm reset", "transmission_gate", 4.0),
    ("transmission gate, 16 µm reset", "transmission_gate", 16.0),
    ("bootstrapped, 4 µm reset", "bootstrapped", 4.0),
    ("bootstrapped, 16 µm reset", "bootstrapped", 16.0),
)


class ChoiceError(Error, ValueError):
    pass


class Result(NamedTuple):
    variant: str
    corner: str
    hd3_dbc: float


def sizing_for(sizing, input_switch, top_width):
    """A copy of the sizing with the given input switch and summing-node switch width."""
    found = copy.deepcopy(sizing)
    try:
        mdac = found["mdac"]
        top = mdac["device"]["top"]
    except KeyError as missing:
        raise ChoiceError(f"the sizing has no {missing}") from None
    fingers = top["w"] / top["ng"]
    if not top_width > 0 or abs(top_width / fingers - round(top_width / fingers)) > 1e-9:
        raise ChoiceError(f"a summing-node switch of {top_width} um is not a whole number of {fingers} um fingers")
    mdac["input_switch"] = input_switch
    mdac["device"]["top"] = dict(top, w=top_width, ng=int(round(top_width / fingers)))
    return found


def figure(folder):
    try:
        value = post.hd3fs(folder)
    except (post.PostError, measure.MeasureError) as error:
        raise ChoiceError(f"{folder}: no HD3: {error}") from None
    if not math.isfinite(value):
        raise ChoiceError(f"{folder}: HD3 of {value}")
    return value


def run(workdir=WORKDIR, corner_names=None, sizing_path=cells.SIZING, workers=None):
    """[Result] of the full-scale HD3 testbench for every variant at each corner."""
    workdir = Path(workdir)
    sizing_path = Path(sizing_path)
    sizing = cells.load_sizing(sizing_path)
    corner_names = corner_names or corners.locked_names()
    shared = benches.MDAC_NETLISTS[:2]
    jobs, keys = [], []
    for index, (name, input_switch, top_width) in enumerate(VARIANTS):
        path = workdir / "netlists" / f"mdac_{index}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(cells.render("mdac", sizing_path, sizing_for(sizing, input_switch, top_width)))
        for corner in corner_names:
            text = benches.prepare(DECK, corners.by_name(corner), shared + [path])
            jobs.append(spice.Job(f"{index}_{corner}", text, workdir / f"variant{index}_{corner}"))
            keys.append((name, corner))
    print(f"choice: {len(jobs)} runs of {DECK}", flush=True)
    start = time.time()
    results = spice.run_many(jobs, workers=workers)
    print(f"choice: every run done in {time.time() - start:.0f} s", flush=True)
    return [Result(name, corner, figure(result.folder)) for (name, corner), result in zip(keys, results)]


def worst(found, variant):
    """The result of one variant with the highest HD3."""
    items = [item for item in found if item.variant == variant]
    if not items:
        raise ChoiceError(f"no result of variant {variant}")
    return max(items, key=lambda item: item.hd3_dbc)


def table(found, limit):
    corner_names = list(dict.fromkeys(item.corner for item in found))
    by_key = {(item.variant, item.corner): item.hd3_dbc for item in found}
    lines = ["| Input switch, summing-node switch | " + " | ".join(corner_names) + " | Meets the row |",
             "|---|" + "---|" * (len(corner_names) + 1)]
    for name, _, _ in VARIANTS:
        if not any(item.variant == name for item in found):
            continue
        values = [by_key[name, corner] for corner in corner_names]
        verdict = "yes" if worst(found, name).hd3_dbc <= limit else f"no, {worst(found, name).corner}"
        lines.append(f"| {name} | " + " | ".join(f"{value:.1f}" for value in values) + f" | {verdict} |")
    return "\n".join(lines)


def main(argv=None):
    parser = docs.study_parser("choice", "full-scale HD3 with each input and summing-node switch at the five corners",
                               WORKDIR)
    args = parser.parse_args(argv)
    _, limit = corners.limits(ROW)
    found = run(docs.prepare(args, START, END))
    text = table(found, limit)
    print(text)
    if args.doc:
        docs.write(args, f"python3 -m jinsettle.choice --doc {args.doc}", START, END,
                   f"with `{DECK}` as the sign-off runs it, HD3 in dBc against {limit:g} dBc.", text, ChoiceError)
    return 0


if __name__ == "__main__":
    from .cli import command
    raise SystemExit(command("choice"))
