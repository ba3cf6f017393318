"""Settling model against the ideal netlist."""

import argparse
import math
import shutil
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import cells, measure, model, paths, spice
from .errors import Error

TEMPLATE = "ideal_mdac.spice.j2"
TWO_STAGE_TEMPLATE = "ideal_two_stage.spice.j2"
ROOT = Path(__file__).resolve().parent.parent


class Stage(NamedTuple):
    m: float
    r_s: float
    g_m: float
    c_o: float
    c_pi: float
    c_po: float

    @property
    def c_l(self):
        return model.load(self.c_o, self.c_po)


# documented set of the reference (step response of the MDAC)
DOCUMENTED = Stage(m=3, r_s=100.0, g_m=11.4e-3, c_o=1e-12, c_pi=114e-15, c_po=270e-15)


class TwoStageSet(NamedTuple):
    m: float
    r_s: float
    c_o: float
    c_pi: float
    c_load: float
    ota: model.TwoStage


# the MDAC with the OTA's fit at tt, rounded (Settling model, Two-stage OTA)
TWO_STAGE_SET = TwoStageSet(
    m=3, r_s=95.0, c_o=400e-15, c_pi=230e-15, c_load=0.5e-12,
    ota=model.TwoStage(g_m1=2.89e-3, r_1=496e3, c_1=173e-15, g_m2=2.52e-3, r_2=5.64e3, c_2=211e-15,
                       c_c=455e-15, g_c=2.28e-3, c_p=124e-15, g_fold=2.76e-3, c_fold=500e-15),
)

BAND = 1e-3
R_L = 10e6
RISE = 1e-12
EDGE = RISE / 2
STOP = 30e-9
STEP = 5e-12

# optimum feedback resistance
OPTIMUM_MARK = 0.10
GRID_RATIO = 1.01
GRID_TOP = 3.0

# closed form
CLOSED_FORM_MARK = 0.02
CLOSED_FORM_POINTS = (("r_s", 1.0), ("r_f_opt", 1.0), ("2 r_f_opt", 2.0))

# slewing
SLEW_MARK = 0.10
SLEW_I_BIAS = 1e-3
SLEW_OUTPUT = 1.0
SLEW_SAMPLING = 4e-12
SLEW_RATIOS = (1, 3, 7)

# documented comparison: 12-bit LSB at the input, m + 1 times larger at the output
COMPARISON_RATIO = 7
COMPARISON_C_O = 0.5e-12
COMPARISON_BITS = 12
DOCUMENTED_TIMES = {"r_s": 7.2e-9, "r_f_opt": 3.5e-9}

# two-stage OTA
TWO_STAGE_MARK = 0.02
TWO_STAGE_TOP = 3000.0
# the model's own optimum, half and twice it
TWO_STAGE_POINTS = (("optimum / 2", 0.5), ("optimum", 1.0), ("2 optimum", 2.0))


class StudyError(Error, RuntimeError):
    pass


def render(stage, r_f, files, v_in=1.0, i_bias=None, r_l=R_L, stop=STOP, step=STEP):
    """Deck text of the ideal netlist that steps once for each feedback resistance."""
    r_f = [float(value) for value in r_f]
    if not r_f or len(r_f) != len(files):
        raise StudyError("each feedback resistance needs one output file")
    return cells.environment().get_template(TEMPLATE).render(
        m=stage.m, r_s=stage.r_s, g_m=stage.g_m, c_o=stage.c_o, c_pi=stage.c_pi, c_po=stage.c_po,
        r_f=r_f, files=list(files), v_in=v_in, i_bias=i_bias, r_l=r_l,
        rise=RISE, stop=stop, step=step,
    )


def render_two_stage(two_stage, r_f, files, v_in=1.0, stop=STOP, step=STEP):
    """Deck text of the ideal two-stage netlist that steps once for each feedback resistance."""
    r_f = [float(value) for value in r_f]
    if not r_f or len(r_f) != len(files):
        raise StudyError("each feedback resistance needs one output file")
    return cells.environment().get_template(TWO_STAGE_TEMPLATE).render(
        m=two_stage.m, r_s=two_stage.r_s, c_o=two_stage.c_o, c_pi=two_stage.c_pi, c_load=two_stage.c_load,
        **two_stage.ota._asdict(),
        r_f=r_f, files=list(files), v_in=v_in, rise=RISE, stop=stop, step=step,
    )


def simulate(stage, r_f, folder, label, v_in=1.0, i_bias=None, workers=None, stop=STOP):
    """Step responses [(t, v_out), ...] of the ideal netlist, one per feedback resistance.

    The values are split into one deck per worker.
    """
    return _simulate(
        lambda values, files: render(stage, values, files, v_in=v_in, i_bias=i_bias, stop=stop),
        r_f, folder, label, workers,
    )


def simulate_two_stage(two_stage, r_f, folder, label, v_in=1.0, workers=None, stop=STOP):
    """Step responses [(t, v_out), ...] of the ideal two-stage netlist, one per feedback resistance."""
    return _simulate(
        lambda values, files: render_two_stage(two_stage, values, files, v_in=v_in, stop=stop),
        r_f, folder, label, workers,
    )


def _simulate(deck, r_f, folder, label, workers):
    r_f = list(r_f)
    if workers is None:
        workers = spice.cores()
    shares = [part for part in np.array_split(np.arange(len(r_f)), max(1, min(workers, len(r_f)))) if part.size]
    jobs = []
    for number, share in enumerate(shares):
        files = [f"out_{index:04d}.dat" for index in share]
        text = deck([r_f[index] for index in share], files)
        jobs.append(spice.Job(f"{label} deck {number + 1}/{len(shares)}", text, Path(folder) / f"{label}_{number}", ("runs",)))
    runs = spice.run_many(jobs, workers=workers)

    # read every waveform
    waves = [None] * len(r_f)
    for share, run in zip(shares, runs):
        if run.figures["runs"] != len(share):
            raise StudyError(f"{run.log}: {run.figures['runs']:g} runs reported, {len(share)} asked")
        for index in share:
            t, (v,) = spice.read_wrdata(run.folder / f"out_{index:04d}.dat")
            waves[index] = (t, v)
    return waves


def simulated_settling(t, v, intended, band=BAND):
    """Settling after the edge to band times the intended output step.

    The final value is v at the end of the run, and a step that is not
    within 5 % of intended gives no figure.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size == 0:
        raise measure.MeasureError("empty waveform")
    return measure.step_response(t, v, t[0], EDGE, t[-1], intended, band * abs(intended)).settle


def largest_difference(t, v, shape, final):
    """(difference, time) of the largest |v - final shape| as a fraction of |final|."""
    t, v = measure._waveform(t, v)
    shape = np.asarray(shape, dtype=float)
    if shape.shape != v.shape or not np.all(np.isfinite(shape)):
        raise measure.MeasureError("the closed form does not match the waveform's samples")
    if not math.isfinite(final) or final == 0:
        raise measure.MeasureError(f"final value {final} cannot scale a difference")
    gap = np.abs(v - final * shape) / abs(final)
    worst = int(np.argmax(gap))
    return float(gap[worst]), float(t[worst])


# optimum feedback resistance

class Optimum(NamedTuple):
    r_f_opt: float
    cancellation: model.Cancellation
    grid: np.ndarray
    simulated: np.ndarray
    closed_form: np.ndarray
    best: float
    best_time: float
    distance: float


def optimum_check(folder, stage=DOCUMENTED, workers=None):
    computed = model.rf_opt(stage.m, stage.r_s, stage.g_m)
    count = int(math.floor(math.log(GRID_TOP * computed / stage.r_s) / math.log(GRID_RATIO))) + 1
    grid = stage.r_s * GRID_RATIO ** np.arange(count)
    grid = np.append(grid, GRID_TOP * computed)
    print(f"optimum: {grid.size} feedback resistances from {grid[0]:.1f} to {grid[-1]:.1f} ohm", flush=True)
    waves = simulate(stage, grid, folder, "optimum", workers=workers)
    simulated = np.array([simulated_settling(t, v, -stage.m) for t, v in waves])
    closed_form = np.array([
        model.settling_time(stage.m, stage.r_s, value, stage.g_m, stage.c_o, stage.c_l, BAND) for value in grid
    ])
    best, best_time = measure.worst(dict(zip(grid.tolist(), simulated.tolist())), "min")
    return Optimum(
        computed, model.cancellation(stage.m, stage.r_s, stage.g_m, stage.c_o, stage.c_l),
        grid, simulated, closed_form, best, best_time, best / computed - 1,
    )


# closed form at C_pi = 0

class ClosedForm(NamedTuple):
    name: str
    r_f: float
    difference: float
    at: float


def closed_form_check(folder, stage=DOCUMENTED, workers=None):
    stage = stage._replace(c_pi=0.0)
    computed = model.rf_opt(stage.m, stage.r_s, stage.g_m)
    values = [stage.r_s if name == "r_s" else factor * computed for name, factor in CLOSED_FORM_POINTS]
    waves = simulate(stage, values, folder, "closed_form", workers=workers)
    found = []
    for (name, _), value, (t, v) in zip(CLOSED_FORM_POINTS, values, waves):
        after = t >= EDGE
        shape = np.zeros_like(t)
        shape[after] = model.step(t[after] - EDGE, stage.m, stage.r_s, value, stage.g_m, stage.c_o, stage.c_l)
        difference, at = largest_difference(t, v, shape, -stage.m)
        found.append(ClosedForm(name, value, difference, at))
    return found


# slewing

class Slewing(NamedTuple):
    m: float
    model: float
    simulated: float
    distance: float


def slewing_stage(m):
    c_o = SLEW_SAMPLING / (m + 1)
    return DOCUMENTED._replace(m=m, c_o=c_o)


def slewing_check(folder, workers=None):
    found = []
    for m in SLEW_RATIOS:
        stage = slewing_stage(m)
        v_in = SLEW_OUTPUT / m
        predicted = model.slew_settling(m, v_in, stage.g_m, SLEW_I_BIAS, stage.c_o, stage.c_l, BAND).total
        r_f = model.rf_opt(m, stage.r_s, stage.g_m)
        (t, v), = simulate(stage, [r_f], folder, f"slewing_m{m}", v_in=v_in, i_bias=SLEW_I_BIAS, workers=1)
        simulated = simulated_settling(t, v, -SLEW_OUTPUT)
        found.append(Slewing(m, predicted, simulated, predicted / simulated - 1))
    return found


# documented comparison

class Comparison(NamedTuple):
    name: str
    r_f: float
    model: float
    simulated: float
    documented: float


def comparison_band(m=COMPARISON_RATIO, bits=COMPARISON_BITS):
    """One LSB at the input of an m + 1 gain stage, as a fraction of a full-scale output step."""
    return (m + 1) / 2 ** bits


def comparison(folder, workers=None):
    stage = DOCUMENTED._replace(m=COMPARISON_RATIO, c_o=COMPARISON_C_O)
    band = comparison_band()
    values = {"r_s": stage.r_s, "r_f_opt": model.rf_opt(stage.m, stage.r_s, stage.g_m)}
    waves = simulate(stage, list(values.values()), folder, "comparison", workers=workers)
    found = []
    for (name, value), (t, v) in zip(values.items(), waves):
        predicted = model.settling_time(stage.m, stage.r_s, value, stage.g_m, stage.c_o, stage.c_l, band)
        simulated = simulated_settling(t, v, -stage.m, band)
        found.append(Comparison(name, value, predicted, simulated, DOCUMENTED_TIMES[name]))
    return found


# two-stage OTA

class TwoStagePoint(NamedTuple):
    name: str
    r_f: float
    model: float
    simulated: float
    difference: float
    problem: str


def two_stage_check(folder, workers=None, two_stage=TWO_STAGE_SET):
    """Settling of the two-stage model and of its ideal netlist at the model's optimum r_f, half and twice it.

    A model that does not settle, or a waveform that gives no settling
    time, is returned as the point's problem rather than raised.
    """
    m, r_s, c_o, c_pi, c_load, ota = two_stage
    try:
        computed, _ = model.two_stage_optimum(m, r_s, c_o, c_pi, c_load, ota, BAND, r_s, TWO_STAGE_TOP)
    except ValueError as error:
        problem = f"the model finds no optimum r_f from {r_s:g} to {TWO_STAGE_TOP:g} ohm: {error}"
        return [TwoStagePoint(name, math.nan, math.nan, math.nan, math.nan, problem) for name, _ in TWO_STAGE_POINTS]
    values = [factor * computed for _, factor in TWO_STAGE_POINTS]
    waves = simulate_two_stage(two_stage, values, folder, "two_stage", workers=workers)

    found = []
    for (name, _), r_f, (t, v) in zip(TWO_STAGE_POINTS, values, waves):
        problems = []

        # predict, with -m V_in as the intended step when the model fails
        try:
            intended = model.two_stage_modes(m, r_s, r_f, c_o, c_pi, c_load, ota).final
            predicted = model.two_stage_settling_time(m, r_s, r_f, c_o, c_pi, c_load, ota, BAND)
        except ValueError as error:
            intended, predicted = -m, math.nan
            problems.append(f"the model does not settle: {error}")

        # measure the netlist
        try:
            simulated = simulated_settling(t, v, intended)
        except measure.MeasureError as error:
            simulated = math.nan
            problems.append(f"the netlist gives no settling time: {error}")

        difference = (predicted + EDGE) / simulated - 1 if simulated > 0 else math.nan
        found.append(TwoStagePoint(name, r_f, predicted, simulated, difference, "; ".join(problems)))
    return found


# report

def verdict(distance, mark):
    return "pass" if abs(distance) <= mark else "MISS"


def _plot(optimum, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    axes.plot(optimum.grid, optimum.closed_form * 1e9, label="model, closed form (C_pi = 0)")
    axes.plot(optimum.grid, optimum.simulated * 1e9, ".", markersize=3, label="ideal netlist (C_pi = 114 fF)")
    axes.axvline(optimum.r_f_opt, color="grey", linestyle="--", label=f"r_f_opt = {optimum.r_f_opt:.1f} ohm")
    axes.set_xlabel("r_f (ohm)")
    axes.set_ylabel("settling to 0.1 % (ns)")
    axes.set_title("Documented set, m = 3")
    axes.legend()
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jinsettle model", description="settling model against the ideal netlist")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "model"), help="run folders, emptied first")
    parser.add_argument("--plot", default=str(ROOT / "build" / "model_settling.png"),
                        help="PNG of settling time against r_f")
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)

    # check every path before the first run
    paths.writable(args.plot, "plot")
    workdir = Path(args.workdir)
    if workdir.is_dir():
        shutil.rmtree(workdir)
    paths.folder(workdir, "work folder")

    stage = DOCUMENTED
    print(
        f"documented set: m = {stage.m:g}, r_s = {stage.r_s:g} ohm, g_m = {stage.g_m * 1e3:g} mS, "
        f"C_o = {stage.c_o * 1e12:g} pF, C_pi = {stage.c_pi * 1e15:g} fF, C_po = {stage.c_po * 1e15:g} fF"
    )

    # optimum
    optimum = optimum_check(workdir, workers=args.workers)
    condition = optimum.cancellation
    print(f"r_f_opt = m r_s + (m + 1) / g_m = {optimum.r_f_opt:.1f} ohm")
    print(
        f"cancellation (m + 1) C_L < m C_o (1 + g_m r_s): {condition.left * 1e12:.2f} pF < "
        f"{condition.right * 1e12:.2f} pF {'holds' if condition.holds else 'fails'}"
    )
    print(
        f"simulated optimum {optimum.best:.1f} ohm ({optimum.best_time * 1e9:.3f} ns), "
        f"{optimum.distance:+.1%} from r_f_opt (mark {OPTIMUM_MARK:.0%}) {verdict(optimum.distance, OPTIMUM_MARK)}"
    )

    # closed form
    for found in closed_form_check(workdir, workers=args.workers):
        print(
            f"closed form at C_pi = 0, r_f = {found.name} ({found.r_f:.1f} ohm): largest difference "
            f"{found.difference:.3%} of the final value at {found.at * 1e9:.3f} ns "
            f"(mark {CLOSED_FORM_MARK:.0%}) {verdict(found.difference, CLOSED_FORM_MARK)}"
        )

    # slewing
    for found in slewing_check(workdir):
        print(
            f"slewing m = {found.m:g}: model {found.model * 1e9:.3f} ns, simulated {found.simulated * 1e9:.3f} ns, "
            f"{found.distance:+.1%} (mark {SLEW_MARK:.0%}) {verdict(found.distance, SLEW_MARK)}"
        )

    # documented comparison
    print(f"comparison with the reference, m = {COMPARISON_RATIO}, C_o = {COMPARISON_C_O * 1e12:g} pF, "
          f"band {comparison_band():.5f} of the output step (no pass mark):")
    for found in comparison(workdir, workers=args.workers):
        print(
            f"  r_f = {found.name} ({found.r_f:.1f} ohm): model {found.model * 1e9:.2f} ns, "
            f"ideal netlist {found.simulated * 1e9:.2f} ns, documented {found.documented * 1e9:.1f} ns"
        )

    # two-stage OTA
    two_stage = TWO_STAGE_SET
    ota = two_stage.ota
    print(
        f"two-stage set: m = {two_stage.m:g}, r_s = {two_stage.r_s:g} ohm, C_o = {two_stage.c_o * 1e15:g} fF, "
        f"C_pi = {two_stage.c_pi * 1e15:g} fF, c_load = {two_stage.c_load * 1e12:g} pF, "
        f"g_m1 = {ota.g_m1 * 1e3:g} mS, g_m2 = {ota.g_m2 * 1e3:g} mS, C_c = {ota.c_c * 1e12:g} pF"
    )
    for found in two_stage_check(workdir, workers=args.workers):
        if found.problem:
            print(f"two-stage check at r_f = {found.name}: {found.problem} MISS")
            continue
        print(
            f"two-stage r_f = {found.name} ({found.r_f:.1f} ohm): model {found.model * 1e9:.3f} ns, "
            f"ideal netlist {found.simulated * 1e9:.3f} ns, {found.difference:+.2%} "
            f"(mark {TWO_STAGE_MARK:.0%}) {verdict(found.difference, TWO_STAGE_MARK)}"
        )

    _plot(optimum, Path(args.plot))
    print(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    from .cli import command
    raise SystemExit(command("model"))
