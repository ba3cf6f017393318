# OTA characterisation figures and budgets

import math
from pathlib import Path

import numpy as np
import pytest

from jinsettle import ota, spice


def row(**changes):
    base = {
        "gain_db": 72.0, "ugf_hz": 5e8, "loop_crossing_hz": 2e8, "phase_margin_deg": 70.0, "idd_ma": 1.6,
        "saturation_margin_v": 0.080, "saturation_device": "m4a",
        "cm_error_mv_vdd": 1.0, "cm_settle_ns_vdd": 100.0, "stage1_cm_v_vdd": 0.5,
        "cm_error_mv_vss": 1.0, "cm_settle_ns_vss": 100.0, "stage1_cm_v_vss": 0.5,
    }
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
