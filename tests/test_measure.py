"""OTA measurement tests."""

import math

import numpy as np
import pytest

from jinsettle.measure import (
    MeasureError,
    check,
    overshoot,
    dc_gain_db,
    phase_margin,
    saturation_margin,
    settling_time,
    step_response,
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

# Two gm stages in a loop of beta = 0.25, with a series rz cz on the first
# stage's node. Its zero at 10 MHz sits below the 40 MHz loop crossing, so
# the closed loop keeps a slow pole beside it.
DOUBLET = dict(gm1=1e-3, r1=10e6, c1=1e-12, gm2=1e-3, r2=1e3, c2=0.1e-12, rz=40e3, cz=0.4e-12, beta=0.25)
DOUBLET_STEP = """* two-pole loop with a doublet
vin in 0 pulse(0 0.25 1n 1p 1p 1 2)
eerr err 0 in fb 1
efb fb 0 out 0 {beta}
g1 0 mid err 0 {gm1}
r1 mid 0 {r1}
c1 mid 0 {c1}
rz mid z {rz}
cz z 0 {cz}
g2 0 out mid 0 {gm2}
r2 out 0 {r2}
c2 out 0 {c2}
.control
tran 5p 200n 0 10p
wrdata tran.dat v(out)
.endc
.end
""".format(**DOUBLET)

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


def doublet_by_hand():
    """Final value, closed-loop poles and step residues of the doublet network."""
    d = DOUBLET
    numerator = np.poly1d([d["gm1"] * d["gm2"] * d["rz"] * d["cz"], d["gm1"] * d["gm2"]])
    first = np.poly1d([d["c1"], 1 / d["r1"]]) * np.poly1d([d["rz"] * d["cz"], 1]) + np.poly1d([d["cz"], 0])
    loop = first * np.poly1d([d["c2"], 1 / d["r2"]]) + d["beta"] * numerator
    poles = loop.roots
    residues = [numerator(pole) / (loop.coeffs[0] * pole * np.prod([pole - other for other in poles if other != pole]))
                for pole in poles]
    return 0.25 * numerator(0) / loop(0), poles, [0.25 * residue for residue in residues]


def test_doublet_tail_against_hand(tmp_path):
    print("tail time constant of a loop with a doublet against its slow closed-loop pole")
    final, poles, residues = doublet_by_hand()
    slow = max(poles, key=lambda pole: pole.real)
    assert abs(slow.imag) == 0 and -1 / slow.real == pytest.approx(18.04e-9, rel=0.01)

    # settling of the analytic step response
    t = np.linspace(0, 199e-9, 400001)
    exact = final + sum((residue * np.exp(pole * t)).real for residue, pole in zip(residues, poles))
    outside = np.nonzero(np.abs(exact - final) > 1e-3)[0]
    hand_settle = t[outside[-1]]

    run = run_deck(DOUBLET_STEP, tmp_path / "doublet")
    time, (v,) = read_wrdata(run.folder / "tran.dat")
    response = step_response(time, v, 0.5e-9, 1e-9, 200e-9, final, 1e-3)
    print(f"  hand: slow pole {-1e9 / slow.real:.2f} ns, settling {hand_settle * 1e9:.2f} ns")
    print(f"  run: tail {response.tail * 1e9:.2f} ns, settling {response.settle * 1e9:.2f} ns")
    assert response.tail == pytest.approx(-1 / slow.real, rel=0.05)
    assert response.settle == pytest.approx(hand_settle, rel=0.01)


# step response

def exponential_step(tau=1.0, size=1.0, start=1.0, stop=30.0, points=300001):
    t = np.linspace(0, stop, points)
    v = np.where(t < start, 0.0, size * (1 - np.exp(-(t - start) / tau)))
    return t, v


def test_step_exponential():
    print("exponential step: settling and tail against tau")
    t, v = exponential_step(tau=2.0, stop=60.0)
    response = step_response(t, v, 0.5, 1.0, 60.0, 1.0, 1e-3)
    final = 1 - math.exp(-59 / 2)
    assert response.settle == pytest.approx(2 * math.log(final / 1e-3), rel=1e-4)
    assert response.tail == pytest.approx(2.0, rel=1e-3)
    assert response.size == pytest.approx(final)


@pytest.mark.parametrize("order", ["upper last", "lower last"])
def test_step_band_crossings_both_orders(order):
    print(f"ringing step, the {order.split()[0]} band crossed last")
    t = np.arange(0, 11.0)
    over, under = 1 + 0.1 * 1.01, 1 - 0.1 * 1.01
    late, early = (over, under) if order == "upper last" else (under, over)
    v = [0, 0, 1.5, early, 1, late, 1, 1, 1, 1, 1]
    response = step_response(t, v, 0.5, 1.0, 10.0, 1.0, 0.1)
    assert 4.0 < response.settle < 4.02
    inside = [0, 0, 1.5, early, 1, 1 + (late - 1) * 0.98 / 1.01, 1, 1, 1, 1, 1]
    response = step_response(t, inside, 0.5, 1.0, 10.0, 1.0, 0.1)
    assert 2.0 < response.settle < 3.0


def test_step_size_guard():
    print("a step 6 % short gives no figure, 4.99 % short does, 5.01 % long does not")
    t, v = exponential_step()
    for factor, allowed in ((0.94, False), (1 - 0.0499, True), (1 + 0.0501, False), (1 + 0.0499, True)):
        if allowed:
            step_response(t, v * factor, 0.5, 1.0, 30.0, 1.0, 1e-3)
        else:
            with pytest.raises(MeasureError, match="not within 5%"):
                step_response(t, v * factor, 0.5, 1.0, 30.0, 1.0, 1e-3)
    with pytest.raises(MeasureError, match="not within 5%"):
        step_response(t, -v, 0.5, 1.0, 30.0, 1.0, 1e-3)


def test_step_dead_output():
    print("a dead output gives no figure")
    t = np.linspace(0, 30, 301)
    with pytest.raises(MeasureError, match="not within 5%"):
        step_response(t, np.full_like(t, 0.6), 0.5, 1.0, 30.0, 0.5, 1e-3)


def test_step_inputs_raise():
    print("step: garbled, empty, misplaced and undecided inputs")
    t, v = exponential_step()
    garbled = v.copy()
    garbled[1000] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        step_response(t, garbled, 0.5, 1.0, 30.0, 1.0, 1e-3)
    with pytest.raises(MeasureError, match="empty"):
        step_response([], [], 0.5, 1.0, 30.0, 1.0, 1e-3)
    with pytest.raises(MeasureError, match="outside the waveform"):
        step_response(t, v, 0.5, 1.0, 31.0, 1.0, 1e-3)
    with pytest.raises(MeasureError, match="out of order"):
        step_response(t, v, 2.0, 1.0, 30.0, 1.0, 1e-3)
    with pytest.raises(MeasureError, match="zero"):
        step_response(t, v, 0.5, 1.0, 30.0, 0.0, 1e-3)
    with pytest.raises(MeasureError, match="undecided"):
        step_response(t, v, 0.5, 1.0, float("nan"), 1.0, 1e-3)
    ramp = np.arange(0, 10.0)
    with pytest.raises(MeasureError, match="still"):
        step_response(ramp, ramp / 8, 0.0, 1.0, 8.5, 1.0625, 1e-3)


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


@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_of_a_second_order_step(sign):
    print(f"damping 0.4, sign {sign:+d}: overshoot exp(-pi zeta / sqrt(1 - zeta^2)) by hand")
    zeta, omega = 0.4, 2 * math.pi * 1e8
    t = np.linspace(0, 200e-9, 20001)
    late = np.clip(t - 10e-9, 0, None)
    damped = omega * math.sqrt(1 - zeta ** 2)
    v = sign * (1 - np.exp(-zeta * omega * late) * (np.cos(damped * late)
                                                     + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * late)))
    expected = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert overshoot(t, v, 5e-9, 10e-9, 199e-9) == pytest.approx(expected, rel=1e-3)


def test_overshoot_of_a_monotonic_step_is_zero():
    t = np.linspace(0, 10e-9, 1001)
    v = 1 - np.exp(-np.clip(t - 1e-9, 0, None) / 1e-9)
    assert overshoot(t, v, 0.5e-9, 1e-9, 9.9e-9) == 0.0


def test_overshoot_refuses_undecided_input():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        overshoot(t, np.zeros(11), 1e-9, 2e-9, 9e-9)
    with pytest.raises(MeasureError):
        overshoot(t, np.ones(11), 1e-9, math.nan, 9e-9)
    with pytest.raises(MeasureError):
        overshoot(t, np.where(t > 2e-9, math.nan, 0.0), 1e-9, 2e-9, 9e-9)
