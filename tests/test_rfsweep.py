"""Feedback switch sweep: widths, the optimum and its refusals."""

import math

import pytest

from jinsettle import cells, rfsweep
from jinsettle.rfsweep import Case, Point

CASES = ("dacfall", "dacrise", "p2rise", "p2fall")


def point(r_f, worst, corner="tt", width=1.0, missing=False):
    found = [Case(name, worst - 0.1 * index, "") for index, name in enumerate(CASES)]
    if missing:
        found[2] = Case(CASES[2], None, "step not within 5 %")
    return Point(width, corner, r_f, tuple(found))


def test_widths_span_the_range():
    print("widths from 0.1 to 3 times r_f_opt, widest first")
    found = rfsweep.widths(4.0, 227.0, 971.0)
    assert len(found) == rfsweep.POINTS
    assert found == sorted(found, reverse=True)
    assert found[0] == pytest.approx(4.0 * 227.0 / (0.1 * 971.0), abs=0.01)
    assert found[-1] == pytest.approx(4.0 * 227.0 / (3.0 * 971.0), abs=0.01)


def test_widths_keep_the_least_width():
    print("a width under the kit's least NMOS width is raised to it, and two equal widths are refused")
    assert min(rfsweep.widths(0.5, 227.0, 971.0, 0.2, 1.0, 3)) >= rfsweep.LEAST_WIDTH
    with pytest.raises(rfsweep.SweepError, match="one width"):
        rfsweep.widths(0.2, 227.0, 971.0, 1.0, 3.0, 5)


@pytest.mark.parametrize("bad", [0.0, -1.0, math.nan, "4u", None])
def test_widths_refuse_bad_input(bad):
    print(f"a width of {bad!r} is refused")
    with pytest.raises(rfsweep.SweepError):
        rfsweep.widths(bad, 227.0, 971.0)


def test_widths_refuse_a_bad_range():
    print("a range whose low end is not under its high end is refused")
    with pytest.raises(rfsweep.SweepError):
        rfsweep.widths(4.0, 227.0, 971.0, 3.0, 0.2)


def test_point_takes_its_slowest_case():
    print("a point's figure is its slowest case, and none where one case has no figure")
    found = point(500.0, 4.0)
    assert found.worst == pytest.approx(4.0)
    assert found.slowest.name == "dacfall"
    assert point(500.0, 4.0, missing=True).worst is None


def test_optimum_refines_a_parabola():
    print("three points on t = 3 + (ln r - ln 400)^2 give their vertex at 400 ohm and 3 ns")
    values = [200.0, 350.0, 700.0, 1400.0]
    found = [point(r, 3 + (math.log(r) - math.log(400.0)) ** 2) for r in values]
    best = rfsweep.optimum(found)
    assert best.r_f == pytest.approx(400.0, rel=1e-9)
    assert best.settle_ns == pytest.approx(3.0, abs=1e-9)
    assert best.nearest.r_f == 350.0


@pytest.mark.parametrize("order", [1, -1])
def test_optimum_in_both_orders(order):
    print(f"unequal settling listed {'upward' if order > 0 else 'downward'} in r_f gives the same least")
    found = [point(300.0, 5.0), point(600.0, 4.2), point(1200.0, 4.6), point(2400.0, 6.0)]
    assert rfsweep.optimum(found[::order]).nearest.r_f == 600.0
    found = [point(300.0, 5.0), point(600.0, 4.6), point(1200.0, 4.2), point(2400.0, 6.0)]
    assert rfsweep.optimum(found[::order]).nearest.r_f == 1200.0


@pytest.mark.parametrize("end", ["lowest", "highest"])
def test_optimum_at_an_end_asks_for_more_range(end):
    print(f"the least at the {end} r_f fails and asks for a wider range")
    times = [4.0, 4.5, 5.0, 5.5] if end == "lowest" else [5.5, 5.0, 4.5, 4.0]
    found = [point(r, t) for r, t in zip([300.0, 600.0, 1200.0, 2400.0], times)]
    with pytest.raises(rfsweep.SweepError, match=f"{end} r_f .* range must grow"):
        rfsweep.optimum(found)


def test_point_without_figure_is_never_the_optimum():
    print("a point whose step gives no figure is skipped, even where its other cases are fastest")
    found = [point(300.0, 5.0), point(600.0, 1.0, missing=True), point(1200.0, 5.5), point(2400.0, 4.2),
             point(4800.0, 4.8), point(9600.0, 6.0)]
    assert rfsweep.optimum(found).nearest.r_f == 2400.0


def test_neighbour_without_figure_is_refused():
    print("the least beside a point without a figure cannot be refined")
    found = [point(300.0, 5.0), point(600.0, 4.0, missing=True), point(1200.0, 4.2), point(2400.0, 4.8)]
    with pytest.raises(rfsweep.SweepError, match="neighbour"):
        rfsweep.optimum(found)


def test_optimum_refuses_mixed_or_short_input():
    print("points of two corners, of one r_f twice, or fewer than three with figures are refused")
    with pytest.raises(rfsweep.SweepError, match="corners"):
        rfsweep.optimum([point(300.0, 5.0), point(600.0, 4.0, corner="ss_hot"), point(900.0, 5.0)])
    with pytest.raises(rfsweep.SweepError, match="same r_f"):
        rfsweep.optimum([point(300.0, 5.0), point(300.0, 4.0), point(900.0, 5.0)])
    with pytest.raises(rfsweep.SweepError, match="three"):
        rfsweep.optimum([point(300.0, 5.0), point(600.0, 4.0, missing=True), point(900.0, 5.0)])
    with pytest.raises(rfsweep.SweepError):
        rfsweep.optimum([])


def test_resized_copies_the_sizing():
    print("resizing the feedback switch leaves the loaded sizing as it was")
    sizing = cells.load_sizing()
    before = sizing["mdac"]["device"]["fbb"]["w"]
    changed = rfsweep.resized(sizing, "fbb", 1.23)
    assert changed["mdac"]["device"]["fbb"]["w"] == 1.23
    assert sizing["mdac"]["device"]["fbb"]["w"] == before
    with pytest.raises(rfsweep.SweepError, match="no mdac device"):
        rfsweep.resized(sizing, "nodevice", 1.0)


def test_cases_refuse_an_empty_run():
    print("a step run that gives no case is refused")
    with pytest.raises(rfsweep.SweepError):
        rfsweep.cases([])
    assert rfsweep.cases([("dacfall", 4.0, "")])[0].settle_ns == 4.0


def test_point_table_shows_each_point():
    print("the table shows a point without a figure as such, and the model's settling beside the others")
    points = {"tt": [point(300.0, 5.0, width=2.0), point(600.0, 4.0, width=1.0, missing=True)],
              "ss_hot": [point(400.0, 5.5, corner="ss_hot", width=2.0)]}
    text = rfsweep.point_table(points, ("tt", "ss_hot"), {("tt", 2.0): 4.25})
    lines = text.splitlines()
    assert len(lines) == 4
    assert lines[2].startswith("| 1 | 600 | no figure | p2rise: step not within 5 % |  | ")
    assert lines[2].endswith("|  | not run |  |  |")
    assert lines[3] == "| 2 | 300 | 5.00 | dacfall | 4.25 | 400 | 5.50 | dacfall |  |"


def test_model_times_leave_out_what_does_not_settle(monkeypatch):
    print("the two-stage model's settling is given at each point where it settles, and left out where it does not")

    def settling(found, r_s, c_u, r_f):
        if r_f > 1000:
            raise ValueError("the circuit does not settle for these values")
        return r_f * 1e-11

    monkeypatch.setattr(rfsweep.twostage, "settling", settling)
    points = {"tt": [point(300.0, 5.0, width=2.0), point(2000.0, 9.0, width=0.3)]}
    found = rfsweep.model_times(points, {"tt": None}, {"tt": (95.0, 971.0)}, 400e-15)
    assert found == {("tt", 2.0): pytest.approx(3.0)}


def test_two_stage_miss_is_listed():
    print(f"{rfsweep.MISS}, which the sweep prints where the model lies beyond 20 %, stands in signoff/pending")
    pending = (cells.ROOT / "signoff" / "pending").read_text().split()
    assert rfsweep.MISS in pending


def test_failed_run_is_named():
    print("a step run that ngspice did not finish is named, and a step without a figure is not")
    failed = Point(0.5, "tt", 2000.0, tuple(Case(name, None, f"{rfsweep.RUN_FAILED}: exited with 1") for name in CASES))
    points = {"tt": [point(300.0, 5.0), point(600.0, 4.0, missing=True), failed]}
    assert rfsweep.failed_runs(points) == ["the step run of 0.5 µm at tt failed"]
