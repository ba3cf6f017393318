"""OTA measurement tests."""

import math

import numpy as np
import pytest

from jinsettle.measure import (
    MeasureError,
    check,
    dc_gain_db,
    phase_margin,
    saturation_margin,
    settling_time,
    unity_gain_frequency,
    worst,
)
from jinsettle.spice import read_wrdata, run_deck

GM = 1e-3
R1, C1 = 1e6, 1e-12
R2, C2 = 1e3, 0.5e-12

ONE_POLE = f"""* one pole gm into r parallel c
vin in 0 dc 0 ac 1
g1 0 out in 0 {GM}
r1 out 0 {R1}
c1 out 0 {C1}
.control
ac dec 100 1 10g
wrdata ac.dat v(out)
.endc
.end
"""

TWO_POLE = f"""* two gm stages
vin in 0 dc 0 ac 1
g1 0 mid in 0 {GM}
r1 mid 0 {R1}
c1 mid 0 {C1}
g2 0 out mid 0 {GM}
r2 out 0 {R2}
c2 out 0 {C2}
.control
ac dec 100 1 10g
wrdata ac.dat v(out)
.endc
.end
"""

RC_STEP = """* rc step
vin in 0 pulse(0 1 1n 1p 1p 1 2)
r1 in out 1k
c1 out 0 1p
.control
tran 1p 20n 0 5p
wrdata tran.dat v(out)
.endc
.end
"""


def integrator(freq, unity):
    return unity / (1j * freq)


# ngspice against hand calculation

def test_one_pole_against_hand(tmp_path):
    print("one pole: 60 dB, gm/(2 pi C), 90 degrees")
    run = run_deck(ONE_POLE, tmp_path / "one_pole")
    freq, (h,) = read_wrdata(run.folder / "ac.dat", complex=True)

    gain = GM * R1
    pole = 1 / (2 * math.pi * R1 * C1)
    unity = pole * math.sqrt(gain**2 - 1)
    margin = 180 - math.degrees(math.atan(unity / pole))
    print(f"  hand: {20 * math.log10(gain):.3f} dB, {unity / 1e6:.3f} MHz, {margin:.3f} deg")
    assert unity == pytest.approx(GM / (2 * math.pi * C1), rel=1e-4)

    assert dc_gain_db(freq, h) == pytest.approx(20 * math.log10(gain), abs=0.1)
    assert unity_gain_frequency(freq, h) == pytest.approx(unity, rel=0.01)
    assert phase_margin(freq, h) == pytest.approx(margin, abs=1)


def test_two_pole_against_hand(tmp_path):
    print("two poles: exact crossing from |T(jw)| = 1")
    run = run_deck(TWO_POLE, tmp_path / "two_pole")
    freq, (h,) = read_wrdata(run.folder / "ac.dat", complex=True)

    # solve |T|^2 = 1 as a quadratic in w^2
    gain = GM * R1 * GM * R2
    w1 = 1 / (R1 * C1)
    w2 = 1 / (R2 * C2)
    roots = np.roots([1 / (w1 * w2) ** 2, 1 / w1**2 + 1 / w2**2, 1 - gain**2])
    square = max(root.real for root in roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0)
    w_unity = math.sqrt(square)
    unity = w_unity / (2 * math.pi)
    margin = 180 - math.degrees(math.atan(w_unity / w1) + math.atan(w_unity / w2))
    print(f"  hand: {20 * math.log10(gain):.3f} dB, {unity / 1e6:.3f} MHz, {margin:.3f} deg")
    assert 30 < margin < 80

    assert dc_gain_db(freq, h) == pytest.approx(20 * math.log10(gain), abs=0.1)
    assert unity_gain_frequency(freq, h) == pytest.approx(unity, rel=0.01)
    assert phase_margin(freq, h) == pytest.approx(margin, abs=1)


@pytest.mark.parametrize("band", [1e-3, 1e-2])
def test_rc_settling_against_hand(tmp_path, band):
    print(f"rc step settling to {band:g}")
    run = run_deck(RC_STEP, tmp_path / "rc")
    t, (v,) = read_wrdata(run.folder / "tran.dat")
    tau = 1e3 * 1e-12
    expected = tau * math.log(1 / band)
    assert settling_time(t, v, 1.0, band, 1e-9) == pytest.approx(expected, rel=0.01)


# dc gain

def test_dc_gain_span_limit():
    print("first point at the 100x limit")
    unity = 1e8
    for scale, allowed in ((1 - 1e-6, True), (1 + 1e-6, False)):
        first = unity / 100 * scale
        freq = np.logspace(math.log10(first), 9, 301)
        h = integrator(freq, unity)
        if allowed:
            assert dc_gain_db(freq, h) == pytest.approx(40, abs=1e-3)
        else:
            with pytest.raises(MeasureError, match="100x below"):
                dc_gain_db(freq, h)


def test_dc_gain_without_crossing():
    print("sweep ends before unity gain")
    freq = np.logspace(0, 3, 31)
    assert dc_gain_db(freq, integrator(freq, 1e6)) == pytest.approx(120)
    short = np.logspace(0, 1.5, 16)
    with pytest.raises(MeasureError, match="100x below"):
        dc_gain_db(short, integrator(short, 1e6))
    with pytest.raises(MeasureError, match="below 1"):
        dc_gain_db(freq, integrator(freq, 0.5))


@pytest.mark.parametrize("function", [dc_gain_db, unity_gain_frequency, phase_margin])
def test_response_inputs_raise(function):
    print(f"{function.__name__}: empty, unequal, NaN, zero, reversed")
    freq = np.logspace(0, 9, 91)
    h = integrator(freq, 1e6)
    bad = h.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError, match="empty"):
        function([], [])
    with pytest.raises(MeasureError, match="against"):
        function(freq, h[:-1])
    with pytest.raises(MeasureError, match="non-finite"):
        function(freq, bad)
    with pytest.raises(MeasureError, match="zero"):
        function(freq, np.where(freq > 1e7, 0, h))
    with pytest.raises(MeasureError, match="increasing"):
        function(freq[::-1], h)


# unity gain frequency

def test_unity_gain_frequency_exact():
    print("integrator off the grid")
    freq = np.logspace(0, 10, 1001)
    unity = 1.5915e8
    assert unity_gain_frequency(freq, integrator(freq, unity)) == pytest.approx(unity, rel=1e-9)
    assert unity_gain_frequency(freq, integrator(freq, 2 * unity)) == pytest.approx(2 * unity, rel=1e-9)


def test_unity_gain_frequency_edges():
    print("touching 1 against dipping below")
    freq = np.array([1e6, 2e6, 4e6])
    with pytest.raises(MeasureError, match="at or above 1"):
        unity_gain_frequency(freq, np.array([10, 3, 1.0]))
    dip = unity_gain_frequency(freq, np.array([10, 3, 1 - 1e-9]))
    assert dip == pytest.approx(4e6, rel=1e-6)
    with pytest.raises(MeasureError, match="below 1"):
        unity_gain_frequency(freq, np.array([0.9, 0.5, 0.1]))


# phase margin

def lagging(freq, unity, phase_at_unity):
    phase = phase_at_unity * np.log10(freq) / np.log10(unity)
    return (unity / freq) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("epsilon", [1e-3, -1e-3])
def test_phase_margin_around_zero(epsilon):
    print(f"phase at unity gain -180 {epsilon:+g} degrees")
    freq = np.logspace(0, 10, 1001)
    h = lagging(freq, 1e8, -180 + epsilon)
    margin = phase_margin(freq, h)
    assert margin == pytest.approx(epsilon, abs=1e-9)
    assert check("pm", margin, minimum=0).passed == (epsilon > 0)


def test_phase_margin_one_pole_and_sign():
    print("one pole: 90 degrees, inverted loop refused")
    freq = np.logspace(0, 10, 1001)
    pole = 1e3
    h = 1e4 / (1 + 1j * freq / pole)
    unity = pole * math.sqrt(1e4**2 - 1)
    expected = 180 - math.degrees(math.atan(unity / pole))
    assert phase_margin(freq, h) == pytest.approx(expected, abs=0.01)
    assert phase_margin(freq, np.conj(h)) != pytest.approx(expected, abs=1)
    with pytest.raises(MeasureError, match="not positive at DC"):
        phase_margin(freq, -h)


def test_phase_margin_without_crossing():
    print("loop gain never reaches 1")
    freq = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError, match="above 1"):
        phase_margin(freq, 1e6 / (1 + 1j * freq))


# settling

def test_settling_exponential():
    print("sampled exponential")
    t = np.linspace(0, 10, 100001)
    v = 1 - np.exp(-t)
    assert settling_time(t, v, 1, 1e-3, 0) == pytest.approx(math.log(1e3), rel=1e-6)
    assert settling_time(t + 2, v, 1, 1e-3, 2) == pytest.approx(math.log(1e3), rel=1e-6)


@pytest.mark.parametrize("side", [1, -1])
def test_settling_band_edge(side):
    print(f"sample just {'over' if side > 0 else 'under'} the band edge")
    t = np.array([0, 1, 2, 3, 4.0])
    outside = [0, 1, 1 + side * 0.1 * (1 + 1e-6), 1, 1]
    inside = [0, 1, 1 + side * 0.1 * (1 - 1e-6), 1, 1]
    late = settling_time(t, outside, 1, 0.1, 0)
    early = settling_time(t, inside, 1, 0.1, 0)
    assert 2 < late < 2.001
    assert early == pytest.approx(0.9)


def test_settling_start_and_never_outside():
    print("ringing before start is ignored")
    t = np.array([0, 1, 2, 3, 4.0])
    v = [5, -5, 1.05, 1, 1]
    assert settling_time(t, v, 1, 0.1, 2) == 0.0
    at_start = -5 + 0.5 * 6.05
    expected = (0.9 - at_start) / (1.05 - at_start) * 0.5
    assert settling_time(t, v, 1, 0.1, 1.5) == pytest.approx(expected, abs=1e-12)


def test_settling_inputs_raise():
    print("settling: empty, NaN, reversed time, unsettled")
    t = np.array([0, 1, 2, 3.0])
    with pytest.raises(MeasureError, match="empty"):
        settling_time([], [], 1, 0.1, 0)
    with pytest.raises(MeasureError, match="against"):
        settling_time(t, [0, 1, 1], 1, 0.1, 0)
    with pytest.raises(MeasureError, match="non-finite"):
        settling_time(t, [0, np.nan, 1, 1], 1, 0.1, 0)
    with pytest.raises(MeasureError, match="monotonic"):
        settling_time([0, 2, 1, 3], [0, 1, 1, 1], 1, 0.1, 0)
    with pytest.raises(MeasureError, match="still"):
        settling_time(t, [0, 1, 1, 1.125 + 1e-9], 1, 0.125, 0)
    assert settling_time(t, [0, 1, 1, 1.125], 1, 0.125, 0) == pytest.approx(0.875)
    with pytest.raises(MeasureError, match="outside the waveform"):
        settling_time(t, [0, 1, 1, 1], 1, 0.1, 5)
    with pytest.raises(MeasureError, match="undecided"):
        settling_time(t, [0, 1, 1, 1], float("nan"), 0.1, 0)
    with pytest.raises(MeasureError, match="positive"):
        settling_time(t, [0, 1, 1, 1], 1, 0, 0)


# saturation margin

def test_saturation_margin_picks_least():
    print("nmos and pmos margins in both orders")
    devices = {"m1": (0.30, 0.10), "m2": (-0.25, -0.20)}
    assert saturation_margin(devices) == ("m2", pytest.approx(0.05))
    devices = {"m1": (0.12, 0.10), "m2": (-0.45, -0.20)}
    assert saturation_margin(devices) == ("m1", pytest.approx(0.02))


def test_saturation_margin_just_past_zero():
    print("margin of plus and minus 1 uV")
    for delta, passed in ((1e-6, True), (-1e-6, False)):
        name, margin = saturation_margin({"m3": (-(0.2 + delta), -0.2)})
        assert name == "m3" and margin == pytest.approx(delta, abs=1e-12)
        assert check("vdsat margin", margin, minimum=0).passed == passed


def test_saturation_margin_inputs_raise():
    print("saturation: empty, NaN, malformed")
    with pytest.raises(MeasureError, match="no devices"):
        saturation_margin({})
    with pytest.raises(MeasureError, match="undecided"):
        saturation_margin({"m1": (0.3, float("nan"))})
    with pytest.raises(MeasureError, match="undecided"):
        saturation_margin({"m1": (None, 0.1)})
    with pytest.raises(MeasureError, match="expected"):
        saturation_margin({"m1": 0.3})


# worst corner

def test_worst_both_senses_both_orders():
    print("worst min and max with swapped values")
    assert worst({"tt": 1.0, "ss_hot": 2.0}, "min") == ("tt", 1.0)
    assert worst({"tt": 2.0, "ss_hot": 1.0}, "min") == ("ss_hot", 1.0)
    assert worst({"tt": 1.0, "ss_hot": 2.0}, "max") == ("ss_hot", 2.0)
    assert worst({"tt": 2.0, "ss_hot": 1.0}, "max") == ("tt", 2.0)


def test_worst_inputs_raise():
    print("worst: empty, NaN, None, bad sense")
    with pytest.raises(MeasureError, match="no values"):
        worst({}, "min")
    with pytest.raises(MeasureError, match="undecided"):
        worst({"tt": 1.0, "ff_cold": float("nan")}, "max")
    with pytest.raises(MeasureError, match="undecided"):
        worst({"tt": None}, "min")
    with pytest.raises(ValueError, match="sense"):
        worst({"tt": 1.0}, "least")


# limit check

def test_check_limits():
    print("check at and just past each limit")
    assert check("settle_ns", 8.0, maximum=8).passed
    assert not check("settle_ns", 8.0 + 1e-9, maximum=8).passed
    assert check("gain_error_pct", -0.4, minimum=-0.4, maximum=0.4).passed
    assert not check("gain_error_pct", -0.4 - 1e-9, minimum=-0.4, maximum=0.4).passed
    assert not check("gain_error_pct", 0.4 + 1e-9, minimum=-0.4, maximum=0.4).passed
    verdict = check("snr_db", 64.9, minimum=65)
    assert not verdict.passed and "snr_db" in verdict.message and "FAIL" in verdict.message


def test_check_undecided_fails():
    print("check of NaN, None and text")
    for value in (float("nan"), None, "n/a"):
        verdict = check("hd3_dbc", value, maximum=-60)
        assert not verdict.passed and "undecided" in verdict.message
    with pytest.raises(ValueError, match="no limit"):
        check("hd3_dbc", -70)
