"""Settling model against the ideal netlist."""

from pathlib import Path

import pytest

from jinsettle import ideal

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"
SLEWING_MISS = "jinsettle:miss:model_slewing_m1"


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


@pytest.fixture(scope="module")
def optimum(folder):
    return ideal.optimum_check(folder / "optimum")


@pytest.fixture(scope="module")
def slewing(folder):
    return {found.m: found for found in ideal.slewing_check(folder / "slewing")}


def test_optimum_feedback(optimum):
    print(f"simulated optimum {optimum.best:.1f} ohm against r_f_opt {optimum.r_f_opt:.1f} ohm "
          f"({optimum.distance:+.1%}) on {optimum.grid.size} points")
    assert optimum.cancellation.holds
    assert optimum.grid[0] == pytest.approx(ideal.DOCUMENTED.r_s)
    assert optimum.grid[-1] == pytest.approx(ideal.GRID_TOP * optimum.r_f_opt)
    assert max(optimum.grid[1:] / optimum.grid[:-1]) <= 1.02
    assert abs(optimum.distance) <= ideal.OPTIMUM_MARK, (
        f"optimum check: the simulated optimum {optimum.best:.1f} ohm lies {optimum.distance:+.1%} "
        f"from the computed r_f_opt {optimum.r_f_opt:.1f} ohm, beyond {ideal.OPTIMUM_MARK:.0%}"
    )


def test_model_with_c_pi_against_netlist(optimum):
    print("settling of the model with C_pi and r_L against the ideal netlist on the same grid")
    from jinsettle import model
    stage = ideal.DOCUMENTED
    for value, simulated in zip(optimum.grid, optimum.simulated):
        predicted = model.full_settling_time(stage.m, stage.r_s, value, stage.g_m, stage.c_o, stage.c_pi,
                                             stage.c_l, ideal.R_L, ideal.BAND)
        assert predicted == pytest.approx(simulated - ideal.EDGE, abs=0.02e-9), value
    best, _ = model.settling_optimum(stage.m, stage.r_s, stage.g_m, stage.c_o, stage.c_pi, stage.c_l, ideal.R_L,
                                     ideal.BAND, optimum.grid[0], optimum.grid[-1], ideal.GRID_RATIO)
    assert best == pytest.approx(optimum.best, rel=0.011)


def test_closed_form(folder):
    for found in ideal.closed_form_check(folder / "closed_form"):
        print(f"closed form at r_f = {found.name}: {found.difference:.3%} of the final value")
        assert found.difference <= ideal.CLOSED_FORM_MARK, (
            f"closed form at r_f = {found.name} differs by {found.difference:.2%} of the final value"
        )


@pytest.mark.parametrize("m", [
    pytest.param(1, marks=pytest.mark.xfail(
        strict=True, reason=f"listed miss {SLEWING_MISS}: the form omits the feed-through of C_f")),
    3,
    7,
])
def test_slewing(slewing, m):
    found = slewing[m]
    print(f"slewing m = {m}: model {found.model * 1e9:.3f} ns, simulated {found.simulated * 1e9:.3f} ns "
          f"({found.distance:+.1%})")
    assert abs(found.distance) <= ideal.SLEW_MARK, (
        f"slewing at m = {m}: model {found.model * 1e9:.3f} ns against {found.simulated * 1e9:.3f} ns simulated"
    )


def test_slewing_miss_is_listed(slewing):
    print(f"{SLEWING_MISS} stands in signoff/pending while m = 1 misses")
    if abs(slewing[1].distance) > ideal.SLEW_MARK:
        assert SLEWING_MISS in PENDING.read_text().split()


def test_documented_comparison(folder):
    for found in ideal.comparison(folder / "comparison"):
        print(f"m = 7, r_f = {found.name}: model {found.model * 1e9:.2f} ns, ideal netlist "
              f"{found.simulated * 1e9:.2f} ns, documented {found.documented * 1e9:.1f} ns")
        assert found.model > 0 and found.simulated > 0
