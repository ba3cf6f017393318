"""Settling model tests."""

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from jinsettle import ideal, measure, model

M, R_S, G_M, C_O, C_PO = 3, 100.0, 11.4e-3, 1e-12, 270e-15
C_L = C_O + C_PO


def nodal_response(s, m, r_s, r_f, g_m, c_o, c_l):
    """v_out / v_in of the four-node circuit solved at complex frequency s."""
    # unknowns: bottom plate of C_s, summing node, bottom plate of C_f, output
    y = np.array([
        [1 / r_s + s * m * c_o, -s * m * c_o, 0, 0],
        [-s * m * c_o, s * m * c_o + s * c_o, -s * c_o, 0],
        [0, -s * c_o, s * c_o + 1 / r_f, -1 / r_f],
        [0, g_m, -1 / r_f, 1 / r_f + s * c_l],
    ], dtype=complex)
    source = np.array([1 / r_s, 0, 0, 0], dtype=complex)
    return np.linalg.solve(y, source)[3]


def closed_form_response(s, m, r_s, r_f, g_m, c_o, c_l):
    found = model.response(m, r_s, r_f, g_m, c_o, c_l)
    gain = -(g_m * r_f - 1) / (c_l * (r_s + r_f))
    return gain * (s + found.z1) / ((s + found.p1) * (s + found.p2))


def last_exit_by_sampling(r_f, error, stop, points=2_000_001):
    t = np.linspace(0, stop, points)
    remaining = np.abs(1 - model.step(t, M, R_S, r_f, G_M, C_O, C_L))
    return t[np.nonzero(remaining > error)[0][-1]]


# hand values

def test_rf_opt_documented_set():
    print("r_f_opt of the documented set: 3 x 100 + 4 / 11.4 mS")
    assert model.rf_opt(M, R_S, G_M) == pytest.approx(300 + 4 / 11.4e-3, rel=1e-12)
    assert round(model.rf_opt(M, R_S, G_M), 1) == 650.9


def test_lumped_resistance_per_unit():
    print("three 300 ohm unit switches act as 100 ohm on the whole C_s")
    lumped = model.lumped_resistance(300.0, 3)
    assert lumped == pytest.approx(100.0)
    assert model.rf_opt(3, lumped, G_M) == pytest.approx(300.0 + 4 / G_M)


def test_cancellation_just_past_the_limit():
    print("cancellation condition on both sides of (m + 1) C_L = m C_o (1 + g_m r_s)")
    documented = model.cancellation(M, R_S, G_M, C_O, C_L)
    assert documented.holds
    assert documented.left == pytest.approx(5.08e-12) and documented.right == pytest.approx(6.42e-12)
    edge = documented.right / (M + 1)
    assert model.cancellation(M, R_S, G_M, C_O, edge * (1 - 1e-9)).holds
    assert not model.cancellation(M, R_S, G_M, C_O, edge * (1 + 1e-9)).holds


def test_effective_load_and_transconductance():
    print("C_eff = C_L + C_s C_f / (C_s + C_f), g_m = 2 I / V_eff")
    assert model.effective_load(3, 1e-12, 1.27e-12) == pytest.approx(1.27e-12 + 0.75e-12)
    assert model.transconductance(1e-3, 0.2) == pytest.approx(10e-3)


# closed form

@pytest.mark.parametrize("r_f", [100.0, 650.0, 2000.0])
def test_transfer_function_against_nodal_solution(r_f):
    print(f"closed-form zero and poles against a nodal solution at r_f = {r_f:g} ohm")
    for s in (1e7j, 1e9 + 3e9j, 2e10j, 5e8):
        expected = nodal_response(s, M, R_S, r_f, G_M, C_O, C_L)
        assert closed_form_response(s, M, R_S, r_f, G_M, C_O, C_L) == pytest.approx(expected, rel=1e-9)
    assert nodal_response(1e-3, M, R_S, r_f, G_M, C_O, C_L) == pytest.approx(-M, rel=1e-6)


def test_zero_cancels_the_slow_pole_at_rf_opt():
    print("at r_f_opt the zero lands on p1 when the condition holds and on p2 when it fails")
    found = model.response(M, R_S, model.rf_opt(M, R_S, G_M), G_M, C_O, C_L)
    assert found.z1 == pytest.approx(found.p1.real, rel=1e-9)
    assert found.gamma.real == pytest.approx(-1, abs=1e-9)
    assert found.p2.real == pytest.approx(G_M / ((M + 1) * C_L), rel=1e-9)

    heavy = 2e-12
    found = model.response(M, R_S, model.rf_opt(M, R_S, G_M), G_M, C_O, heavy)
    assert not model.cancellation(M, R_S, G_M, C_O, heavy).holds
    assert found.z1 == pytest.approx(found.p2.real, rel=1e-9)
    assert found.p1.real == pytest.approx(G_M / ((M + 1) * heavy), rel=1e-9)


def test_step_at_rf_opt_is_one_pole():
    print("step at r_f_opt against 1 - exp(-g_m t / ((m + 1) C_L))")
    t = np.linspace(0, 5e-9, 501)
    tau = (M + 1) * C_L / G_M
    shape = model.step(t, M, R_S, model.rf_opt(M, R_S, G_M), G_M, C_O, C_L)
    assert shape == pytest.approx(1 - np.exp(-t / tau), abs=1e-9)


@pytest.mark.parametrize("r_f", [100.0, 682.0, 1952.6])
def test_settling_time_against_sampling(r_f):
    print(f"closed-form settling at r_f = {r_f:g} ohm against two million samples")
    found = model.settling_time(M, R_S, r_f, G_M, C_O, C_L, 1e-3)
    assert found == pytest.approx(last_exit_by_sampling(r_f, 1e-3, 20e-9), abs=2e-14)


def test_settling_continuous_through_critical_damping():
    print("settling on both sides of critical damping and at it")
    critical = brentq(lambda r_f: (model.response(M, R_S, r_f, G_M, C_O, C_L).beta ** 2).real, 500, 900, xtol=1e-12)
    times = [model.settling_time(M, R_S, critical * factor, G_M, C_O, C_L, 1e-3) for factor in (1 - 1e-6, 1, 1 + 1e-6)]
    assert times[0] > times[1] > times[2]
    assert times[0] == pytest.approx(times[2], rel=1e-4)


def test_settling_at_rf_opt_against_hand():
    print("settling at r_f_opt: (m + 1) C_L / g_m ln(1000)")
    hand = 4 * 1.27e-12 / 11.4e-3 * math.log(1000)
    assert model.optimal_settling_time(M, G_M, C_L, 1e-3) == pytest.approx(hand, rel=1e-12)
    found = model.settling_time(M, R_S, model.rf_opt(M, R_S, G_M), G_M, C_O, C_L, 1e-3)
    assert found == pytest.approx(hand, rel=1e-6)


def test_slow_term_settling_near_exact():
    print("slow-term approximation at r_f = r_s against the exact last exit")
    exact = model.settling_time(M, R_S, R_S, G_M, C_O, C_L, 1e-3)
    assert model.slow_term_settling(M, R_S, R_S, G_M, C_O, C_L, 1e-3) == pytest.approx(exact, rel=1e-3)
    with pytest.raises(ValueError, match="rings"):
        model.slow_term_settling(M, R_S, 1952.6, G_M, C_O, C_L, 1e-3)


# slewing

def test_slewing_m1_hand_figure():
    print("slewing at m = 1, (m + 1) C_o = 4 pF, 1 V out, 1 mA: 4.78 ns")
    c_o = 2e-12
    found = model.slew_settling(1, 1.0, G_M, 1e-3, c_o, c_o + C_PO, 1e-3)
    assert found.total == pytest.approx(4.78e-9, abs=0.01e-9)
    assert found.slew_voltage == pytest.approx(0.878, abs=0.001)
    assert found.total == pytest.approx(found.slew_time + found.after_slew)
    assert found.slew_end < found.linear


def test_slewing_threshold():
    print("slewing starts where the linear slope first exceeds I_bias / C_eff")
    c_l = C_L
    c_eff = model.effective_load(M, C_O, c_l)
    v_eff = 2 * 1e-3 / G_M
    threshold = (M + 1) * c_l * v_eff / (2 * M * c_eff)
    below = model.slew_settling(M, threshold * (1 - 1e-6), G_M, 1e-3, C_O, c_l, 1e-3)
    above = model.slew_settling(M, threshold * (1 + 1e-6), G_M, 1e-3, C_O, c_l, 1e-3)
    assert below.slew_time == 0 and below.total == below.linear
    assert 0 < above.slew_time < 1e-15
    assert above.total == pytest.approx(below.total, rel=1e-6)


# bad input

@pytest.mark.parametrize("name, value", [
    ("c_o", 0.0), ("c_o", -1e-12), ("c_l", 0.0), ("g_m", 0.0), ("g_m", -1e-3),
    ("c_o", float("nan")), ("g_m", "11.4m"), ("c_l", None),
])
def test_bad_values_raise(name, value):
    print(f"{name} = {value!r} raises")
    values = dict(m=M, r_s=R_S, r_f=650.0, g_m=G_M, c_o=C_O, c_l=C_L)
    values[name] = value
    with pytest.raises(ValueError, match=name):
        model.response(**values)
    with pytest.raises(ValueError, match=name):
        model.settling_time(**values, error=1e-3)


@pytest.mark.parametrize("error", [0.0, -1e-3, 1.0, float("nan")])
def test_bad_tolerance_raises(error):
    print(f"band {error!r} raises")
    with pytest.raises(ValueError, match="error"):
        model.settling_time(M, R_S, 650.0, G_M, C_O, C_L, error)
    with pytest.raises(ValueError, match="error"):
        model.optimal_settling_time(M, G_M, C_L, error)
    with pytest.raises(ValueError, match="error"):
        model.slew_settling(M, 0.3, G_M, 1e-3, C_O, C_L, error)


def test_other_bad_inputs_raise():
    print("negative r_s, zero I_bias, zero V_eff, zero m and zero series resistance raise")
    with pytest.raises(ValueError, match="r_s"):
        model.rf_opt(M, -1.0, G_M)
    with pytest.raises(ValueError, match="i_bias"):
        model.slew_settling(M, 0.3, G_M, 0.0, C_O, C_L, 1e-3)
    with pytest.raises(ValueError, match="v_eff"):
        model.transconductance(1e-3, 0.0)
    with pytest.raises(ValueError, match="m "):
        model.rf_opt(0, R_S, G_M)
    with pytest.raises(ValueError, match="r_s \\+ r_f"):
        model.response(M, 0.0, 0.0, G_M, C_O, C_L)
    with pytest.raises(ValueError, match="r_unit"):
        model.lumped_resistance(0.0, 3)


# ideal-netlist helpers

def test_largest_difference_both_orders():
    print("largest difference picked early and late")
    t = np.array([0.0, 1.0, 2.0, 3.0])
    shape = np.array([0.0, 0.5, 1.0, 1.0])
    early = -3 * shape + np.array([0, 0.09, 0.03, 0])
    late = -3 * shape + np.array([0, 0.03, 0.09, 0])
    assert ideal.largest_difference(t, early, shape, -3) == pytest.approx((0.03, 1.0))
    assert ideal.largest_difference(t, late, shape, -3) == pytest.approx((0.03, 2.0))
    assert ideal.largest_difference(t, 3 * shape, shape, -3) == pytest.approx((2.0, 2.0))


def test_largest_difference_bad_input_raises():
    print("largest difference: NaN, empty, short shape and zero final raise")
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(measure.MeasureError, match="non-finite"):
        ideal.largest_difference(t, [0, np.nan, 1], [0, 1, 1], 1)
    with pytest.raises(measure.MeasureError, match="empty"):
        ideal.largest_difference([], [], [], 1)
    with pytest.raises(measure.MeasureError, match="does not match"):
        ideal.largest_difference(t, [0, 1, 1], [0, 1], 1)
    with pytest.raises(measure.MeasureError, match="cannot scale"):
        ideal.largest_difference(t, [0, 1, 1], [0, 1, 1], 0)


def test_simulated_settling_guard():
    print("ideal-netlist settling: a 3 V fall, a dead output and a step 6 % short")
    t = np.linspace(0, 30e-9, 30001)
    v = np.where(t < ideal.EDGE, 0, -3 * (1 - np.exp(-(t - ideal.EDGE) / 1e-9)))
    assert ideal.simulated_settling(t, v, -3) == pytest.approx(1e-9 * math.log(1000), rel=1e-3)
    with pytest.raises(measure.MeasureError, match="not within 5%"):
        ideal.simulated_settling(t, np.zeros_like(t), -3)
    with pytest.raises(measure.MeasureError, match="not within 5%"):
        ideal.simulated_settling(t, 0.94 * v, -3)
    with pytest.raises(measure.MeasureError, match="empty"):
        ideal.simulated_settling([], [], -3)


def test_render_ideal_netlist():
    print("ideal netlist: title first, one step per r_f, limiter only when asked")
    text = ideal.render(ideal.DOCUMENTED, [100.0, 200.0], ["a.dat", "b.dat"])
    assert text.splitlines()[0].startswith("Ideal MDAC")
    assert text.count("alter rf = ") == 2 and "wrdata b.dat v(out)" in text
    assert "ggm out 0 x 0 0.0114" in text and "bgm" not in text
    assert "cpi x 0" in text
    clipped = ideal.render(ideal.DOCUMENTED._replace(c_pi=0.0), [100.0], ["a.dat"], i_bias=1e-3)
    assert "bgm out 0 i = min(0.001, max(-0.001" in clipped and "ggm" not in clipped
    assert "cpi x 0" not in clipped
    with pytest.raises(ideal.StudyError, match="one output file"):
        ideal.render(ideal.DOCUMENTED, [100.0], ["a.dat", "b.dat"])


def test_comparison_band():
    print("12-bit LSB at the input of a gain-8 stage: 8 / 4096 of the output")
    assert ideal.comparison_band(7, 12) == pytest.approx(8 / 4096)


# circuit with C_pi and r_L

def test_full_model_reduces_to_closed_form():
    print("state equations with a small C_pi and a large r_L against the closed form")
    for r_f in (100.0, 682.0, 1952.6):
        full = model.full_settling_time(M, R_S, r_f, G_M, C_O, 1e-15, C_L, 1e12, 1e-3)
        closed = model.settling_time(M, R_S, r_f, G_M, C_O, C_L, 1e-3)
        assert full == pytest.approx(closed, rel=5e-3)
    found = model.modes(M, R_S, 650.0, G_M, C_O, 114e-15, C_L, 10e6)
    assert found.final == pytest.approx(-M, rel=1e-3)
    assert sum(found.weights).real == pytest.approx(1.0, abs=1e-9)


def test_settling_optimum_grid_and_inputs():
    print("the optimum lies on the grid, and a grid without width raises")
    best, time = model.settling_optimum(M, R_S, G_M, C_O, 114e-15, C_L, 10e6, 1e-3, 100.0, 2000.0)
    assert 600 < best < 800 and time == pytest.approx(
        model.full_settling_time(M, R_S, best, G_M, C_O, 114e-15, C_L, 10e6, 1e-3))
    with pytest.raises(ValueError, match="high above low"):
        model.settling_optimum(M, R_S, G_M, C_O, 114e-15, C_L, 10e6, 1e-3, 500.0, 500.0)
    with pytest.raises(ValueError, match="c_pi"):
        model.modes(M, R_S, 650.0, G_M, C_O, 0.0, C_L, 10e6)
