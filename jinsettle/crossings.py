"""MDAC testbenches at the crossings of the operating range."""

import math
import re
import time
import tomllib
from pathlib import Path
from typing import NamedTuple

from . import benches, cells, corners, measure, paths, post, shortforms, spectable, spice
from . import doc as docs
from .errors import Error

WORKDIR = cells.ROOT / "build" / "crossings"
EXTRACTED_WORKDIR = cells.ROOT / "build" / "crossings_extracted"
# the merged extracted netlist of the whole MDAC that the sign-off simulates
EXTRACTED = cells.ROOT / "build" / "merged" / "mdac.spice"
START = "<!-- crossings start -->"
END = "<!-- crossings end -->"
BENCHES = ("step", "gain", "hd3", "hd3fs", "supply", "startup")

# figures that benches/post.py reads from the files a deck writes, each by its function of the same name
POST = {"step": "settle_ns", "gain": "gain_error_pct", "hd3": "hd3_dbc", "hd3fs": "hd3_dbc"}

# copies of the start-up testbench, in the order that it prints them
STARTUP_CASES = ("from_vdd", "from_ground")

# crossings of process, supply, temperature and passives that no locked corner covers
SS_COLD = corners.Corner(**next(entry for entry in corners.SCHEMATIC_EXTRA if entry["name"] == "ss_cold"))
CROSSINGS = (
    SS_COLD,
    corners.Corner("ff_hot", "ff", 1.14, 85, "wcs", "wcs"),
    corners.Corner("ss_hot_bcs", "ss", 1.14, 85, "bcs", "bcs"),
    corners.Corner("ff_cold_wcs", "ff", 1.26, -40, "wcs", "wcs"),
)


class CrossingError(Error, ValueError):
    pass


class Row(NamedTuple):
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    at: dict

    @property
    def limit(self):
        bounds = {key: value for key, value in (("min", self.low), ("max", self.high)) if value is not None}
        return spectable.limit_text(dict(bounds, unit=self.unit))


class Case(NamedTuple):
    name: str
    value: float | None
    reason: str = ""


class Verdict(NamedTuple):
    crossing: str
    conditions: corners.Corner
    row: Row
    cases: tuple
    folder: Path | None = None

    @property
    def worst(self):
        """The case with the least margin to the row's limits, of those that give a figure."""
        return worst(self.cases, self.row.low, self.row.high)

    @property
    def misses(self):
        found = []
        for case in self.cases:
            if case.value is None:
                found.append(f"{case.name} no figure: {case.reason}")
            elif spectable.margin(case.value, self.row.low, self.row.high) < 0:
                found.append(f"{case.name} {case.value:.5g} {self.row.unit} outside {self.row.limit}")
        return found

    @property
    def met(self):
        return bool(self.cases) and not self.misses


def rows(path=corners.LIMITS):
    """The rows of the limits file that a nominal run of one of the testbenches measures, in file order."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            entries = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from None

    # skip rows of other benches, and the Monte Carlo rows, as a crossing runs the nominal testbench only
    found = []
    for entry in entries:
        bench, _, figure = str(entry.get("figure", "")).partition(".")
        if bench not in BENCHES or "samples" in entry:
            continue
        if not figure or not ({"min", "max"} & set(entry)):
            raise CrossingError(f"{path}: row {entry.get('name', '?')} lacks a figure or a limit")
        if bench in POST and figure != POST[bench]:
            raise CrossingError(f"{path}: row {entry['name']} asks for {figure}, which the {bench} testbench "
                                f"does not give")
        found.append(Row(entry["name"], bench, figure, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                         dict(entry.get("at", {}))))
    if not found:
        raise CrossingError(f"{path}: no row of the testbenches {', '.join(BENCHES)}")
    return found


def conditions(crossing, row):
    """The crossing with the conditions that the row's at sets in place of its own."""
    changed = {}
    for key, value in row.at.items():
        if key not in corners.Corner._fields or key == "name":
            raise CrossingError(f"row {row.name}: at sets {key}, which is no condition of a corner")
        changed[key] = float(value) if key in ("vdd", "temp") else str(value)
    return crossing._replace(**changed)


# a net inside a cell inside an instance of the MDAC, as a testbench probes it (x1.xota.cmfb)
INNER = re.compile(r"\b(x\w*)\.((?:x\w*\.)+)(\w+)\b", re.IGNORECASE)


def nets(netlist):
    """Lower-case names of every net that a device line of a flat netlist names."""
    found = set()
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0][0].lower() in "xmcrdlv" and not line.startswith("."):
            found.update(word.lower() for word in words[1:] if "=" not in word)
    return found


def flat_probes(text, netlist):
    """Deck text with every probe of a net inside a cell of the MDAC renamed as the extracted netlist flattens it
    (x1.xota.cmfb to x1.xota_cmfb). A renamed net that the netlist lacks raises CrossingError."""
    known = nets(netlist)

    def rename(match):
        inner = match.group(2).replace(".", "_") + match.group(3)
        if inner.lower() not in known:
            raise CrossingError(f"the extracted netlist has no net {inner}, which the testbench probes as "
                                f"{match.group(0)}")
        return f"{match.group(1)}.{inner}"

    return INNER.sub(rename, text)


def deck(crossing, bench, run_corner, options="", folder=None, extracted=None):
    """Deck text of one testbench at one crossing, with the solver options after its title. With extracted, the
    path of a flat netlist of the MDAC, the deck includes that netlist alone and probes it by its flat names."""
    where = f"crossing {crossing.name}, testbench {bench}, run folder {folder}"
    netlists = [extracted] if extracted else benches.MDAC_NETLISTS
    try:
        text = benches.prepare(f"{bench}.sp", run_corner, netlists)
    except (corners.CornerError, benches.BenchError) as error:
        raise CrossingError(f"{where}: {error}") from None
    if extracted:
        try:
            text = flat_probes(text, Path(extracted).read_text(errors="replace"))
        except CrossingError as error:
            raise CrossingError(f"{where}: {extracted}: {error}") from None
    if options:
        title, _, body = text.partition("\n")
        text = f"{title}\n.option {options}\n{body}"
    return text


def read_figures(row, folder, log):
    """[Case] of one run, in the order that its testbench prints them. A step case that does not settle
    gives no value and its reason."""
    if row.bench == "step":
        found = [Case(name, settle, reason) for name, settle, reason in post.step(folder)]
    elif row.bench in POST:
        found = [Case(row.bench, getattr(post, row.bench)(folder))]
    else:
        try:
            text = Path(log).read_text(errors="replace")
        except OSError as error:
            raise CrossingError(f"log missing: {log} ({error.strerror})") from None
        try:
            values = spice.printed(text, row.figure)
        except spice.SpiceError as error:
            raise CrossingError(f"{log}: {error}") from None
        names = STARTUP_CASES if row.bench == "startup" else (row.bench,)
        if len(values) != len(names):
            raise CrossingError(f"{len(values)} {row.figure} figures in {log} where the testbench prints "
                                f"{len(names)}")
        found = [Case(name, value) for name, value in zip(names, values)]

    # a value that is not finite is no figure
    return [case if case.value is None or math.isfinite(case.value) else Case(case.name, None, f"{case.value}")
            for case in found]


def worst(cases, low, high):
    """The case with the least margin to the limits, negative outside, of those that give a figure."""
    valued = [case for case in cases if case.value is not None]
    if not valued:
        return None
    return min(valued, key=lambda case: spectable.margin(case.value, low, high))


def run(workdir=WORKDIR, crossings=None, limits=corners.LIMITS, workers=None, extracted=None):
    """[Verdict] of every row of the testbenches at every crossing, all runs in one pool, on the schematic or,
    with extracted, on that flat netlist of the MDAC."""
    workdir = Path(workdir)
    crossings = tuple(crossings or CROSSINGS)
    spec_rows = rows(limits)
    options = shortforms.solver_options()

    # prepare every deck first, so that a corner the kit lacks stops the study before any run
    jobs, keys, index = [], [], {}
    for crossing in crossings:
        for row in spec_rows:
            run_corner = conditions(crossing, row)
            key = (crossing.name, row.bench, run_corner)
            if key not in index:
                label = f"{row.bench}_{crossing.name}" + "".join(f"_{name}{value}" for name, value in row.at.items())
                index[key] = len(jobs)
                jobs.append(spice.Job(label, deck(crossing, row.bench, run_corner, options, workdir / label,
                                                  extracted), workdir / label))
            keys.append((crossing, row, run_corner, index[key]))
    view = f"the extracted netlist {extracted}" if extracted else "the schematic"
    print(f"crossings: {len(jobs)} runs at {', '.join(crossing.name for crossing in crossings)} on {view}, "
          f"options '{options}'", flush=True)
    start = time.time()
    results = spice.run_many(jobs, workers=workers, strict=False)
    print(f"crossings: every run done in {time.time() - start:.0f} s", flush=True)

    # read each row's figures, and gather every run that stopped early
    verdicts, stopped = [], {}
    for crossing, row, run_corner, number in keys:
        result, folder = results[number], Path(jobs[number].folder)
        where = f"crossing {crossing.name}, testbench {row.bench}, run folder {folder}"
        if isinstance(result, spice.SpiceError):
            stopped[number] = f"{where}: {result}"
            continue
        try:
            cases = read_figures(row, result.folder, result.log)
        except (CrossingError, post.PostError, measure.MeasureError) as error:
            stopped[number] = f"{where}: {error}"
            continue
        verdicts.append(Verdict(crossing.name, run_corner, row, tuple(cases), folder))
    if stopped:
        lines = "\n".join(f"  {stopped[number]}" for number in sorted(stopped))
        raise CrossingError(f"{len(stopped)} of {len(jobs)} runs stopped early:\n{lines}")
    return verdicts


def conditions_text(corner):
    passives = f"res and cap {corner.res}" if corner.res == corner.cap else f"res {corner.res}, cap {corner.cap}"
    return f"{corner.process}, {corner.vdd:g} V, {corner.temp:g} °C, {passives}"


def table(verdicts):
    lines = ["| Crossing | Conditions (process, VDD, temperature, passives) | Row | Figures (all cases) | Worst | Limit "
             "| Met |", "|---|---|---|---|---|---|---|"]
    for item in verdicts:
        unit = item.row.unit
        shown = []
        for case in item.cases:
            text = f"{case.value:.5g} {unit}" if case.value is not None else f"no figure: {case.reason}"
            shown.append(text if len(item.cases) == 1 else f"{case.name} {text}")
        picked = item.worst
        worst_text = f"{picked.value:.5g} {unit}" if picked else "none"
        if picked and len(item.cases) > 1:
            worst_text += f" ({picked.name})"
        figures = "; ".join(shown).replace("|", "/")
        lines.append(f"| {item.crossing} | {conditions_text(item.conditions)} | {item.row.name} | {figures} | "
                     f"{worst_text} | {item.row.limit} | {'yes' if item.met else 'no'} |")
    return "\n".join(lines)


def main(argv=None):
    parser = docs.study_parser("crossings", "every sign-off testbench at the crossings that the locked corners "
                               "leave out", WORKDIR)
    parser.set_defaults(workdir=None)
    parser.add_argument("--extracted", nargs="?", const=str(EXTRACTED), metavar="NETLIST",
                        help=f"run on this flat extracted netlist of the MDAC (default {EXTRACTED})")
    args = parser.parse_args(argv)
    if args.workdir is None:
        args.workdir = str(EXTRACTED_WORKDIR if args.extracted else WORKDIR)
    extracted = paths.readable(args.extracted, "extracted netlist") if args.extracted else None
    verdicts = run(docs.prepare(args, START, END), extracted=extracted)
    text = table(verdicts)
    print(text)
    if args.doc:
        options = shortforms.solver_options()
        shown = f"with `.option {options}` from `[spice] options`" if options else "with no `[spice] options`"
        if extracted:
            command = f"python3 -m jinsettle.crossings --extracted {args.extracted} --doc {args.doc}"
            view = f"on the extracted block (`{args.extracted}`)"
        else:
            command = f"python3 -m jinsettle.crossings --doc {args.doc}"
            view = "on the schematic"
        docs.write(args, command, START, END,
                   f"{view}, nominal without mismatch, with the decks of `benches/` {shown}.", text, CrossingError)

    # one line per case outside its limits or without a figure
    misses = [f"crossings: {item.crossing} {item.row.name}: {miss}" for item in verdicts for miss in item.misses]
    for line in misses:
        print(line)
    return 1 if misses else 0


if __name__ == "__main__":
    from .cli import command
    raise SystemExit(command("crossings"))
