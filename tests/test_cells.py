# Cell netlists, corners and bench decks

import re
import shutil

import pytest

from jinsettle import benches, cells, corners

ROOT = cells.ROOT


def test_ota_netlist_renders():
    print("mdac_ota renders with its ports in order")
    text = cells.render("mdac_ota")
    assert ".subckt mdac_ota INP INN OUTP OUTN VCM IBIAS P1 P2 VDD VSS" in text
    assert "{{" not in text and "}}" not in text
    for kind in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"):
        assert kind in text


def test_netlist_has_no_ideal_element():
    print("every element of mdac_ota is a kit device")
    text = cells.render("mdac_ota")
    body = text.split(".subckt", 1)[1].split(".ends", 1)[0].splitlines()[1:]
    elements = [line.split()[0] for line in body if line.strip() and not line.startswith("*")]
    assert elements and all(name.upper().startswith("X") for name in elements)


def test_missing_sizing_key_names_file(tmp_path):
    print("a sizing file without ota.device.m7 names the file and the key")
    text = (ROOT / "design" / "mdac.toml").read_text()
    broken = tmp_path / "mdac.toml"
    broken.write_text("\n".join(line for line in text.splitlines() if not line.startswith("m7 ")))
    with pytest.raises(cells.SizingError, match=r"mdac.toml.*m7"):
        cells.render("mdac_ota", broken)


def test_missing_device_field_names_key(tmp_path):
    print("a device without its width names the key")
    text = (ROOT / "design" / "mdac.toml").read_text().replace("m0 = {w = ", "m0 = {width = ")
    broken = tmp_path / "mdac.toml"
    broken.write_text(text)
    with pytest.raises(cells.SizingError, match=r"ota.device.m0.w"):
        cells.render("mdac_ota", broken)


def test_garbled_and_missing_sizing_file(tmp_path):
    print("a garbled or missing sizing file names the file")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[ota\n")
    with pytest.raises(cells.SizingError, match="garbled.toml"):
        cells.render("mdac_ota", garbled)
    with pytest.raises(cells.SizingError, match="not found"):
        cells.render("mdac_ota", tmp_path / "absent.toml")


def test_cmim_side_against_hand():
    print("a 500 fF square cap_cmim: 1.5 fF/um2 area and 40 aF/um edge")
    side = cells.cmim_side_um(500e-15)
    assert cells.cmim_capacitance(side) == pytest.approx(500e-15, rel=0.002)
    assert side == pytest.approx(18.2, abs=0.05)
    with pytest.raises(cells.SizingError):
        cells.cmim_side_um(0.0)


def test_six_schematic_corners():
    print("five locked corners and ss_cold")
    names = [corner.name for corner in corners.schematic()]
    assert names == ["tt", "ss_hot", "ff_cold", "sf", "fs", "ss_cold"]
    header = corners.header(corners.by_name("ss_hot"))
    assert ".lib cornerMOSlv.lib mos_ss" in header and ".lib cornerCAP.lib cap_wcs" in header
    assert ".temp 85" in header and ".param vdd=1.14" in header


def test_unknown_process_names_kit_and_section():
    print("a process the kit lacks is refused")
    corner = corners.Corner("odd", "nokit", 1.2, 27)
    with pytest.raises(corners.CornerError, match="mos_nokit"):
        corners.header(corner)
    with pytest.raises(corners.CornerError, match="nokit"):
        corners.by_name("nokit")


def test_bench_without_title_refused(tmp_path, monkeypatch):
    print("a deck whose first line is a command has no title")
    (tmp_path / "bad.sp").write_text(".control\nop\n.endc\n.end\n")
    monkeypatch.setattr(benches, "BENCHES", tmp_path)
    with pytest.raises(benches.BenchError, match="bad.sp"):
        benches.read("bad.sp")
    with pytest.raises(benches.BenchError, match="missing"):
        benches.read("absent.sp")


def test_bench_header_follows_title(tmp_path):
    print("the corner header and the netlist follow the title line")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(cells.render("mdac_ota"))
    text = benches.prepare("ota_ac.sp", corners.by_name("tt"), netlist)
    lines = text.splitlines()
    assert lines[0].startswith("mdac_ota open-loop AC")
    assert lines[1] == "* corner tt"
    assert f".include {netlist.resolve()}" in lines
    with pytest.raises(benches.BenchError, match="netlist missing"):
        benches.prepare("ota_ac.sp", corners.by_name("tt"), tmp_path / "absent.spice")


@pytest.mark.parametrize("kind", ["transmission_gate", "bootstrapped"])
def test_mdac_has_no_ideal_element(kind, tmp_path):
    print(f"every element of mdac with every switch plain or every switch boosted ({kind}) is a kit device or "
          f"one of its own cells")
    text = (ROOT / "design" / "mdac.toml").read_text()
    for key, kinds in cells.SWITCH_KINDS.items():
        text = re.sub(rf'^{key} = "\w+"', f'{key} = "{kinds[0] if kind == "transmission_gate" else kinds[-1]}"',
                      text, flags=re.M)
    sizing = tmp_path / "mdac.toml"
    sizing.write_text(text)
    netlist = cells.render("mdac", sizing)
    defined = {line.split()[1] for line in netlist.splitlines() if line.startswith(".subckt")}
    used = set()
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        assert words[0].upper().startswith("X"), line
        cell = [word for word in words if "=" not in word][-1]
        used.add(cell)
    assert used <= defined | {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "mdac_ota", "mdac_caps"}
    assert ("mdac_boot" in defined) == (kind == "bootstrapped")
    assert ("mdac_lift" in defined) == (kind == "bootstrapped")
    assert ("mdac_lift_fb" in defined) == (kind == "bootstrapped")


@pytest.mark.parametrize("line, replacement, message", [
    ('input_switch = "bootstrapped"', "", "mdac.input_switch"),
    ('input_switch = "bootstrapped"', 'input_switch = "nokit_switch"', "nokit_switch"),
    ("cboot = 1.5e-12", "", "mdac.cboot"),
    ("clift = 0.3e-12", "", "mdac.clift"),
    ("clift_fb = 0.6e-12", "", "mdac.clift_fb"),
    ('feedback_switch = "bootstrapped"', "", "mdac.feedback_switch"),
    ('feedback_switch = "bootstrapped"', 'feedback_switch = "boosted"', "mdac.feedback_switch is 'boosted'"),
    ('vcm_switch = "boosted"', 'vcm_switch = "nokit_switch"', "mdac.vcm_switch is 'nokit_switch'"),
    ('short_switch = "boosted"', "", "mdac.short_switch"),
])
def test_input_switch_keys(tmp_path, line, replacement, message):
    print(f"a sizing file with '{line}' changed to '{replacement}' stops the mdac netlist")
    broken = tmp_path / "mdac.toml"
    broken.write_text((ROOT / "design" / "mdac.toml").read_text().replace(line, replacement))
    with pytest.raises(cells.SizingError, match=message):
        cells.render("mdac", broken)
