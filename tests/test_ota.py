# OTA characterisation figures and budgets

import math
from pathlib import Path

import numpy as np
import pytest

from jinsettle import ota, spice


def row(**changes):
    base = {
        "gain_db": 72.0, "ugf_hz": 5e8, "loop_crossing_hz": 2e8, "phase_margin_deg": 70.0, "idd_ma": 1.6,
        "idd_nominal_ma": 1.6, "saturation_margin_v": 0.080, "saturation_device": "m4a",
        "cm_error_mv_vdd": 1.0, "cm_settle_ns_vdd": 100.0, "stage1_cm_v_vdd": 0.5,
        "cm_error_mv_vss": 1.0, "cm_settle_ns_vss": 100.0, "stage1_cm_v_vss": 0.5,
        "memory_mv": 0.01, "step_errors": [],
        "least_M4_ua": 60.0, "least_M4_device": "M4A", "least_M5_ua": 50.0, "least_M5_device": "M5B",
        "least_M7_ua": 70.0, "least_M7_device": "M7B", "boost_settle_ns": 4.0, "boost_overshoot": 0.15,
    }
    for case in ota.step_case_names():
        base[f"settle_ns_{case}"] = 5.0
        base[f"tail_ns_{case}"] = 0.7
    base.update(changes)
    return base


def names(found):
    return [name for name, _ in found]


def test_clean_results_have_no_miss():
    print("two corners inside every budget")
    assert ota.misses({"tt": row(), "ss_hot": row(gain_db=65.0)}) == []


def test_gain_at_tt_just_past_limit():
    print("70 dB at tt holds, 69.99 dB misses")
    assert "ota_gain_tt" not in names(ota.misses({"tt": row(gain_db=70.0)}))
    assert "ota_gain_tt" in names(ota.misses({"tt": row(gain_db=69.99)}))


def test_gain_at_corners_worst_in_both_orders():
    print("63.99 dB at one corner misses, in either order")
    for order in (("tt", "ss_hot"), ("ss_hot", "tt")):
        results = {name: row(gain_db=63.99 if name == "ss_hot" else 72.0) for name in order}
        found = dict(ota.misses(results))
        assert "ota_gain_corners" in found
        assert "at ss_hot" in found["ota_gain_corners"]
    assert "ota_gain_corners" not in names(ota.misses({"tt": row(), "fs": row(gain_db=64.0)}))


def test_phase_margin_just_past_limit_both_orders():
    print("60 degrees holds, 59.9 misses at the lower corner")
    assert "ota_phase_margin" not in names(ota.misses({"tt": row(phase_margin_deg=60.0)}))
    for order in (("tt", "ff_cold"), ("ff_cold", "tt")):
        results = {name: row(phase_margin_deg=59.9 if name == "ff_cold" else 75.0) for name in order}
        found = dict(ota.misses(results))
        assert "at ff_cold" in found["ota_phase_margin"]


def test_saturation_margin_names_device_and_corner():
    print("50 mV holds, 49.9 mV misses and names the device")
    assert "ota_saturation_margin" not in names(ota.misses({"tt": row(saturation_margin_v=0.050)}))
    for order in (("tt", "fs"), ("fs", "tt")):
        results = {name: row(saturation_margin_v=0.0499 if name == "fs" else 0.09,
                             saturation_device="m3a1" if name == "fs" else "m0") for name in order}
        found = dict(ota.misses(results))
        assert "M3A1 at fs" in found["ota_saturation_margin"]


def test_common_mode_error_and_settling():
    print("20 mV holds, 20.1 mV misses, an unsettled step misses")
    assert ota.misses({"tt": row(cm_error_mv_vdd=20.0, cm_error_mv_vss=-20.0)}) == []
    assert names(ota.misses({"tt": row(cm_error_mv_vdd=20.1)})) == ["ota_cm_step_tt_vdd"]
    assert names(ota.misses({"tt": row(cm_error_mv_vss=-20.1)})) == ["ota_cm_step_tt_vss"]
    assert names(ota.misses({"tt": row(cm_settle_ns_vss=math.nan)})) == ["ota_cm_step_tt_vss"]


def test_undecided_gain_misses():
    print("a NaN gain is never a pass")
    with pytest.raises(Exception):
        ota.misses({"tt": row(gain_db=math.nan)})


def test_step_budget_just_past_limit_both_orders():
    print("6.5 ns holds, 6.51 ns misses and names the corner and case, in either order")
    assert "ota_step_settling" not in names(ota.misses({"tt": row(settle_ns_dac_up=6.5)}))
    for order in (("tt", "ss_hot"), ("ss_hot", "tt")):
        results = {name: row(settle_ns_dac_down_small=6.51) if name == "ss_hot" else row(settle_ns_to_plus=6.4)
                   for name in order}
        found = dict(ota.misses(results))
        assert "ss_hot (DAC step down, 10 mV copy)" in found["ota_step_settling"]


def test_supply_just_past_limit_both_orders():
    print("1.8 mA at 1.2 V holds, 1.801 mA misses at the higher corner")
    assert "ota_supply" not in names(ota.misses({"tt": row(idd_nominal_ma=1.8)}))
    for order in (("tt", "ff_cold"), ("ff_cold", "tt")):
        results = {name: row(idd_nominal_ma=1.801 if name == "ff_cold" else 1.7) for name in order}
        assert "at ff_cold" in dict(ota.misses(results))["ota_supply"]


def test_residue_memory_just_past_limit():
    print("0.99 mV of residue memory holds, -1.01 mV misses")
    assert "ota_residue_memory" not in names(ota.misses({"tt": row(memory_mv=0.99)}))
    assert "ota_residue_memory" in names(ota.misses({"tt": row(memory_mv=-1.01)}))


def test_undecided_step_is_a_miss():
    print("a corner whose step gave no figure is listed, never passed")
    broken = row(step_errors=["ss_hot to_plus: step of +0.1 is not within 5%"], settle_ns_to_plus=math.nan,
                 tail_ns_to_plus=math.nan)
    found = dict(ota.misses({"tt": row(), "ss_hot": broken}))
    assert "no figure" in found["ota_step_ss_hot"]
    assert "ota_step_settling" not in found
    assert "no figure" in ota.step_table({"ss_hot": broken})
    assert "50 (M5B)" in ota.step_table({"ss_hot": broken})
    assert "not probed" in ota.step_table({"ss_hot": row(least_M5_ua=math.nan)})


def write_step(folder, sign, scale, tau=1e-9, shrink=1.0):
    """An ota_step.dat of ideal exponential steps at the testbench's times."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(290e-9, 430e-9, 5e-12)
    level = sign * ota.STEP_LEVEL * scale * shrink
    out = np.where(time < ota.STEP_P2, -level, level * (1 - np.exp(-(time - ota.STEP_P2) / tau)))
    out = np.where((time > 300e-9) & (time < ota.STEP_P2), 0.0, out)
    late = time >= ota.STEP_DAC
    out[late] = level - 2 * level * (1 - np.exp(-(time[late] - ota.STEP_DAC) / tau))
    np.savetxt(folder / "ota_step.dat", np.column_stack([time, out]))
    return spice.Run({}, folder, folder / "deck.log")


@pytest.mark.parametrize("sign,scale", [(1, 1.0), (-1, 1.0), (1, 0.01), (-1, 0.01)])
def test_step_figures_on_ideal_steps(tmp_path, sign, scale):
    print(f"ideal 1 ns steps, sign {sign:+d}, scale {scale:g}: settling against tau ln(step / band)")
    figures = ota.step_figures(write_step(tmp_path / "run", sign, scale), "tt", sign, scale)
    assert len(figures) == 4
    for (case, *_), size in zip(ota.step_cases(sign, scale), (0.5, 1.0)):
        assert figures[f"settle_ns_{case}"] == pytest.approx(math.log(size / 1e-3), rel=1e-3)
        assert figures[f"tail_ns_{case}"] == pytest.approx(1.0, rel=1e-3)


def test_step_figures_short_step_names_corner_and_folder(tmp_path):
    print("a step 6 % short raises with the corner and the run folder")
    folder = tmp_path / "ss_hot_step_p"
    with pytest.raises(ota.CharacterisationError, match=r"ss_hot to_plus: step .* not within 5%.*ss_hot_step_p"):
        ota.step_figures(write_step(folder, 1, 1.0, shrink=0.94), "ss_hot", 1, 1.0)


def test_step_figures_dead_output(tmp_path):
    print("a dead output raises")
    folder = tmp_path / "run"
    folder.mkdir()
    time = np.arange(290e-9, 430e-9, 1e-10)
    np.savetxt(folder / "ota_step.dat", np.column_stack([time, np.zeros_like(time)]))
    with pytest.raises(ota.CharacterisationError, match="not within 5%"):
        ota.step_figures(spice.Run({}, folder, folder / "deck.log"), "tt", 1, 1.0)


def test_step_figures_garbled_and_missing(tmp_path):
    print("a garbled or missing step waveform raises with the corner")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "ota_step.dat").write_text("2.9e-07 0.0\n2.91e-07 oops\n")
    with pytest.raises(ota.CharacterisationError, match="fs: .*ota_step.dat"):
        ota.step_figures(spice.Run({}, folder, folder / "deck.log"), "fs", 1, 1.0)
    with pytest.raises(ota.CharacterisationError, match="tt: .*missing"):
        ota.step_figures(spice.Run({}, tmp_path, tmp_path / "deck.log"), "tt", 1, 1.0)


def write_cm(folder, time, common, stage1):
    folder.mkdir(parents=True, exist_ok=True)
    data = np.column_stack([time, common, time, stage1])
    np.savetxt(folder / "ota_cm.dat", data)
    return spice.Run({}, folder, folder / "deck.log")


def test_cm_figures_on_a_known_decay(tmp_path):
    print("common mode decaying from 1.2 V with a 20 ns time constant")
    time = np.linspace(0, 260e-9, 5201)
    tau = 20e-9
    common = np.where(time < ota.RELEASE, 1.2, ota.VCM + (1.2 - ota.VCM) * np.exp(-(time - ota.RELEASE) / tau))
    figures = ota.cm_figures(write_cm(tmp_path / "run", time, common, np.full_like(time, 0.5)))
    expected = tau * math.log((1.2 - ota.VCM) / ota.CM_BAND)
    assert figures["cm_settle_ns"] == pytest.approx(expected * 1e9, rel=0.01)
    remaining = (1.2 - ota.VCM) * math.exp(-(ota.CM_SAMPLE - ota.RELEASE) / tau)
    assert figures["cm_error_mv"] == pytest.approx(remaining * 1e3, rel=0.01)


def test_cm_figures_latched_output(tmp_path):
    print("an output latched at the rail gives no settling time and a large error")
    time = np.linspace(0, 260e-9, 2601)
    figures = ota.cm_figures(write_cm(tmp_path / "run", time, np.full_like(time, 1.2), np.full_like(time, 0.1)))
    assert math.isnan(figures["cm_settle_ns"])
    assert figures["cm_error_mv"] == pytest.approx(600.0)


def test_cm_figures_short_transient(tmp_path):
    print("a transient that stops before the tenth cycle raises")
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(ota.CharacterisationError):
        ota.cm_figures(write_cm(tmp_path / "run", time, np.full_like(time, 0.6), np.full_like(time, 0.5)))


def test_cm_figures_garbled_file(tmp_path):
    print("a garbled waveform file raises and names the file")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "ota_cm.dat").write_text("0 0.6 0 0.5\n1e-9 x 1e-9 0.5\n")
    with pytest.raises(spice.SpiceError, match="ota_cm.dat"):
        ota.cm_figures(spice.Run({}, folder, folder / "deck.log"))


def test_cm_figures_missing_file(tmp_path):
    print("a missing waveform file raises")
    with pytest.raises(spice.SpiceError, match="missing"):
        ota.cm_figures(spice.Run({}, tmp_path, tmp_path / "deck.log"))


def test_doc_without_markers_raises(tmp_path):
    print("a document without the table markers is refused")
    doc = tmp_path / "ota.md"
    doc.write_text("# OTA\n")
    with pytest.raises(ota.CharacterisationError, match="markers"):
        ota.write_doc(doc, {"tt": row()}, [], "test")


def test_booster_overshoot_just_past_limit_both_orders():
    print("25 % of booster overshoot holds, 25.1 % misses at the higher corner")
    assert "ota_booster_overshoot" not in names(ota.misses({"tt": row(boost_overshoot=0.25)}))
    for order in (("tt", "ff_cold"), ("ff_cold", "tt")):
        results = {name: row(boost_overshoot=0.251 if name == "ff_cold" else 0.10) for name in order}
        assert "at ff_cold" in dict(ota.misses(results))["ota_booster_overshoot"]
    assert "ota_booster_overshoot" not in names(ota.misses({"tt": row(boost_overshoot=math.nan)}, probes=False))


def write_boost(folder, zeta=0.5, zeta_b=None, other=1.0):
    """An ota_boost.dat whose folding nodes step by -1 mV, FB by other times that, as second-order loops."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, 40e-9, 2e-12)
    omega = 2 * np.pi * 1e9
    late = np.clip(time - ota.BOOST_EDGE, 0, None)

    def shape(damping):
        damped = omega * np.sqrt(1 - damping ** 2)
        return 1 - np.exp(-damping * omega * late) * (np.cos(damped * late)
                                                      + damping / np.sqrt(1 - damping ** 2) * np.sin(damped * late))

    fa = 0.3 - ota.BOOST_STEP * shape(zeta)
    fb = 0.3 - ota.BOOST_STEP * other * shape(zeta if zeta_b is None else zeta_b)
    np.savetxt(folder / "ota_boost.dat", np.column_stack([time, fa, fb]))
    return spice.Run({}, folder, folder / "deck.log")


def test_boost_figures_against_the_second_order_step(tmp_path):
    print("damping 0.5: overshoot exp(-pi zeta / sqrt(1 - zeta^2)) = 16.3 % by hand")
    figures = ota.boost_figures(write_boost(tmp_path / "run"), "tt")
    assert figures["boost_overshoot"] == pytest.approx(math.exp(-math.pi * 0.5 / math.sqrt(0.75)), abs=0.002)
    # the 1 % envelope exp(-zeta omega t) / sqrt(1 - zeta^2) = 0.01 bounds the settling time from above
    bound = math.log(100 / math.sqrt(0.75)) / (0.5 * 2 * math.pi * 1e9) * 1e9
    assert 0.5 * bound < figures["boost_settle_ns"] <= bound


@pytest.mark.parametrize("zeta_a, zeta_b", [(0.3, 0.7), (0.7, 0.3)])
def test_boost_figures_take_the_worse_side(tmp_path, zeta_a, zeta_b):
    print(f"damping {zeta_a} on FA and {zeta_b} on FB: the overshoot of damping 0.3")
    run = write_boost(tmp_path / "run", zeta=zeta_a, zeta_b=zeta_b)
    expected = math.exp(-math.pi * 0.3 / math.sqrt(1 - 0.09))
    assert ota.boost_figures(run, "tt")["boost_overshoot"] == pytest.approx(expected, abs=0.002)


@pytest.mark.parametrize("other, passes", [(0.801, True), (0.79, False), (1.049, True), (1.06, False), (-1.0, False)])
def test_boost_step_follow(tmp_path, other, passes):
    print(f"folding node following by {other:.1%} of the 1 mV step: {'holds' if passes else 'fails'}")
    run = write_boost(tmp_path / "run", other=other)
    if passes:
        assert ota.boost_figures(run, "tt")["boost_overshoot"] > 0
    else:
        with pytest.raises(ota.CharacterisationError, match="moves by"):
            ota.boost_figures(run, "tt")


def test_boost_file_missing_or_garbled_fails(tmp_path):
    run = spice.Run({}, tmp_path, tmp_path / "deck.log")
    with pytest.raises(ota.CharacterisationError, match="missing"):
        ota.boost_figures(run, "tt")
    (tmp_path / "ota_boost.dat").write_text("0 0.3 0.3\n1e-9 0.3 garbled\n")
    with pytest.raises(ota.CharacterisationError, match="not numeric"):
        ota.boost_figures(run, "tt")
