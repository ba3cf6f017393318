"""Switch on-resistance tests."""

import pytest

from jinsettle import cells, switches


@pytest.fixture(scope="module")
def found(tmp_path_factory):
    return switches.resistances(tmp_path_factory.mktemp("switches") / "tt")


def test_every_switch_and_level(found):
    print("one figure for each switch and level of the table")
    expected = [(name, level) for name, (_, levels) in switches.SWITCHES.items() for level in levels]
    assert [(item.switch, item.level) for item in found] == expected


def test_v_over_i_against_gds(found):
    print("V / I with 10 mV across each switch against 1 / g_ds at the same point, within 10 %")
    for item in found:
        print(f"  {item.switch} at {item.level} V: {item.ohms:.1f} ohm against {item.gds_ohms:.1f} ohm")
        assert item.ohms == pytest.approx(item.gds_ohms, rel=0.10)


def test_transmission_gate_is_weakest_mid_rail(found):
    print("the input gate is weakest at 0.6 V")
    inputs = {item.level: item.ohms for item in found if item.switch == "input"}
    assert inputs[0.6] > max(inputs[0.35], inputs[0.85])


def test_missing_switch_key_names_the_file(tmp_path):
    print("a sizing file without mdac.device.refp stops the switch deck")
    text = (cells.ROOT / "design" / "mdac.toml").read_text()
    broken = tmp_path / "mdac.toml"
    broken.write_text("\n".join(line for line in text.splitlines() if not line.startswith("refp ")))
    with pytest.raises(cells.SizingError, match="mdac.device.refp"):
        switches.resistances(tmp_path / "run", sizing_path=broken)
