"""Two-stage OTA of the settling model, fitted to the OTA's characterisation."""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

from . import benches, cells, corners, measure, model, spice, switches
from .errors import Error

NETLIST = cells.ROOT / "build" / "cells" / "mdac_ota.spice"
FIGURES = ("gm1", "gm2", "gds7", "cjd7", "gds8", "cjd8", "gm4", "gmb4", "gds4", "gm5", "gmb5", "gds5", "cc",
           "csense", "crefresh")

# The fit spans three decades up to the unity-gain frequency, which holds the loop crossing
# of the MDAC. The input capacitance is read at INPUT_AT, where the servo is open.
FIT_BELOW = 1000.0
FIT_ABOVE = 1.0
INPUT_AT = 1e6
# function evaluations of the fit at most, and its starting node capacitances in F
MOST_EVALUATIONS = 2000
START_C_1 = 60e-15
START_C_P = 50e-15
START_C_FOLD = 300e-15
# bounds of every fitted capacitance in F, and of g_m1 against its operating point
LEAST_C = 0.1e-15
MOST_C = 5e-12
GM_RANGE = 3.0
# A fit that leaves more than this between the model and the AC response in the band has not converged.
MOST_ERROR_DB = 1.0
MOST_ERROR_DEG = 5.0


class FitError(Error, ValueError):
    pass


class Fit(NamedTuple):
    corner: str
    ota: model.TwoStage
    c_pi: float
    operating: dict
    band: tuple
    error_db: float
    error_deg: float
    unity_hz: float
    model_unity_hz: float


def ac_job(corner_name, folder, netlist=NETLIST):
    text = benches.prepare("ota_ac.sp", corners.by_name(corner_name), netlist, {"probes": 1})
    return spice.Job(f"{corner_name} ac for the fit", text, Path(folder) / corner_name, list(FIGURES))


def _checked(corner, values):
    for name in FIGURES:
        value = values.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise FitError(f"fit at {corner}: operating-point figure {name} is {value!r}, not a positive number")


def unity(frequencies, gain):
    """Frequency where |gain| falls through 1, as the OTA characterisation reads it."""
    try:
        return measure.unity_gain_frequency(frequencies, gain)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None


def input_capacitance(frequencies, current, at=INPUT_AT):
    """Capacitance of one input from the current of its source with half the differential drive across it."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size < 2 or not (frequencies[0] <= at <= frequencies[-1]):
        raise FitError(f"the input current does not span {at:g} Hz")
    value = np.interp(at, frequencies, -np.imag(current)) / (2 * math.pi * at * 0.5)
    if not math.isfinite(value) or value <= 0:
        raise FitError(f"the input capacitance at {at:g} Hz is {value!r}")
    return float(value)


def fit(corner, frequencies, gain, values, c_pi, load=switches.OTA_LOAD):
    """The two-stage OTA whose open-loop gain into load best matches the AC testbench's.

    g_m2, r_2, C_2, C_c, g_c and g_fold are taken from the operating point, C_2 as
    the CMFB capacitors of P2 and the drains of M7A and M8A. g_m1, r_1, C_1, C_p
    and C_fold are fitted to the gain, in magnitude and phase, on a log grid
    from FIT_BELOW under to FIT_ABOVE times the unity-gain frequency."""
    _checked(corner, values)
    frequencies = np.asarray(frequencies, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequencies.size < 10 or frequencies.shape != gain.shape or not np.all(np.isfinite(gain)):
        raise FitError(f"fit at {corner}: the AC response is missing or garbled")
    if not (isinstance(c_pi, (int, float)) and math.isfinite(c_pi) and c_pi > 0):
        raise FitError(f"fit at {corner}: input capacitance {c_pi!r}")
    unity_hz = unity(frequencies, gain)
    inside = (frequencies >= unity_hz / FIT_BELOW) & (frequencies <= unity_hz * FIT_ABOVE)
    if np.count_nonzero(inside) < 10:
        raise FitError(f"fit at {corner}: fewer than ten points in the band of the fit")
    band_f, band_gain = frequencies[inside], gain[inside]

    # fixed by the operating point
    fixed = dict(g_m2=values["gm2"], r_2=1 / (values["gds7"] + values["gds8"]),
                 c_2=values["csense"] + values["crefresh"] + values["cjd7"] + values["cjd8"], c_c=values["cc"],
                 g_c=values["gm5"] + values["gmb5"] + values["gds5"], g_fold=values["gm4"] + values["gmb4"] + values["gds4"])
    start_r_1 = abs(gain[0]) / (values["gm1"] * fixed["g_m2"] * fixed["r_2"])

    def build(logs):
        g_m1, r_1, c_1, c_p, c_fold = np.exp(logs)
        return model.TwoStage(g_m1=g_m1, r_1=r_1, c_1=c_1, c_p=c_p, c_fold=c_fold, **fixed)

    # The testbench's OUTP follows INP, the model's output is inverted.
    def residual(logs):
        logged = np.log(-model.two_stage_gain(build(logs), load, band_f) / band_gain)
        return np.concatenate([logged.real, logged.imag])

    start = np.log([values["gm1"], start_r_1, START_C_1, START_C_P, START_C_FOLD])
    low = np.log([values["gm1"] / GM_RANGE, start_r_1 / 100, LEAST_C, LEAST_C, LEAST_C])
    high = np.log([values["gm1"] * GM_RANGE, start_r_1 * 100, MOST_C, MOST_C, MOST_C])
    try:
        found = least_squares(residual, start, bounds=(low, high), max_nfev=MOST_EVALUATIONS)
    except (ValueError, np.linalg.LinAlgError) as error:
        raise FitError(f"fit at {corner} does not converge: {error}") from None
    if not found.success or not np.all(np.isfinite(found.x)):
        raise FitError(f"fit at {corner} does not converge: {found.message}")
    pinned = [name for name, value, a, b in zip(("g_m1", "r_1", "C_1", "C_p", "C_fold"), found.x, low, high)
              if min(value - a, b - value) < 1e-6]
    if pinned:
        raise FitError(f"fit at {corner} does not converge: {', '.join(pinned)} ended on a bound")
    ota = build(found.x)
    ratio = -model.two_stage_gain(ota, load, band_f) / band_gain
    error_db = float(np.max(np.abs(20 * np.log10(np.abs(ratio)))))
    error_deg = float(np.max(np.abs(np.degrees(np.angle(ratio)))))
    if error_db > MOST_ERROR_DB or error_deg > MOST_ERROR_DEG:
        raise FitError(f"fit at {corner} does not converge: {error_db:.2f} dB and {error_deg:.1f} degrees from the "
                       f"AC response, against {MOST_ERROR_DB:g} dB and {MOST_ERROR_DEG:g} degrees")
    model_gain = -model.two_stage_gain(ota, load, frequencies)
    return Fit(corner, ota, float(c_pi), dict(values), (float(band_f[0]), float(band_f[-1])), error_db, error_deg,
               unity_hz, unity(frequencies, model_gain))


def read(corner, folder, figures):
    try:
        frequencies, (gain,) = spice.read_wrdata(Path(folder) / "ota_ac.dat", vectors=1, complex=True)
        input_f, (current,) = spice.read_wrdata(Path(folder) / "ota_input.dat", vectors=1, complex=True)
    except spice.SpiceError as error:
        raise FitError(f"fit at {corner}: {error}") from None
    return fit(corner, frequencies, gain, figures, input_capacitance(input_f, current))


def fit_corners(folder, corner_names, netlist=NETLIST, workers=None):
    """{corner: Fit} from one AC run of the OTA at each corner."""
    jobs = [ac_job(name, folder, netlist) for name in corner_names]
    runs = spice.run_many(jobs, workers=workers)
    return {name: read(name, run.folder, run.figures) for name, run in zip(corner_names, runs)}


def settling(found, r_s, c_u, r_f):
    """Settling time of the MDAC with the fitted OTA at one r_f."""
    return model.two_stage_settling_time(switches.UNITS, r_s, r_f, c_u, found.c_pi, switches.LOAD, found.ota,
                                         switches.BAND)


def optimum(found, r_s, c_u, low, high):
    """(r_f, settling time) of the MDAC with the fitted OTA, least on a 1 % grid from low to high."""
    return model.two_stage_optimum(switches.UNITS, r_s, c_u, found.c_pi, switches.LOAD, found.ota, switches.BAND,
                                   low, high)


def fit_table(fits):
    lines = ["| Corner | g_m1 (mS), operating point | g_m1 (mS), fit | r_1 (kΩ) | C_1 (fF) | g_fold (mS) | C_fold (fF) | "
             "g_m2 (mS) | r_2 (kΩ) | C_2 (fF) | C_c (fF) | g_c (mS) | C_p (fF) | C_pi (fF) | Largest error (dB, °) | "
             "Unity-gain frequency, AC and model (MHz) |",
             "|---" * 16 + "|"]
    for item in fits:
        ota = item.ota
        lines.append(
            f"| {item.corner} | {item.operating['gm1'] * 1e3:.2f} | {ota.g_m1 * 1e3:.2f} | {ota.r_1 / 1e3:.0f} | "
            f"{ota.c_1 * 1e15:.0f} | {ota.g_fold * 1e3:.2f} | {ota.c_fold * 1e15:.0f} | {ota.g_m2 * 1e3:.2f} | {ota.r_2 / 1e3:.2f} | {ota.c_2 * 1e15:.0f} | "
            f"{ota.c_c * 1e15:.0f} | {ota.g_c * 1e3:.2f} | {ota.c_p * 1e15:.0f} | {item.c_pi * 1e15:.0f} | "
            f"{item.error_db:.2f}, {item.error_deg:.1f} | {item.unity_hz / 1e6:.0f}, {item.model_unity_hz / 1e6:.0f} |")
    return "\n".join(lines)
