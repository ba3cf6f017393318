"""Two-stage settling model tests."""

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from jinsettle import ideal, model

SET = ideal.TWO_STAGE_SET
OTA = SET.ota
BAND = ideal.BAND

# second stage far faster than the first stage's unity gain
FAST = model.TwoStage(g_m1=1e-3, r_1=1e6, c_1=10e-15, g_m2=50e-3, r_2=20e3, c_2=100e-15, c_c=1e-12,
                      g_c=20e-3, c_p=10e-15, g_fold=20e-3, c_fold=10e-15)
FAST_LOAD = 0.1e-12


@pytest.fixture(scope="module")
def points(tmp_path_factory):
    found = ideal.two_stage_check(tmp_path_factory.mktemp("two_stage"))
    return {point.name: point for point in found}


# model against the ideal netlist

@pytest.mark.parametrize("name", [name for name, _ in ideal.TWO_STAGE_POINTS])
def test_two_stage_against_netlist(points, name):
    point = points[name]
    print(f"two-stage r_f = {name} ({point.r_f:.1f} ohm): model {point.model * 1e9:.3f} ns, "
          f"ideal netlist {point.simulated * 1e9:.3f} ns ({point.difference:+.2%})")
    assert not point.problem, f"two-stage check at r_f = {name}: {point.problem}"
    assert abs(point.difference) <= ideal.TWO_STAGE_MARK, (
        f"two-stage check at r_f = {name} ({point.r_f:.1f} ohm): model {point.model * 1e9:.3f} ns against "
        f"{point.simulated * 1e9:.3f} ns on the ideal netlist, {point.difference:+.2%} "
        f"beyond {ideal.TWO_STAGE_MARK:.0%}"
    )


# open-loop gain

def test_two_stage_dc_gain():
    print("DC gain of the two-stage set: -2.89 mS x 2.52 mS x 496 kohm x 5.64 kohm")
    gain = model.two_stage_gain(OTA, SET.c_load, [0.0])[0]
    assert gain.real == pytest.approx(-20373.196032, rel=1e-9)
    assert gain.imag == pytest.approx(0.0, abs=1e-9)
    assert gain.real == pytest.approx(-OTA.g_m1 * OTA.g_m2 * OTA.r_1 * OTA.r_2, rel=1e-9)


def test_two_stage_unity_gain_frequency():
    # With these values the second stage's poles lie near 100 GHz, far above the 159 MHz
    # of f_u, and f_u comes out 0.12 % above g_m1 / (2 pi C_c). A 1 % mark leaves room
    # for that and still catches a lost factor or a wrong C_c.
    expected = FAST.g_m1 / (2 * math.pi * FAST.c_c)
    found = brentq(lambda f: abs(model.two_stage_gain(FAST, FAST_LOAD, f)) - 1, 1e3, 1e11, xtol=1.0)
    print(f"unity gain at {found / 1e6:.2f} MHz against g_m1 / (2 pi C_c) = {expected / 1e6:.2f} MHz")
    assert found == pytest.approx(expected, rel=0.01)


# refused values

@pytest.mark.parametrize("case, call", [
    ("zero C_c", lambda: model.two_stage_gain(OTA._replace(c_c=0.0), SET.c_load, [1e6])),
    ("negative C_1", lambda: model.two_stage_modes(3, 95.0, 1000.0, 400e-15, 110e-15, 0.5e-12,
                                                   OTA._replace(c_1=-60e-15))),
    ("zero C_o", lambda: model.two_stage_settling_time(3, 95.0, 1000.0, 0.0, 110e-15, 0.5e-12, OTA, BAND)),
    ("zero C_pi", lambda: model.two_stage_modes(3, 95.0, 1000.0, 400e-15, 0.0, 0.5e-12, OTA)),
    ("negative load", lambda: model.two_stage_gain(OTA, -1e-15, [1e6])),
    ("ota as a plain tuple", lambda: model.two_stage_gain(tuple(OTA), SET.c_load, [1e6])),
    ("ota as a dict", lambda: model.two_stage_modes(3, 95.0, 1000.0, 400e-15, 110e-15, 0.5e-12, OTA._asdict())),
    ("frequency as text", lambda: model.two_stage_gain(OTA, SET.c_load, "1 GHz")),
    ("text among frequencies", lambda: model.two_stage_gain(OTA, SET.c_load, [1e6, "1e9x"])),
    ("complex frequency", lambda: model.two_stage_gain(OTA, SET.c_load, 1j)),
    ("negative frequency", lambda: model.two_stage_gain(OTA, SET.c_load, [-1e6])),
    ("frequency not a number", lambda: model.two_stage_gain(OTA, SET.c_load, [math.nan])),
    ("no frequencies", lambda: model.two_stage_gain(OTA, SET.c_load, [])),
])
def test_two_stage_refuses(case, call):
    print(f"refused: {case}")
    with pytest.raises(ValueError):
        call()


# optimum on a grid

@pytest.mark.parametrize("low, high", [(95.0, 3000.0), (1500.0, 2500.0)])
def test_two_stage_optimum_least_on_grid(low, high):
    ratio = 1.1
    count = int(math.floor(math.log(high / low) / math.log(ratio))) + 1
    grid = list(low * ratio ** np.arange(count)) + [high]
    times = [model.two_stage_settling_time(SET.m, SET.r_s, value, SET.c_o, SET.c_pi, SET.c_load, OTA, BAND)
             for value in grid]
    best, best_time = model.two_stage_optimum(SET.m, SET.r_s, SET.c_o, SET.c_pi, SET.c_load, OTA, BAND,
                                              low, high, ratio)
    print(f"grid {low:g} to {high:g} ohm: least {best:.1f} ohm ({best_time * 1e9:.3f} ns) of {len(grid)} values")
    assert best == pytest.approx(grid[int(np.argmin(times))], rel=1e-12)
    assert best_time == pytest.approx(min(times), rel=1e-12)

    # refuse the grid turned round or shrunk to a point
    with pytest.raises(ValueError, match="high above low"):
        model.two_stage_optimum(SET.m, SET.r_s, SET.c_o, SET.c_pi, SET.c_load, OTA, BAND, high, low, ratio)
    with pytest.raises(ValueError, match="high above low"):
        model.two_stage_optimum(SET.m, SET.r_s, SET.c_o, SET.c_pi, SET.c_load, OTA, BAND, low, low, ratio)
