"""MDAC settling against the feedback switch's resistance."""

import copy
import math
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import benches, cells, corners, measure, paths, post, spice, switches, twostage
from . import doc as docs
from .errors import Error

DECK = "step.sp"
WORKDIR = cells.ROOT / "build" / "rfsweep"
START = "<!-- rf sweep start -->"
END = "<!-- rf sweep end -->"
MODEL_START = "<!-- two-stage fit start -->"
MODEL_END = "<!-- two-stage fit end -->"
CORNERS = ("tt", "ss_hot")

# The widths put the switch's resistance at mid-swing at tt from LOW to HIGH times the
# reference's r_f_opt there, on a geometric grid of POINTS. A first run from 0.2 found the
# least settling at tt at its widest switch, so the range starts at 0.1.
LOW = 0.1
HIGH = 3.0
POINTS = 13
# least NMOS width of the kit, and the grid that widths are rounded to, in um
LEAST_WIDTH = 0.15
WIDTH_GRID = 0.01

# A prediction, or the switch in use, lies this far from the transistor-level optimum at most.
MARK = 0.20
MISS = "jinsettle:miss:two_stage_optimum"
# reason of the cases of a step run that ngspice did not finish
RUN_FAILED = "run failed"


class SweepError(Error, ValueError):
    pass


class Case(NamedTuple):
    name: str
    settle_ns: float | None
    reason: str = ""


class Point(NamedTuple):
    width: float
    corner: str
    r_f: float
    cases: tuple

    @property
    def worst(self):
        """The slowest case in ns, or None where any case gives no figure."""
        if not self.cases or any(case.settle_ns is None for case in self.cases):
            return None
        return max(case.settle_ns for case in self.cases)

    @property
    def slowest(self):
        return max(self.cases, key=lambda case: case.settle_ns) if self.worst is not None else None


class Optimum(NamedTuple):
    corner: str
    r_f: float
    settle_ns: float
    nearest: Point


def widths(width, r_now, r_f_opt, low=LOW, high=HIGH, count=POINTS):
    """Widths of the switch in um that put its resistance from low to high times r_f_opt, widest first.

    The resistance is taken to scale as 1 / width from r_now at width."""
    for name, value in (("width", width), ("resistance", r_now), ("r_f_opt", r_f_opt)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SweepError(f"{name} must be positive and finite, got {value!r}")
    if not 0 < low < high or count < 3:
        raise SweepError(f"the sweep needs 0 < low < high and three points or more, got {low}, {high}, {count}")
    found = []
    for factor in np.geomspace(low, high, count):
        value = max(LEAST_WIDTH, round(width * r_now / (factor * r_f_opt) / WIDTH_GRID) * WIDTH_GRID)
        found.append(round(value, 3))
    if len(set(found)) != len(found):
        raise SweepError(f"two points of the sweep round to one width: {found}")
    return found


def resized(sizing, device, width):
    """A copy of the loaded sizing with one MDAC device at a new width."""
    sizing = copy.deepcopy(sizing)
    try:
        entry = sizing["mdac"]["device"][device]
    except KeyError:
        raise SweepError(f"the sizing has no mdac device '{device}'") from None
    entry["w"] = float(width)
    return sizing


def cases(found):
    """Cases of one step run from benches/post.py, refused where there are none."""
    if not found:
        raise SweepError("the step testbench gave no cases")
    return tuple(Case(name, value, reason) for name, value, reason in found)


def optimum(points):
    """The least settling of one corner's points, refined by a parabola in log r_f through it and its neighbours.

    A point without a figure is never taken. The least must have a point with a
    figure on either side, or the range of the sweep must grow."""
    if not points:
        raise SweepError("no sweep points")
    corner_names = {point.corner for point in points}
    if len(corner_names) != 1:
        raise SweepError(f"the points come from {len(corner_names)} corners, where one is needed")
    corner = points[0].corner
    ordered = sorted(points, key=lambda point: point.r_f)
    if len({point.r_f for point in ordered}) != len(ordered):
        raise SweepError(f"{corner}: two points have the same r_f")
    timed = [point for point in ordered if point.worst is not None]
    if len(timed) < 3:
        raise SweepError(f"{corner}: {len(timed)} points give a figure, where three are needed")
    index = min(range(len(ordered)), key=lambda k: math.inf if ordered[k].worst is None else ordered[k].worst)
    best = ordered[index]
    if index == 0 or index == len(ordered) - 1:
        end = "lowest" if index == 0 else "highest"
        raise SweepError(f"{corner}: the least settling, {best.worst:.3f} ns, lies at the {end} r_f of the sweep "
                         f"({best.r_f:.1f} ohm), so the range must grow")
    before, after = ordered[index - 1], ordered[index + 1]
    if before.worst is None or after.worst is None:
        raise SweepError(f"{corner}: a neighbour of the least settling at {best.r_f:.1f} ohm gives no figure")

    # vertex of the parabola through the three points in log r_f
    x = np.log([before.r_f, best.r_f, after.r_f])
    y = np.array([before.worst, best.worst, after.worst])
    a, b, c = np.polyfit(x, y, 2)
    vertex = float(np.clip(-b / (2 * a), x[0], x[2]))
    return Optimum(corner, float(math.exp(vertex)), float(np.polyval([a, b, c], vertex)), best)


def distance(value, reference):
    return value / reference - 1


def percent(fraction, digits=0):
    return f"{fraction * 100:+.{digits}f} %"


# runs

def switch_at_middle(folder, corner, sizing_path, sizing):
    """On-resistance of the boosted feedback switch at mid-swing from its sweep at one corner, and r_s,unit there."""
    folder = Path(folder)
    paths = switches.netlists(folder / "netlists", sizing_path, sizing)
    jobs = [spice.Job(f"{corner} boosted", switches.boot_deck(corners.by_name(corner), paths, "feedback_boot"),
                      folder / "boot")]
    figures = [f"{prefix}_{switch}" for switch in switches.PLAIN for prefix in ("mid", "gds")]
    jobs.append(spice.Job(f"{corner} plain", switches.plain_deck(corners.by_name(corner), paths), folder / "plain",
                          figures))
    boot, plain = spice.run_many(jobs, workers=2)
    vrefp = next(item for item in switches.read_plain(plain.folder, corner) if item.switch == "vrefp")
    return (*middle_of(boot.folder, corner), vrefp.high)


def middle_of(folder, corner):
    """(resistance, level) of the boosted feedback switch's sweep at the middle of its range."""
    sweep, _, _ = switches.read_boot(folder, corner, "feedback_boot")
    middle = switches.POINTS // 2
    return float(sweep.ohms[middle]), float(sweep.levels[middle])


def run(workdir, sizing_path=cells.SIZING, corner_names=CORNERS, low=LOW, high=HIGH, count=POINTS, workers=None):
    """Run the sweep: (points by corner, switches.one_stage at each corner, the switch in use at each corner, widths)."""
    workdir = Path(workdir)
    sizing = cells.load_sizing(sizing_path)
    c_u = cells.cmim_capacitance(cells.caps_context(sizing, sizing_path)["side"])
    device = "fbb"
    if cells.mdac_context(sizing, sizing_path)["feedback_switch"] != "bootstrapped":
        raise SweepError(f"{sizing_path}: the sweep resizes the bootstrapped feedback switch, which is not in use")
    width_now = float(sizing["mdac"]["device"][device]["w"])

    # the switch in use, and r_s, r_f_opt and the one-stage model's optimum at each corner
    in_use, references = {}, {}
    for corner in corner_names:
        r_f, level, r_vrefp = switch_at_middle(workdir / f"in_use_{corner}", corner, sizing_path, sizing)
        in_use[corner] = (width_now, r_f, level)
        references[corner] = switches.one_stage(corner, r_vrefp, c_u)
    widths_um = widths(width_now, in_use[corner_names[0]][1], references[corner_names[0]][1], low, high, count)
    print(f"rfsweep: widths {', '.join(f'{w:g}' for w in widths_um)} um at {', '.join(corner_names)}", flush=True)

    # switch sweeps and step runs of every width at every corner
    switch_jobs, step_jobs, keys = [], [], []
    for width in widths_um:
        changed = resized(sizing, device, width)
        folder = workdir / f"w{width:g}"
        paths = switches.netlists(folder / "netlists", sizing_path, changed)
        for corner in corner_names:
            conditions = corners.by_name(corner)
            switch_jobs.append(spice.Job(f"switch w={width:g} {corner}",
                                         switches.boot_deck(conditions, paths, "feedback_boot"),
                                         folder / f"switch_{corner}"))
            text = benches.prepare(DECK, conditions, [paths["mdac_ota"], paths["mdac_caps"], paths["mdac"]])
            step_jobs.append(spice.Job(f"step w={width:g} {corner}", text, folder / f"step_{corner}"))
            keys.append((width, corner))
    print(f"rfsweep: {len(switch_jobs)} switch sweeps and {len(step_jobs)} runs of {DECK}", flush=True)
    start = time.time()
    switch_runs = spice.run_many(switch_jobs, workers=workers)
    step_runs = spice.run_many(step_jobs, workers=workers, strict=False)
    print(f"rfsweep: every run done in {time.time() - start:.0f} s", flush=True)

    points = {corner: [] for corner in corner_names}
    for (width, corner), switch_run, step_run in zip(keys, switch_runs, step_runs):
        r_f, _ = middle_of(switch_run.folder, corner)
        if isinstance(step_run, Exception):
            found = (Case(name, None, f"{RUN_FAILED}: {step_run}") for name in post.STEP_CASES)
        else:
            try:
                found = cases(post.step(step_run.folder))
            except (post.PostError, measure.MeasureError) as error:
                found = (Case(name, None, str(error)) for name in post.STEP_CASES)
        points[corner].append(Point(width, corner, r_f, tuple(found)))
    return points, references, in_use, widths_um


def failed_runs(points):
    """A line for each point whose step run ngspice did not finish."""
    return [f"the step run of {point.width:g} µm at {corner} failed"
            for corner, items in points.items() for point in items
            if any(case.reason.startswith(RUN_FAILED) for case in point.cases)]


# tables and plot

def point_table(points, corner_names, predicted=None):
    """Table of the sweep, with the two-stage model's settling at each point's r_f where predicted holds it."""
    predicted = predicted or {}
    lines = ["| Width (µm) | " + " | ".join(f"r_f at {c} (Ω) | Settling at {c} (ns) | Slowest case at {c} | "
                                             f"Two-stage model at {c} (ns)" for c in corner_names) + " |",
             "|---" * (1 + 4 * len(corner_names)) + "|"]
    rows = {}
    for corner in corner_names:
        for point in points[corner]:
            rows.setdefault(point.width, {})[corner] = point
    for width in sorted(rows):
        cells_ = [f"{width:g}"]
        for corner in corner_names:
            point = rows[width].get(corner)
            if point is None:
                cells_ += ["", "not run", "", ""]
                continue
            if point.worst is None:
                missing = next(case for case in point.cases if case.settle_ns is None)
                cells_ += [f"{point.r_f:.0f}", "no figure", f"{missing.name}: {missing.reason}"]
            else:
                cells_ += [f"{point.r_f:.0f}", f"{point.worst:.2f}", point.slowest.name]
            model_ns = predicted.get((corner, width))
            cells_.append("" if model_ns is None else f"{model_ns:.2f}")
        lines.append("| " + " | ".join(cells_) + " |")
    return "\n".join(lines)


def model_ns(found, r_s, c_u, r_f):
    """Settling of the MDAC with the fitted OTA at one r_f in ns, or None where the model does not settle."""
    try:
        return twostage.settling(found, r_s, c_u, r_f) * 1e9
    except ValueError:
        return None


def model_times(points, fits, references, c_u):
    """{(corner, width): settling in ns} of the two-stage model at each point's r_f, where it settles."""
    found = {}
    for corner, items in points.items():
        for point in items:
            value = model_ns(fits[corner], references[corner][0], c_u, point.r_f)
            if value is not None:
                found[corner, point.width] = value
    return found


class Prediction(NamedTuple):
    corner: str
    optimum: Optimum | None
    problem: str
    reference: float
    single: float
    two_stage: float | None
    two_stage_problem: str
    in_use: float

    def off(self, value):
        return None if self.optimum is None or value is None else distance(value, self.optimum.r_f)


def prediction_table(predictions):
    lines = ["| Corner | Transistor-level optimum (Ω) | Settling there (ns) | Reference's r_f_opt (Ω) | "
             "One-stage model (Ω) | Two-stage model (Ω) | Two-stage model within 20 % | Switch in use (Ω) |",
             "|---|---|---|---|---|---|---|---|"]

    def against(item, value):
        off = item.off(value)
        return f"{value:.0f}" if off is None else f"{value:.0f} ({percent(off)})"

    for item in predictions:
        best = f"{item.optimum.r_f:.0f}" if item.optimum else f"none: {item.problem}"
        settle = f"{item.optimum.settle_ns:.2f}" if item.optimum else ""
        if item.two_stage is None:
            two, verdict = f"none: {item.two_stage_problem}", "no"
        else:
            off = item.off(item.two_stage)
            two = against(item, item.two_stage)
            verdict = "" if off is None else ("yes" if abs(off) <= MARK else "no")
        lines.append(f"| {item.corner} | {best} | {settle} | {against(item, item.reference)} | "
                     f"{against(item, item.single)} | {two} | {verdict} | {against(item, item.in_use)} |")
    return "\n".join(lines)


def plot(points, predictions, path, curves=None):
    """Settling against r_f at each corner, with each prediction marked and the two-stage model's curves."""
    curves = curves or {}
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    for colour, item in zip(("tab:blue", "tab:red"), predictions):
        timed = sorted((point for point in points[item.corner] if point.worst is not None), key=lambda p: p.r_f)
        axes.plot([p.r_f for p in timed], [p.worst for p in timed], "o-", color=colour, label=f"{item.corner}, step testbench")
        if item.corner in curves:
            values, times = curves[item.corner]
            axes.plot(values, times, "-", color=colour, alpha=0.4, linewidth=1, label=f"{item.corner}, two-stage model")
        marks = (("--", item.reference, "r_f_opt"), (":", item.single, "one-stage model"),
                 ("-.", item.two_stage, "two-stage model"))
        for style, value, name in marks:
            if value is not None:
                axes.axvline(value, color=colour, linestyle=style, linewidth=1, label=f"{item.corner}, {name}")
        if item.optimum is not None:
            axes.plot([item.optimum.r_f], [item.optimum.settle_ns], "*", color=colour, markersize=12,
                      label=f"{item.corner}, optimum")
    axes.set_xscale("log")
    axes.set_xlabel("feedback switch at mid-swing (Ω)")
    axes.set_ylabel("settling to 0.1 %, slowest case (ns)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    pyplot.close(figure)
    return path


def main(argv=None):
    parser = docs.study_parser("rfsweep", "settling of the step testbench against the feedback switch's resistance",
                               WORKDIR)
    parser.add_argument("--sizing", default=str(cells.SIZING), help="sizing file, by default design/mdac.toml")
    parser.add_argument("--low", type=float, default=LOW, help="least resistance as a fraction of r_f_opt at tt")
    parser.add_argument("--high", type=float, default=HIGH, help="greatest resistance as a fraction of r_f_opt at tt")
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--model-doc", help="write the fit and the predictions between the markers of this document")
    parser.add_argument("--image", help="also copy the plot to this PNG, beside the document")
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)

    # check every input and path before the first run
    for name in CORNERS:
        corners.by_name(name)
    sizing = cells.load_sizing(args.sizing)
    c_u = cells.cmim_capacitance(cells.caps_context(sizing, args.sizing)["side"])
    if args.image:
        paths.writable(args.image, "image")
    if args.model_doc:
        paths.document(args.model_doc, MODEL_START, MODEL_END)
    workdir = docs.prepare(args, START, END)

    # take the commit before the plot is copied into the tree, which would mark it changed
    args.commit = args.commit or docs.commit()

    points, references, in_use, _ = run(workdir, args.sizing, CORNERS, args.low, args.high, args.points, args.workers)
    fits = twostage.fit_corners(workdir / "fit", CORNERS, workers=args.workers)

    predictions = []
    for corner in CORNERS:
        r_s, reference, single, _ = references[corner]
        two, two_problem = None, ""
        try:
            two, _ = twostage.optimum(fits[corner], r_s, c_u, r_s, 8 * reference)
        except (ValueError, Error) as error:
            two_problem = str(error)
        try:
            found, problem = optimum(points[corner]), ""
        except SweepError as error:
            found, problem = None, str(error)
        predictions.append(Prediction(corner, found, problem, reference, single, two, two_problem, in_use[corner][1]))

    point_text = point_table(points, CORNERS, model_times(points, fits, references, c_u))
    prediction_text = prediction_table(predictions)
    fit_text = twostage.fit_table([fits[corner] for corner in CORNERS])
    print(point_text + "\n\n" + prediction_text + "\n\n" + fit_text)
    curves = {}
    for corner in CORNERS:
        values = np.geomspace(min(p.r_f for p in points[corner]), max(p.r_f for p in points[corner]), 200)
        settled = [(value, model_ns(fits[corner], references[corner][0], c_u, value)) for value in values]
        curves[corner] = tuple(zip(*[pair for pair in settled if pair[1] is not None])) or ((), ())
    image = plot(points, predictions, workdir / "rfsweep.png", curves)
    print(f"rfsweep: wrote {image}")
    if args.image:
        Path(args.image).write_bytes(image.read_bytes())
        print(f"rfsweep: wrote {args.image}")

    # verdicts, where a failed run fails the command even though its point is only left out of the optimum
    lines = failed_runs(points)
    status = 1 if lines else 0
    for item in predictions:
        if item.optimum is None:
            lines.append(f"{item.corner}: no transistor-level optimum: {item.problem}")
            status = 1
            continue
        off = item.off(item.two_stage)
        if off is None or abs(off) > MARK:
            shown = "none" if item.two_stage is None else f"{item.two_stage:.0f} Ω ({percent(off, 1)})"
            lines.append(f"{MISS} at {item.corner}: the two-stage model's optimum is {shown} "
                         f"against {item.optimum.r_f:.0f} Ω at transistor level")
    tt = predictions[0]
    if tt.optimum is not None:
        off = tt.off(tt.in_use)
        word = "within" if abs(off) <= MARK else "beyond"
        lines.append(f"the switch in use, {in_use[tt.corner][0]:g} µm, reads {tt.in_use:.0f} Ω at "
                     f"{in_use[tt.corner][2]:.2f} V at {tt.corner}, {percent(off, 1)} from the optimum, {word} "
                     f"{MARK * 100:.0f} %")
    for line in lines:
        print(f"rfsweep: {line}")

    if args.doc:
        text = (f"{point_text}\n\n{prediction_text}\n\n" + "\n".join(f"- {line}" for line in lines))
        docs.write(args, f"python3 -m jinsettle.rfsweep --doc {args.doc}", START, END,
                   f"on the schematic, with `{DECK}` as the sign-off runs it, {args.points} widths of the bootstrapped "
                   f"feedback switch from {args.low:g} to {args.high:g} times r_f_opt at {CORNERS[0]}.", text,
                   SweepError)
    if args.model_doc:
        model_args = copy.copy(args)
        model_args.doc = args.model_doc
        docs.write(model_args, f"python3 -m jinsettle.rfsweep --doc {args.doc} --model-doc {args.model_doc}",
                   MODEL_START, MODEL_END, "from the AC testbench of mdac_ota and the step testbench on the schematic.",
                   f"{fit_text}\n\n{prediction_text}", SweepError)
    return status


if __name__ == "__main__":
    from .cli import command
    raise SystemExit(command("rfsweep"))
