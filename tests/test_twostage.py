"""Fit of the two-stage OTA to an AC response."""

import math

import numpy as np
import pytest

from jinsettle import model, switches, twostage

# operating point of mdac_ota at tt, from benches/ota_ac.sp
VALUES = {"gm1": 2.88e-3, "gm2": 2.517e-3, "gds7": 1.037e-4, "cjd7": 2.6e-15, "gds8": 7.37e-5, "cjd8": 8.6e-15,
          "gm4": 2.357e-3, "gmb4": 2.61e-4, "gds4": 1.453e-4, "gm5": 1.913e-3, "gmb5": 3.11e-4, "gds5": 5.35e-5,
          "cc": 4.548e-13, "csense": 5.0e-14, "crefresh": 1.501e-13}
FREQUENCIES = np.logspace(3, 10, 351)


def known():
    """An OTA with the operating point's fixed parts and chosen fitted parts."""
    return model.TwoStage(g_m1=2.8e-3, r_1=500e3, c_1=170e-15, g_m2=VALUES["gm2"],
                          r_2=1 / (VALUES["gds7"] + VALUES["gds8"]),
                          c_2=VALUES["csense"] + VALUES["crefresh"] + VALUES["cjd7"] + VALUES["cjd8"],
                          c_c=VALUES["cc"], g_c=VALUES["gm5"] + VALUES["gmb5"] + VALUES["gds5"], c_p=120e-15,
                          g_fold=VALUES["gm4"] + VALUES["gmb4"] + VALUES["gds4"], c_fold=540e-15)


def test_fit_recovers_a_known_ota():
    print("the fit of a response made by the model itself gives back its parts")
    gain = -model.two_stage_gain(known(), switches.OTA_LOAD, FREQUENCIES)
    found = twostage.fit("tt", FREQUENCIES, gain, VALUES, 230e-15)
    for name in ("g_m1", "r_1", "c_1", "c_p", "c_fold"):
        assert getattr(found.ota, name) == pytest.approx(getattr(known(), name), rel=1e-3), name
    assert found.error_db < 0.01 and found.error_deg < 0.1
    assert found.model_unity_hz == pytest.approx(found.unity_hz, rel=1e-3)


def test_unity_gain_frequency_by_hand():
    print("a one-pole gain of 1000 with its pole at 1 MHz falls through 1 at 1 GHz")
    frequencies = np.logspace(3, 11, 801)
    gain = 1000 / (1 + 1j * frequencies / 1e6)
    assert twostage.unity(frequencies, gain) == pytest.approx(1e9 * math.sqrt(1 - 1e-6), rel=1e-3)
    with pytest.raises(twostage.FitError, match="stays at or above 1"):
        twostage.unity(frequencies, 1e6 / (1 + 1j * frequencies / 1e12))


def test_input_capacitance_by_hand():
    print("200 fF with half of a 1 V drive across it draws j w 0.1 pC")
    frequencies = np.logspace(3, 9, 61)
    current = -1j * 2 * math.pi * frequencies * 200e-15 * 0.5
    assert twostage.input_capacitance(frequencies, current) == pytest.approx(200e-15, rel=1e-6)
    with pytest.raises(twostage.FitError, match="span"):
        twostage.input_capacitance(frequencies[:5], current[:5])
    with pytest.raises(twostage.FitError):
        twostage.input_capacitance(frequencies, -current)


@pytest.mark.parametrize("name, value", [("gm1", None), ("cc", -1e-13), ("gm5", math.nan), ("gds4", "2m"),
                                         ("csense", True)])
def test_fit_refuses_a_bad_operating_point(name, value):
    print(f"an operating point with {name} = {value!r} is refused")
    values = dict(VALUES, **{name: value})
    gain = -model.two_stage_gain(known(), switches.OTA_LOAD, FREQUENCIES)
    with pytest.raises(twostage.FitError, match=name):
        twostage.fit("tt", FREQUENCIES, gain, values, 230e-15)


def test_fit_refuses_a_garbled_response():
    print("a response with a NaN, or shorter than its frequencies, is refused")
    gain = -model.two_stage_gain(known(), switches.OTA_LOAD, FREQUENCIES)
    broken = gain.copy()
    broken[10] = np.nan
    with pytest.raises(twostage.FitError, match="garbled"):
        twostage.fit("tt", FREQUENCIES, broken, VALUES, 230e-15)
    with pytest.raises(twostage.FitError, match="garbled"):
        twostage.fit("tt", FREQUENCIES, gain[:-1], VALUES, 230e-15)


def test_fit_that_cannot_follow_names_its_corner():
    print("a response that no part of the model can follow stops the fit and names the corner")
    gain = -model.two_stage_gain(known(), switches.OTA_LOAD, FREQUENCIES) * np.exp(-1j * FREQUENCIES / 2e8)
    with pytest.raises(twostage.FitError, match="fit at ss_hot does not converge"):
        twostage.fit("ss_hot", FREQUENCIES, gain, VALUES, 230e-15)


def test_read_refuses_missing_files(tmp_path):
    print("a run folder without the AC files is refused")
    with pytest.raises(twostage.FitError, match="fit at tt"):
        twostage.read("tt", tmp_path, VALUES)
