"""MDAC settling model."""

import cmath
import math
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq

# A closed-form waveform is sampled at this many points per fastest time constant.
POINTS_PER_TAU = 40
MOST_POINTS = 2_000_000


class Response(NamedTuple):
    z1: float
    p1: complex
    p2: complex
    alpha: float
    beta: complex
    gamma: complex


class SlewSettling(NamedTuple):
    linear: float
    slew_end: float
    slew_voltage: float
    slew_time: float
    after_slew: float
    total: float


def _positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{name} must be a number, got {value!r}")
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive and finite, got {value}")


def _not_negative(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{name} must be a number, got {value!r}")
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} must be zero or positive and finite, got {value}")


def _ratio(m):
    _positive(m=m)
    return float(m)


def lumped_resistance(r_unit, m):
    """Series resistance of the whole C_s when each of its m units has a switch of r_unit."""
    _positive(r_unit=r_unit, m=m)
    return r_unit / m


def load(c_o, c_po):
    """C_L of the reference: the next stage's unit plus the OTA's own output capacitance."""
    _positive(c_o=c_o)
    _not_negative(c_po=c_po)
    return c_o + c_po


def response(m, r_s, r_f, g_m, c_o, c_l):
    """Zero, poles, alpha, beta and gamma of the reference's MDAC with C_pi neglected.

    beta and gamma turn imaginary and p1, p2 complex when the step rings.
    """
    m = _ratio(m)
    _positive(g_m=g_m, c_o=c_o, c_l=c_l)
    _not_negative(r_s=r_s, r_f=r_f)
    series = r_s + r_f
    if series <= 0:
        raise ValueError("r_s + r_f must be positive")

    # poles from the characteristic polynomial
    denominator = m * c_o * c_l * series
    alpha = (m * c_o * (1 + g_m * r_s) + c_l * (m + 1)) / (2 * denominator)
    product = g_m / denominator
    beta = cmath.sqrt(alpha * alpha - product)
    if beta.imag == 0:
        beta = complex(beta.real, 0.0)

    # zero of the feed-through path
    if g_m * r_f == 1:
        z1 = math.inf
    else:
        z1 = g_m / (c_o * (g_m * r_f - 1))

    # weight of the sinh term, from the initial slope
    slope = alpha + (1 - g_m * r_f) / (m * c_l * series)
    gamma = slope / beta if beta != 0 else complex(math.copysign(math.inf, slope), 0.0)
    return Response(z1, alpha - beta, alpha + beta, alpha, beta, gamma)


def rf_opt(m, r_s, g_m):
    """Feedback resistance at which the zero cancels a pole: m r_s + (m + 1) / g_m."""
    m = _ratio(m)
    _positive(g_m=g_m)
    _not_negative(r_s=r_s)
    return m * r_s + (m + 1) / g_m


class Cancellation(NamedTuple):
    holds: bool
    left: float
    right: float


def cancellation(m, r_s, g_m, c_o, c_l):
    """(m + 1) C_L < m C_o (1 + g_m r_s): at rf_opt the zero then removes the slow pole."""
    m = _ratio(m)
    _positive(g_m=g_m, c_o=c_o, c_l=c_l)
    _not_negative(r_s=r_s)
    left = (m + 1) * c_l
    right = m * c_o * (1 + g_m * r_s)
    return Cancellation(left < right, left, right)


def _error_shape(m, r_s, r_f, g_m, c_o, c_l):
    """Return (alpha, beta, k) of the remaining error (cosh bt + k sinh(bt)/b) e^-at."""
    found = response(m, r_s, r_f, g_m, c_o, c_l)
    series = r_s + r_f
    k = found.alpha + (1 - g_m * r_f) / (_ratio(m) * c_l * series)
    return found.alpha, found.beta, k


def _remaining(t, alpha, beta, k):
    t = np.asarray(t, dtype=float)

    # take critical damping as its limit
    if abs(beta) < 1e-9 * alpha:
        return (1 + k * t) * np.exp(-alpha * t)

    # sum decaying exponentials, which cannot overflow where cosh would
    slow = 0.5 * (1 + k / beta) * np.exp((beta - alpha) * t)
    fast = 0.5 * (1 - k / beta) * np.exp(-(beta + alpha) * t)
    return np.real(slow + fast)


def step(t, m, r_s, r_f, g_m, c_o, c_l):
    """Output step as a fraction of its final value -m V_in, at times t after the edge."""
    t = np.asarray(t, dtype=float)
    if np.any(t < 0) or not np.all(np.isfinite(t)):
        raise ValueError("times must be finite and not negative")
    alpha, beta, k = _error_shape(m, r_s, r_f, g_m, c_o, c_l)
    return 1 - _remaining(t, alpha, beta, k)


def settling_time(m, r_s, r_f, g_m, c_o, c_l, error):
    """Last time after the edge at which the closed-form step lies outside final +/- error.

    error is a fraction of the final output step. The search samples the
    waveform at 40 points per fastest time constant up to the time where an
    envelope of the error falls below the band, then refines the last exit.
    """
    _positive(error=error)
    if error >= 1:
        raise ValueError(f"error must be below 1, got {error}")
    alpha, beta, k = _error_shape(m, r_s, r_f, g_m, c_o, c_l)
    if alpha <= 0 or (beta.imag == 0 and beta.real >= alpha):
        raise ValueError("the closed form does not settle for these values")

    # bound the error by (1 + |k| t) exp(-(alpha - Re beta) t)
    slow = alpha - beta.real
    horizon = math.log(2 / error) / slow
    for _ in range(200):
        if (1 + abs(k) * horizon) * math.exp(-slow * horizon) <= error / 2:
            break
        horizon *= 1.25
    else:
        raise ValueError("no envelope horizon found for the closed form")
    shortest = 1 / (alpha + abs(beta))

    return _last_exit(lambda t: _remaining(t, alpha, beta, k), horizon, shortest, error, "closed form")


def _last_exit(remaining, horizon, shortest, error, what):
    """Last time in [0, horizon] at which |remaining(t)| exceeds error, sampled at POINTS_PER_TAU per shortest."""
    points = int(math.ceil(horizon / shortest * POINTS_PER_TAU)) + 2
    if points > MOST_POINTS:
        raise ValueError(f"{what} needs {points} samples to settle, more than {MOST_POINTS}")

    # find the last sample outside the band and refine its exit
    t = np.linspace(0.0, horizon, points)
    outside = np.abs(remaining(t)) - error
    if outside[-1] > 0:
        raise ValueError(f"{what} is still outside the band at its envelope horizon")
    if not np.any(outside > 0):
        return 0.0
    last = int(np.nonzero(outside > 0)[0][-1])
    exit_time = brentq(lambda x: abs(float(remaining(np.array([x]))[0])) - error, t[last], t[last + 1],
                       xtol=shortest * 1e-9)
    return float(exit_time)


def slow_term_settling(m, r_s, r_f, g_m, c_o, c_l, error):
    """Reference case r_f < r_f_opt: ln((1 + gamma) / (2 error)) / (alpha - beta).

    The reference prints (m + gamma) / m where the slow term's weight is (1 + gamma).
    """
    found = response(m, r_s, r_f, g_m, c_o, c_l)
    _positive(error=error)
    if found.beta.imag != 0:
        raise ValueError("the step rings, so it has no single slow term")
    weight = (1 + found.gamma.real) / 2
    if weight <= error:
        raise ValueError(f"the slow term's weight {weight:.3g} is within the band already")
    return math.log(weight / error) / (found.alpha - found.beta.real)


def optimal_settling_time(m, g_m, c_l, error):
    """(m + 1) C_L / g_m ln(1 / error), the single pole left at r_f_opt."""
    m = _ratio(m)
    _positive(g_m=g_m, c_l=c_l, error=error)
    if error >= 1:
        raise ValueError(f"error must be below 1, got {error}")
    return (m + 1) * c_l / g_m * math.log(1 / error)


def transconductance(i_bias, v_eff):
    """g_m of a pair whose each side carries i_bias at overdrive v_eff: 2 I_bias / V_eff."""
    _positive(i_bias=i_bias, v_eff=v_eff)
    return 2 * i_bias / v_eff


def effective_load(m, c_o, c_l):
    """C_eff = C_L + C_s C_f / (C_s + C_f) with C_s = m C_o and C_f = C_o."""
    m = _ratio(m)
    _positive(c_o=c_o, c_l=c_l)
    return c_l + m * c_o * c_o / (m * c_o + c_o)


def slew_settling(m, v_in, g_m, i_bias, c_o, c_l, error):
    """Slew-limited settling time at r_f_opt, re-derived with consistent signs.

    The linear response -m V_in (1 - exp(-t / tau)), tau = (m + 1) C_L / g_m,
    starts steeper than the slew rate I_bias / C_eff when slewing occurs. Its
    slope falls to the slew rate at t_s1 = tau ln(2 m C_eff V_in / ((m + 1)
    C_L V_eff)), with V_eff = 2 I_bias / g_m, where it has covered V_slew = m
    V_in - I_bias tau / C_eff. The output slews over V_slew in t_slew = C_eff
    V_slew / I_bias and then follows the linear response from t_s1 on, which
    needs t_s3 = tau ln(1 / error) - t_s1. Without slewing t_s1 is zero.
    v_in is the magnitude of the input step and error a fraction of the
    output step.
    """
    m = _ratio(m)
    _positive(v_in=v_in, g_m=g_m, i_bias=i_bias, c_o=c_o, c_l=c_l, error=error)
    if error >= 1:
        raise ValueError(f"error must be below 1, got {error}")
    tau = (m + 1) * c_l / g_m
    c_eff = effective_load(m, c_o, c_l)
    v_eff = 2 * i_bias / g_m
    linear = tau * math.log(1 / error)

    # no slewing when the linear slope never exceeds the slew rate
    steepness = 2 * m * c_eff * v_in / ((m + 1) * c_l * v_eff)
    if steepness <= 1:
        return SlewSettling(linear, 0.0, 0.0, 0.0, linear, linear)

    slew_end = tau * math.log(steepness)
    if slew_end >= linear:
        raise ValueError("slewing lasts beyond the linear settling time, so the form does not apply")
    slew_voltage = m * v_in * (1 - 1 / steepness)
    slew_time = c_eff * slew_voltage / i_bias
    after_slew = linear - slew_end
    return SlewSettling(linear, slew_end, slew_voltage, slew_time, after_slew, slew_time + after_slew)


# circuit with C_pi and r_L

class Modes(NamedTuple):
    rates: np.ndarray
    weights: np.ndarray
    final: float


def modes(m, r_s, r_f, g_m, c_o, c_pi, c_l, r_l):
    """Natural frequencies and weights of the output step, v_out / v_in = final (1 - sum weights e^(rates t)).

    The four nodes are the bottom plate of C_s, the summing node, the bottom
    plate of C_f and the output, solved from C dv/dt + G v = B v_in.
    """
    m = _ratio(m)
    _positive(r_s=r_s, r_f=r_f, g_m=g_m, c_o=c_o, c_pi=c_pi, c_l=c_l, r_l=r_l)
    c_s = m * c_o
    capacitance = np.array([
        [c_s, -c_s, 0, 0],
        [-c_s, c_s + c_pi + c_o, -c_o, 0],
        [0, -c_o, c_o, 0],
        [0, 0, 0, c_l],
    ])
    conductance = np.array([
        [1 / r_s, 0, 0, 0],
        [0, 0, 0, 0],
        [0, 0, 1 / r_f, -1 / r_f],
        [0, g_m, -1 / r_f, 1 / r_f + 1 / r_l],
    ])
    drive = np.array([1 / r_s, 0, 0, 0])

    return _modes(capacitance, conductance, drive, 3)


def _modes(capacitance, conductance, drive, output):
    """Modes of the output node of C dv/dt + G v = B v_in for a unit step of v_in."""
    system = -np.linalg.solve(capacitance, conductance)
    fed = np.linalg.solve(capacitance, drive)
    rates, vectors = np.linalg.eig(system)
    residues = vectors[output] * np.linalg.solve(vectors, fed)

    # drop the mode of the summing node's charge, which never reaches the output
    floating = np.abs(rates) < 1e-9 * np.max(np.abs(rates))
    if np.any(np.abs(residues[floating]) > 1e-9 * np.max(np.abs(residues))):
        raise ValueError("the output integrates the input, so it has no final value")
    rates, residues = rates[~floating], residues[~floating]
    if np.any(rates.real >= 0):
        raise ValueError("the circuit does not settle for these values")
    final = float(np.real(-np.sum(residues / rates)))
    weights = (residues / rates) / final
    return Modes(rates, -weights, final)


def full_settling_time(m, r_s, r_f, g_m, c_o, c_pi, c_l, r_l, error):
    """Last time after the edge at which the step of the circuit with C_pi and r_L lies outside final +/- error."""
    return _modes_settling(modes(m, r_s, r_f, g_m, c_o, c_pi, c_l, r_l), error)


def _modes_settling(found, error):
    _positive(error=error)
    if error >= 1:
        raise ValueError(f"error must be below 1, got {error}")

    def remaining(t):
        return np.real(np.exp(np.outer(t, found.rates)) @ found.weights)

    # bound the error by the sum of the weights' magnitudes
    slow = float(np.min(-found.rates.real))
    total = float(np.sum(np.abs(found.weights)))
    horizon = max(math.log(2 * total / error) / slow, 0.0) + 1 / slow
    # Sample at the pace of the modes that can reach the band, but no finer than the
    # sample count allows, because a mode faster than that is gone long before the last exit.
    significant = np.abs(found.weights) > error / 100
    shortest = 1 / float(np.max(np.abs(found.rates[significant]))) if np.any(significant) else 1 / slow
    shortest = max(shortest, 2 * horizon * POINTS_PER_TAU / MOST_POINTS)
    return _last_exit(remaining, horizon, shortest, error, "circuit")


def settling_optimum(m, r_s, g_m, c_o, c_pi, c_l, r_l, error, low, high, ratio=1.01):
    """(r_f, settling time) with the least settling on a geometric grid of r_f from low to high."""
    return _grid_optimum(lambda r_f: full_settling_time(m, r_s, r_f, g_m, c_o, c_pi, c_l, r_l, error),
                         low, high, ratio)


def _grid_optimum(settle, low, high, ratio):
    _positive(low=low, high=high)
    if not high > low or not ratio > 1:
        raise ValueError("the grid needs high above low and a ratio above 1")
    count = int(math.floor(math.log(high / low) / math.log(ratio))) + 1
    grid = list(low * ratio ** np.arange(count)) + [high]
    times = [settle(value) for value in grid]
    index = int(np.argmin(times))
    return float(grid[index]), float(times[index])


# two-stage OTA

class TwoStage(NamedTuple):
    """Differential half of the two-stage OTA, in SI units.

    The input pair drives g_m1 v_in into the folding node, which holds C_fold
    and whose NMOS cascode passes g_fold v(fold) on into X1. X1 holds r_1 and
    C_1. The second stage pulls g_m2 v(X1) out of the output, which holds r_2
    and C_2 besides the load. C_c runs from the output to the PMOS cascode's
    source P, which holds C_p and passes g_c v(P) on into X1.
    """
    g_m1: float
    r_1: float
    c_1: float
    g_m2: float
    r_2: float
    c_2: float
    c_c: float
    g_c: float
    c_p: float
    g_fold: float
    c_fold: float


def _two_stage_checked(ota):
    if not isinstance(ota, TwoStage):
        raise ValueError(f"ota must be a TwoStage, got {type(ota).__name__}")
    _positive(**ota._asdict())


def _two_stage_matrices(ota, c_load):
    """C and G of the OTA's own nodes (output, X1, P, fold) with c_load on the output, and the input's column of G.

    The gain and the MDAC's modes both take the OTA from here. The output's
    current into r_f is left to the caller."""
    _two_stage_checked(ota)
    capacitance = np.array([
        [c_load + ota.c_2 + ota.c_c, 0, -ota.c_c, 0],
        [0, ota.c_1, 0, 0],
        [-ota.c_c, 0, ota.c_p + ota.c_c, 0],
        [0, 0, 0, ota.c_fold],
    ])
    conductance = np.array([
        [1 / ota.r_2, ota.g_m2, 0, 0],
        [0, 1 / ota.r_1, -ota.g_c, -ota.g_fold],
        [0, 0, ota.g_c, 0],
        [0, 0, 0, ota.g_fold],
    ])
    return capacitance, conductance, np.array([0, 0, 0, -ota.g_m1])


def two_stage_gain(ota, c_load, frequencies):
    """Open-loop gain v_out / v_in of the two-stage OTA into c_load at each frequency in Hz.

    The gain is negative at DC, g_m1 g_m2 r_1 r_2 in magnitude."""
    _not_negative(c_load=c_load)
    capacitance, conductance, pair = _two_stage_matrices(ota, c_load)
    try:
        frequencies = np.asarray(frequencies, dtype=float)
    except TypeError:
        raise ValueError(f"frequencies must be real numbers, got {frequencies!r}") from None
    if frequencies.size == 0 or np.any(frequencies < 0) or not np.all(np.isfinite(frequencies)):
        raise ValueError("frequencies must be finite and not negative")
    found = [np.linalg.solve(conductance + 2j * math.pi * frequency * capacitance, -pair)[0]
             for frequency in frequencies.ravel()]
    return np.array(found).reshape(frequencies.shape)


def two_stage_modes(m, r_s, r_f, c_o, c_pi, c_load, ota):
    """Modes of the MDAC's output step with the two-stage OTA.

    The nodes are the bottom plate of C_s, the summing node, the bottom plate
    of C_f, the output, X1, P and the folding node. c_load is the load outside
    the OTA, the next stage's sampling capacitor."""
    m = _ratio(m)
    _positive(r_s=r_s, r_f=r_f, c_o=c_o, c_pi=c_pi)
    _not_negative(c_load=c_load)
    c_s = m * c_o
    inner_c, inner_g, pair = _two_stage_matrices(ota, c_load)

    # the feedback network on nodes 0 to 3, the OTA on nodes 3 to 6 with the output shared
    capacitance = np.zeros((7, 7))
    conductance = np.zeros((7, 7))
    capacitance[:3, :3] = [[c_s, -c_s, 0], [-c_s, c_s + c_pi + c_o, -c_o], [0, -c_o, c_o]]
    capacitance[3:, 3:] = inner_c
    conductance[0, 0] = 1 / r_s
    conductance[2:4, 2:4] = [[1 / r_f, -1 / r_f], [-1 / r_f, 1 / r_f]]
    conductance[3:, 3:] += inner_g
    conductance[3:, 1] = pair
    drive = np.array([1 / r_s, 0, 0, 0, 0, 0, 0])
    return _modes(capacitance, conductance, drive, 3)


def two_stage_settling_time(m, r_s, r_f, c_o, c_pi, c_load, ota, error):
    """Last time after the edge at which the step with the two-stage OTA lies outside final +/- error."""
    return _modes_settling(two_stage_modes(m, r_s, r_f, c_o, c_pi, c_load, ota), error)


def two_stage_optimum(m, r_s, c_o, c_pi, c_load, ota, error, low, high, ratio=1.01):
    """(r_f, settling time) with the least settling of the two-stage MDAC on a geometric grid of r_f."""
    return _grid_optimum(lambda r_f: two_stage_settling_time(m, r_s, r_f, c_o, c_pi, c_load, ota, error),
                         low, high, ratio)
