"""Short forms of the MDAC testbenches held to their long forms."""

import math
import time
import tomllib
from pathlib import Path
from typing import NamedTuple

from . import benches, cells, corners, measure, post, spice
from . import doc as docs
from .errors import Error

WORKDIR = cells.ROOT / "build" / "shortforms"
START = "<!-- short forms start -->"
END = "<!-- short forms end -->"
WARM_START = "<!-- warm-up start -->"
WARM_END = "<!-- warm-up end -->"


class ShortFormError(Error, ValueError):
    pass


class Tolerance(NamedTuple):
    figure: str
    limit: float
    unit: str
    relative: bool = False


# Each short form must give its long form's figures within these.
TOLERANCES = {
    "step": Tolerance("settle_ns", 0.1, "ns"),
    "gain": Tolerance("gain_error_pct", 0.01, "%"),
    "hd3": Tolerance("hd3_dbc", 1.5, "dB"),
    "hd3fs": Tolerance("hd3_dbc", 1.5, "dB"),
    "supply": Tolerance("idd_ma", 0.5, "%", relative=True),
    "startup": Tolerance("cm_error_mv", 2.0, "mV"),
}

# One more warm conversion may move a figure by no more than these: a fifth
# of the short-form tolerance, and 0.002 % for the gain testbench.
WARM_LIMITS = {
    "step": Tolerance("settle_ns", 0.02, "ns"),
    "gain": Tolerance("gain_error_pct", 0.002, "%"),
    "hd3": Tolerance("hd3_dbc", 0.3, "dB"),
    "hd3fs": Tolerance("hd3_dbc", 0.3, "dB"),
    "supply": Tolerance("idd_ma", 0.1, "%", relative=True),
}

# Decks run once more with one more warm conversion at each corner of the
# comparison. The start-up testbench measures the start itself, so it has none.
WARM_RUNS = (
    ("gain", "gain.sp"),
    ("gain", "long/gain.sp"),
    ("step", "step.sp"),
    ("hd3", "hd3.sp"),
    ("hd3fs", "hd3fs.sp"),
    ("supply", "supply.sp"),
)

# Figures that each testbench prints, one per case, and their unit
COUNTS = {"step": 4, "gain": 1, "hd3": 1, "hd3fs": 1, "supply": 1, "startup": 2}
UNITS = {"step": "ns", "gain": "%", "hd3": "dBc", "hd3fs": "dBc", "supply": "mA", "startup": "mV"}


# Short forms beside the long ones in benches/long/: those in use, and those
# tried and not taken, which the comparison keeps running.
FORMS = (
    ("step", "step.sp"),
    ("gain", "gain.sp"),
    ("hd3", "hd3.sp"),
    ("hd3", "tried/hd3_16.sp"),
    ("hd3fs", "hd3fs.sp"),
    ("hd3fs", "tried/hd3fs_16.sp"),
    ("hd3fs", "tried/hd3fs_13.sp"),
    ("supply", "supply.sp"),
    ("startup", "startup.sp"),
)


class Comparison(NamedTuple):
    bench: str
    form: str
    corner: str
    long: tuple
    short: tuple
    case: int
    difference: float
    within: bool

    @property
    def in_use(self):
        return "/" not in self.form


class Warming(NamedTuple):
    bench: str
    form: str
    corner: str
    warm: int
    before: tuple
    after: tuple
    case: int
    difference: float
    within: bool


def figures(bench, folder, log_text):
    """The figures of one run, in the order that its testbench prints them."""
    if bench not in TOLERANCES:
        raise ShortFormError(f"no testbench named {bench}")
    try:
        values = _figures(bench, folder, log_text)
    except (post.PostError, measure.MeasureError) as error:
        raise ShortFormError(f"{folder}: no {bench} figure: {error}") from None
    if len(values) != COUNTS[bench]:
        raise ShortFormError(f"{folder}: {len(values)} {bench} figures where the testbench prints {COUNTS[bench]}")
    if not all(math.isfinite(value) for value in values):
        raise ShortFormError(f"{folder}: {bench} figures {values} are not all finite")
    return values


def _figures(bench, folder, log_text):
    if bench == "step":
        found = post.step(folder)
        missing = [f"{name}: {reason}" for name, settle, reason in found if settle is None]
        if missing:
            raise ShortFormError(f"{folder}: no settling figure for " + "; ".join(missing))
        values = [settle for _, settle, _ in found]
    elif bench == "gain":
        values = [post.gain(folder)]
    elif bench == "hd3":
        values = [post.hd3(folder)]
    elif bench == "hd3fs":
        values = [post.hd3fs(folder)]
    else:
        try:
            values = spice.printed(log_text, TOLERANCES[bench].figure)
        except spice.SpiceError as error:
            raise ShortFormError(f"{folder}: {error}") from None
    return values


def _largest(bench, corner, tolerance, reference, values, words):
    """Index and value of the largest difference of values from reference, relative where the tolerance is."""
    if len(reference) != len(values) or not reference:
        raise ShortFormError(f"{bench} at {corner}: {len(reference)} {words[0]} against {len(values)} {words[1]}")
    differences = []
    for first, second in zip(reference, values):
        if not (math.isfinite(first) and math.isfinite(second)):
            raise ShortFormError(f"{bench} at {corner}: undecided figure {first} or {second}")
        if tolerance.relative:
            if first == 0:
                raise ShortFormError(f"{bench} at {corner}: a figure of 0 has no relative difference")
            differences.append(100.0 * (second - first) / abs(first))
        else:
            differences.append(second - first)
    case = max(range(len(differences)), key=lambda index: abs(differences[index]))
    return case, differences[case]


def compare(bench, corner, long_values, short_values, form=None):
    """The case whose short figure lies farthest from its long one, and whether every case lies within tolerance."""
    tolerance = TOLERANCES[bench]
    case, difference = _largest(bench, corner, tolerance, long_values, short_values, ("long figures", "short"))
    return Comparison(bench, form or f"{bench}.sp", corner, tuple(long_values), tuple(short_values), case,
                      difference, abs(difference) <= tolerance.limit)


def converge(bench, corner, warm, before, after, form=None):
    """The case that one more warm conversion moves most, and whether every case moves by less than the limit."""
    if bench not in WARM_LIMITS:
        raise ShortFormError(f"no warm-up limit for the {bench} testbench")
    limit = WARM_LIMITS[bench]
    words = (f"figures with {warm} warm conversions", f"with {warm + 1}")
    case, difference = _largest(bench, corner, limit, before, after, words)
    return Warming(bench, form or f"{bench}.sp", corner, warm, tuple(before), tuple(after), case, difference,
                   abs(difference) < limit.limit)


def solver_options(config=cells.ROOT / "signoff" / "mdac.toml"):
    """The [spice] options of the sign-off configuration, which signoff puts in every deck it runs."""
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ShortFormError(f"{config}: {error}") from None
    return str(data.get("spice", {}).get("options", "")).strip()


def warm(name):
    """The count of warm conversions that a testbench form runs before it measures."""
    _, text = benches.read(name)
    value = benches.param(text, "warm")
    try:
        count = int(value)
    except ValueError:
        raise ShortFormError(f"{name}: warm={value} is not a whole count") from None
    if count < 0:
        raise ShortFormError(f"{name}: warm={count} is negative")
    return count


def deck(name, corner, options="", extra_warm=0):
    """Deck text of a testbench form under benches/ at one corner, with options after its title."""
    text = benches.prepare(name, corners.by_name(corner), benches.MDAC_NETLISTS)
    if extra_warm:
        text = benches.with_params(text, warm=warm(name) + extra_warm)
    if options:
        title, _, body = text.partition("\n")
        text = f"{title}\n.option {options}\n{body}"
    return text


def run(workdir=WORKDIR, forms=FORMS, corner_names=None, warm_runs=WARM_RUNS, workers=None):
    """Run the long form and each short form at each corner in one pool and compare them, and run each
    deck of warm_runs with one more warm conversion at each corner and compare it with itself."""
    workdir = Path(workdir)
    corner_names = tuple(corner_names or corners.locked_names())
    options = solver_options()
    decks = sorted({(bench, f"long/{bench}.sp") for bench, _ in forms} | set(forms))
    runs = [(bench, name, corner, 0) for bench, name in decks for corner in corner_names]
    runs += [(bench, name, corner, 1) for bench, name in warm_runs for corner in corner_names]

    # add the [spice] options of the sign-off to the short forms only, as the long forms ran without any
    jobs = []
    for bench, name, corner, extra in runs:
        label = f"{name.removesuffix('.sp').replace('/', '_')}_{corner}" + ("_warm_plus_1" if extra else "")
        added = "" if name.startswith("long/") else options
        jobs.append(spice.Job(label, deck(name, corner, added, extra), workdir / label))
    print(f"shortforms: {len(jobs)} runs, options added to the short forms: '{options}'", flush=True)
    start = time.time()
    results = spice.run_many(jobs, workers=workers)
    print(f"shortforms: every run done in {time.time() - start:.0f} s", flush=True)

    # read each run's figures
    found = {}
    for (bench, name, corner, extra), result in zip(runs, results):
        found[name, corner, extra] = figures(bench, result.folder, result.log.read_text(errors="replace"))
    comparisons = [compare(bench, corner, found[f"long/{bench}.sp", corner, 0], found[name, corner, 0], name)
                   for bench, name in forms for corner in corner_names]
    warmings = [converge(bench, corner, warm(name), found[name, corner, 0], found[name, corner, 1], name)
                for bench, name in warm_runs for corner in corner_names]
    return comparisons, warmings


def table(comparisons):
    lines = ["| Testbench | Deck | Corner | Long form | Short form | Largest difference | Tolerance | Within |",
             "|---|---|---|---|---|---|---|---|"]
    for item in comparisons:
        tolerance = TOLERANCES[item.bench]
        unit = tolerance.unit
        figure_unit = UNITS[item.bench]
        long_text = ", ".join(f"{value:.5g}" for value in item.long)
        short_text = ", ".join(f"{value:.5g}" for value in item.short)
        lines.append(f"| {item.bench} | `{item.form}` | {item.corner} | {long_text} {figure_unit} | {short_text} {figure_unit} | "
                     f"{item.difference:+.3g} {unit} | {tolerance.limit:g} {unit} | {'yes' if item.within else 'no'} |")
    return "\n".join(lines)


def warm_table(warmings):
    lines = ["| Testbench | Deck | Corner | Warm conversions | Figure | With one more | Largest difference | Limit | Within |",
             "|---|---|---|---|---|---|---|---|---|"]
    for item in warmings:
        limit = WARM_LIMITS[item.bench]
        figure_unit = UNITS[item.bench]
        before = ", ".join(f"{value:.5g}" for value in item.before)
        after = ", ".join(f"{value:.5g}" for value in item.after)
        lines.append(f"| {item.bench} | `{item.form}` | {item.corner} | {item.warm} | {before} {figure_unit} | "
                     f"{after} {figure_unit} | {item.difference:+.3g} {limit.unit} | {limit.limit:g} {limit.unit} | "
                     f"{'yes' if item.within else 'no'} |")
    return "\n".join(lines)


def write(doc, text, commit, options, start=START, end=END):
    shown = (f"with `.option {options}` from `[spice] options` in the short forms" if options
             else "with no `[spice] options` in the sign-off configuration")
    block = (f"Written by `python3 -m jinsettle.shortforms --doc {doc}` at commit {commit}, "
             f"on the schematic, {shown}.\n\n{text}")
    docs.replace(doc, start, end, block, ShortFormError)


def main(argv=None):
    parser = docs.study_parser("shortforms", "run the long and short forms of the MDAC testbenches and compare them",
                               WORKDIR)
    args = parser.parse_args(argv)
    comparisons, warmings = run(docs.prepare(args, START, END, WARM_START, WARM_END))
    text = table(comparisons)
    warm_text = warm_table(warmings)
    print(text)
    print()
    print(warm_text)
    if args.doc:
        commit = args.commit or docs.commit()
        write(args.doc, text, commit, solver_options())
        write(args.doc, warm_text, commit, solver_options(), WARM_START, WARM_END)
        print(f"wrote {args.doc}")
    tried = [f"{item.form} at {item.corner}" for item in comparisons if not item.within and not item.in_use]
    if tried:
        print("shortforms: tried forms outside tolerance, not in use: " + ", ".join(tried))
    refused = [f"{item.form} at {item.corner}" for item in comparisons if not item.within and item.in_use]
    if refused:
        print("shortforms: forms in use outside tolerance: " + ", ".join(refused))
    unsettled = [f"{item.form} at {item.corner}" for item in warmings if not item.within]
    if unsettled:
        print("shortforms: one more warm conversion moves the figure past its limit: " + ", ".join(unsettled))
    return 1 if refused or unsettled else 0


if __name__ == "__main__":
    from .cli import command
    raise SystemExit(command("shortforms"))
