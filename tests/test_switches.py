"""Switch on-resistance across each range, and the input switch choice."""

import math

import numpy as np
import pytest

from jinsettle import cells, corners, switches


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    return switches.sweep(tmp_path_factory.mktemp("switches"), ["tt"])


def test_every_switch_across_its_range(swept):
    print("one sweep of every switch at tt, with its points across its range")
    found, points, _ = swept
    assert sorted(switch for switch, _ in found) == sorted(switches.SWITCHES)
    for (switch, _), item in found.items():
        if switch in switches.BOOSTED:
            low, high = switches.BOOSTED[switch].low, switches.BOOSTED[switch].high
        else:
            low, high = switches.PLAIN[switch][2:]
        assert len(item.ohms) == switches.POINTS
        assert item.levels[0] == pytest.approx(low) and item.levels[-1] == pytest.approx(high)
    assert [point.switch for point in points] == switches.SWITCHES


def test_v_over_i_against_gds(swept):
    print("V / I with 10 mV across each switch against 1 / g_ds at the same point, within 10 %")
    for item in swept[1]:
        print(f"  {item.switch} at {item.level:.2f} V: {item.ohms:.1f} ohm against {item.gds_ohms:.1f} ohm")
        assert item.ohms == pytest.approx(item.gds_ohms, rel=0.10)


def test_transmission_gate_is_weakest_inside_its_range(swept):
    print("the input gate is weakest between its ends, and the bootstrapped switch spreads far less")
    found = swept[0]
    gate = found["input", "tt"]
    assert gate.high > max(gate.ohms[0], gate.ohms[-1])
    assert found[switches.BOOT, "tt"].spread < gate.spread / 4


@pytest.mark.parametrize("switch, index", [("input", 10), ("feedback", 0), (switches.BOOT, 20),
                                           ("feedback_boot", 10)])
def test_sweep_against_its_own_operating_point(swept, tmp_path, switch, index):
    print(f"{switch}: a point of the sweep against V / I of an operating point at the same level, within 5 %")
    found, _, gates = swept
    item = found[switch, "tt"]
    level = float(item.levels[index])
    gate = float(gates[switch, "tt"][index]) if switch in switches.BOOSTED else None
    second = switches.dc_point(tmp_path, "tt", switch, level, gate)
    print(f"  at {level:.3f} V: {item.ohms[index]:.2f} ohm in the sweep, {second:.2f} ohm alone")
    assert item.ohms[index] == pytest.approx(second, rel=0.05)


@pytest.mark.parametrize("switch", list(switches.BOOSTED))
def test_boot_gate_lifts_by_nearly_vdd(swept, switch):
    print(f"{switch}: the gate sits 0.9 V to 1.2 V above its input at every level at tt")
    found, _, gates = swept
    lift = gates[switch, "tt"] - found[switch, "tt"].levels
    print(f"  {lift.min():.3f} V to {lift.max():.3f} V")
    assert np.all(lift > 0.9) and np.all(lift < 1.2)


# reading a sweep

def plain_file(folder, rows):
    folder.mkdir(parents=True, exist_ok=True)
    names = " ".join(f"r_{name}" for name in switches.PLAIN)
    lines = [f"v-sweep {names}"] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    (folder / "plain.dat").write_text("\n".join(lines) + "\n")
    return folder


def plain_rows(ohms=100.0):
    return [[index / (switches.POINTS - 1)] + [ohms] * len(switches.PLAIN) for index in range(switches.POINTS)]


def test_plain_file_reads(tmp_path):
    found = switches.read_plain(plain_file(tmp_path / "run", plain_rows()), "tt")
    assert [item.switch for item in found] == list(switches.PLAIN)
    assert found[0].levels[-1] == pytest.approx(0.85)


def test_missing_point_names_switch_corner_and_folder(tmp_path):
    print("a sweep one point short names the switch, the corner and the folder")
    folder = plain_file(tmp_path / "run", plain_rows()[:-1])
    with pytest.raises(switches.SwitchError, match=rf"input at ss_hot: 20 of 21 points in {folder}"):
        switches.read_plain(folder, "ss_hot")


def test_switch_that_never_conducts_fails(tmp_path):
    print("a switch past 1 Mohm at every point never conducts")
    rows = plain_rows()
    for row in rows:
        row[1] = 2e6
    with pytest.raises(switches.SwitchError, match="input at tt: never conducts"):
        switches.read_plain(plain_file(tmp_path / "run", rows), "tt")


def test_switch_that_opens_inside_its_range_fails(tmp_path):
    print("a switch just past 1 Mohm at one level does not conduct there")
    rows = plain_rows()
    rows[20][3] = switches.OPEN_OHMS * 1.01
    with pytest.raises(switches.SwitchError, match="feedback at tt: does not conduct at 0.850 V"):
        switches.read_plain(plain_file(tmp_path / "run", rows), "tt")


def test_garbled_sweep_fails(tmp_path):
    folder = plain_file(tmp_path / "run", plain_rows())
    (folder / "plain.dat").write_text((folder / "plain.dat").read_text().replace("1.000000e+02", "nan", 1))
    with pytest.raises(switches.SwitchError, match="non-finite"):
        switches.read_plain(folder, "tt")


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(switches.SwitchError, match="missing"):
        switches.read_plain(tmp_path, "tt")


def test_boot_sweep_cut_short_fails(tmp_path):
    print("a transient that ends before the last level names the switch and the corner")
    folder = tmp_path / "run"
    folder.mkdir()
    times = np.arange(0, 10 * switches.PERIOD, 1e-9)
    lines = ["time level r gds gate"] + [f"{time:.6e} 0.6 50 50 1.7" for time in times]
    (folder / "boot.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(switches.SwitchError, match=r"input_boot at tt: 9 of 21 points"):
        switches.read_boot(folder, "tt")


# feedback switch against its targets

def fake_sweeps(feedback_ohms, reference_ohms=300.0, corner="tt"):
    levels = np.linspace(0.35, 0.85, len(feedback_ohms))
    return {
        ("feedback", corner): switches.Sweep("feedback", corner, levels, np.array(feedback_ohms, float)),
        ("vrefp", corner): switches.Sweep("vrefp", corner, np.full(3, 0.85), np.full(3, reference_ohms)),
    }


def test_farthest_feedback_point_in_either_order():
    print("the feedback point farthest from the optimum is found whichever end it sits at")
    rising = switches.targets(fake_sweeps([500.0, 1000.0, 4000.0]), 400e-15)[0]
    falling = switches.targets(fake_sweeps([4000.0, 1000.0, 500.0]), 400e-15)[0]
    assert rising.worst_ohms == falling.worst_ohms == 4000.0
    assert rising.worst_level == pytest.approx(0.85) and falling.worst_level == pytest.approx(0.35)
    assert rising.distance == pytest.approx(4000.0 / rising.optimum - 1)
    assert rising.reference_distance == pytest.approx(4000.0 / rising.reference - 1)
    assert rising.reference_level == pytest.approx(0.85) and falling.reference_level == pytest.approx(0.35)
    low = switches.targets(fake_sweeps([100.0, 1000.0, 1500.0]), 400e-15)[0]
    assert low.worst_ohms == 100.0 and low.distance < 0
    assert low.reference_distance == pytest.approx(100.0 / low.reference - 1)


def test_reference_value_by_hand():
    print("r_f_opt = r_s,unit + (m + 1) / g_m with r_s,unit = 300 ohm and g_m of tt")
    found = switches.targets(fake_sweeps([1000.0, 1000.0]), 400e-15)[0]
    g_m, _ = switches.ota_at("tt")
    assert found.r_s == pytest.approx(100.0)
    assert found.reference == pytest.approx(300.0 + 4 / g_m)
    assert found.worst_ns > found.optimum_ns


def test_unknown_corner_fails():
    with pytest.raises(switches.SwitchError, match="nokit_corner"):
        switches.ota_at("nokit_corner")


# input switch choice

def test_prediction_by_hand():
    print("a spread of 78.4 ohm with 400 fF on a 0.25 V tone at 20.3125 MHz gives 1.0 mV, -60.0 dBc")
    error, hd3 = switches.predicted_hd3(78.4, 400e-15, 0.25, 20.3125e6)
    assert error == pytest.approx(78.4 * 400e-15 * 2 * math.pi * 20.3125e6 * 0.25)
    assert hd3 == pytest.approx(-60.0, abs=0.02)


def test_prediction_against_a_numeric_tone():
    print("the formula against the FFT of a tone through R = R0 + R2 v^2, within 0.3 dB")
    amplitude, frequency, c_u, r_0, spread = 0.25, 20.3125e6, 400e-15, 50.0, 100.0
    count = 4096
    phase = 2 * math.pi * np.arange(count) / count
    signal = amplitude * np.sin(phase)
    slope = amplitude * 2 * math.pi * frequency * np.cos(phase)
    lagged = signal - (r_0 + spread * (signal / amplitude) ** 2) * c_u * slope
    spectrum = np.abs(np.fft.rfft(lagged))
    numeric = 20 * math.log10(spectrum[3] / spectrum[1])
    _, predicted = switches.predicted_hd3(spread, c_u, amplitude, frequency)
    print(f"  FFT {numeric:.2f} dBc, formula {predicted:.2f} dBc")
    assert predicted == pytest.approx(numeric, abs=0.3)


@pytest.mark.parametrize("values", [(-1, 400e-15, 0.25, 1e6), (10, 0, 0.25, 1e6), (10, 400e-15, -0.25, 1e6),
                                    (10, 400e-15, 0.25, float("nan"))])
def test_prediction_refuses_bad_input(values):
    with pytest.raises(switches.SwitchError):
        switches.predicted_hd3(*values)


def choice(switch, corner, hd3):
    return switches.Choice(switch, corner, 0.0, 0.0, hd3)


def test_plain_switch_chosen_when_it_meets_the_row():
    print("the plain gate is kept where its worst corner meets -60 dBc")
    found = [choice("input", "tt", -61.0), choice("input", "ss_hot", -60.1), choice(switches.BOOT, "tt", -80.0)]
    assert switches.choose(found, -60).switch == "input"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_just_past_the_row_moves_the_choice(order):
    print("the gate's worst corner at -59.9 dBc, in either order, hands the choice to the bootstrapped switch")
    found = [choice("input", "tt", -65.0), choice("input", "ss_hot", -59.9)][::order]
    found += [choice(switches.BOOT, "tt", -78.0), choice(switches.BOOT, "ss_hot", -75.0)][::order]
    chosen = switches.choose(found, -60)
    assert (chosen.switch, chosen.corner, chosen.hd3_dbc) == (switches.BOOT, "ss_hot", -75.0)


def test_no_switch_meeting_the_row_fails():
    found = [choice("input", "tt", -55.0), choice(switches.BOOT, "tt", -59.0)]
    with pytest.raises(switches.SwitchError, match="best, input_boot, predicts -59.0 dBc"):
        switches.choose(found, -60)
    with pytest.raises(switches.SwitchError):
        switches.choose([], -60)


# mid-supply switch choice

def mid_sweeps(plain_ohms, boosted_ohms, corner_names=("tt", "ss_cold")):
    """Sweeps of every mid-supply switch with the largest resistance of each kind at each corner."""
    found = {}
    for _, plain, boosted in switches.MID_SUPPLY.values():
        for switch, values in ((plain, plain_ohms), (boosted, boosted_ohms)):
            for corner, ohms in zip(corner_names, values):
                found[switch, corner] = switches.Sweep(switch, corner, np.array([0.5, 0.6]), np.array([ohms / 2, ohms]))
    return found


def test_spread_by_hand():
    print("10.3 kohm at ss_cold against 1.39 kohm at tt is a ratio of 7.4")
    found = switches.spreads(mid_sweeps((1388.0, 10310.0), (244.0, 321.0)))
    plain = next(item for item in found if item.switch == "feedback" and item.kind == "plain")
    assert (plain.corner, plain.ohms, plain.reference_ohms) == ("ss_cold", 10310.0, 1388.0)
    assert plain.ratio == pytest.approx(7.428, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_is_the_largest_resistance_in_either_order(order):
    print("each kind is judged at the corner of its largest resistance, in either order")
    names = ("tt", "ss_cold")[::order]
    found = switches.spreads(mid_sweeps((500.0, 4000.0)[::order], (300.0, 100.0)[::order], names))
    for item in found:
        assert item.corner == ("ss_cold" if item.kind == "plain" else "tt")
        assert item.ratio == pytest.approx(8.0 if item.kind == "plain" else 1.0)


@pytest.mark.parametrize("ratio, kind", [(1.99, "plain"), (2.01, "boosted")])
def test_plain_switch_kept_just_inside_the_limit(ratio, kind):
    print(f"a plain switch {ratio} times its tt resistance at its worst corner: the {kind} one is chosen")
    chosen = switches.choose_mid(switches.spreads(mid_sweeps((100.0, 100.0 * ratio), (50.0, 60.0))))
    assert {item.kind for item in chosen.values()} == {kind}


def test_no_mid_supply_switch_meeting_the_limit_fails():
    found = switches.spreads(mid_sweeps((100.0, 1000.0), (100.0, 201.0)))
    with pytest.raises(switches.SwitchError, match="no feedback switch meets 2 times its resistance at tt"):
        switches.choose_mid(found)
    with pytest.raises(switches.SwitchError, match="needs a plain and a boosted sweep"):
        switches.choose_mid([item for item in found if item.kind == "plain"])
    with pytest.raises(switches.SwitchError, match="no sweep of"):
        switches.spreads({})
    with pytest.raises(switches.SwitchError, match="no sweep of feedback at tt"):
        switches.spreads(mid_sweeps((100.0, 100.0), (50.0, 60.0), ("ss_hot", "ss_cold")))


def test_tone_of_the_full_scale_testbench():
    print("the full-scale testbench's tone: 0.25 V on each side at 13/32 of 50 MHz")
    amplitude, frequency = switches.full_scale_tone()
    assert amplitude == pytest.approx(0.25) and frequency == pytest.approx(20.3125e6)


@pytest.mark.parametrize("text, value", [("20n", 20e-9), ("1.5meg", 1.5e6), ("400f", 400e-15), ("3", 3.0)])
def test_spice_values(text, value):
    assert switches.spice_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["20x", "n", "", "{period}"])
def test_garbled_spice_value_fails(text):
    with pytest.raises(switches.SwitchError):
        switches.spice_value(text)


def test_row_limits(tmp_path):
    print("the full-scale HD3 row's limit comes from the locked limits")
    assert corners.limits("hd3_full_scale") == (None, -60)
    with pytest.raises(corners.CornerError, match="no row nokit_row"):
        corners.limits("nokit_row")
    broken = tmp_path / "limits.toml"
    broken.write_text("[[spec]\nname =")
    with pytest.raises(corners.CornerError):
        corners.limits("hd3_full_scale", broken)


def test_missing_switch_key_names_the_file(tmp_path):
    print("a sizing file without mdac.device.refp stops the sweep")
    text = (cells.ROOT / "design" / "mdac.toml").read_text()
    broken = tmp_path / "mdac.toml"
    broken.write_text("\n".join(line for line in text.splitlines() if not line.startswith("refp ")))
    with pytest.raises(cells.SizingError, match="mdac.device.refp"):
        switches.sweep(tmp_path / "run", ["tt"], sizing_path=broken)
