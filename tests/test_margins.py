"""OTA saturation margins read from the gain testbench."""

import math
import shutil

import pytest

from jinsettle import benches, cells, corners, margins, measure, ota, post, spice

CASES = cells.ROOT / "tests" / "cases"
NAMES = ["v(x1.sn)", "v(x1.sp)", "v(outp)", "v(outn)",
         "@n.x1.xota.xm4a.nsg13_lv_nmos[vds]", "@n.x1.xota.xm4a.nsg13_lv_nmos[vdss]",
         "@n.x1.xota.xm3a1.nsg13_lv_nmos[vds]", "@n.x1.xota.xm3a1.nsg13_lv_nmos[vdss]", "v(samp)"]


def case(tmp_path, name):
    shutil.copyfile(CASES / name, tmp_path / margins.DATA)
    return tmp_path


def test_margin_just_inside_and_just_past(tmp_path):
    print("M4A 50.5 mV and M3A1 49.5 mV above saturation against 50 mV")
    summing, output, pairs = margins.read(case(tmp_path, "margins_clean.dat"), NAMES)
    found = margins.least(pairs)
    assert found["m4a"] == pytest.approx(0.0505, abs=1e-9)
    assert found["m3a1"] == pytest.approx(0.0495, abs=1e-9)
    assert margins.past(found) == ["m3a1"]


def test_gain_of_the_clean_case(tmp_path):
    print("the output moves 2500 times the summing-node difference, 67.96 dB by hand")
    summing, output, _ = margins.read(case(tmp_path, "margins_clean.dat"), NAMES)
    gain, positive = margins.gain_db(summing, output)
    assert gain == pytest.approx(20 * math.log10(2500), abs=1e-6)
    assert positive


@pytest.mark.parametrize("values, order", [({"m3a1": 0.02, "m4a": 0.03}, ["m3a1", "m4a"]),
                                           ({"m3a1": 0.03, "m4a": 0.02}, ["m4a", "m3a1"])])
def test_past_lists_the_least_first(values, order):
    assert margins.past(values) == order


@pytest.mark.parametrize("vds, vdsat, expected", [([0.30, 0.20], [0.25, 0.14], 0.05),
                                                  ([0.20, 0.30], [0.14, 0.25], 0.05)])
def test_least_takes_the_worst_point(vds, vdsat, expected):
    assert margins.least({"m4a": (vds, vdsat)})["m4a"] == pytest.approx(expected)


def test_least_refuses_an_undecided_point():
    with pytest.raises(margins.MarginError, match="undecided"):
        margins.least({"m4a": ([0.3, math.nan], [0.2, 0.2])})


def test_missing_file_fails(tmp_path):
    with pytest.raises(margins.MarginError, match="missing"):
        margins.read(tmp_path, NAMES)


def test_garbled_file_fails(tmp_path):
    with pytest.raises(margins.MarginError, match="not numeric"):
        margins.read(case(tmp_path, "margins_garbled.dat"), NAMES)


def test_four_conversions_fail(tmp_path):
    with pytest.raises(margins.MarginError, match="4 sample edges"):
        margins.read(case(tmp_path, "margins_four_edges.dat"), NAMES)


def test_other_vectors_fail(tmp_path):
    with pytest.raises(margins.MarginError, match="header"):
        margins.read(case(tmp_path, "margins_clean.dat"), NAMES[:4] + NAMES[6:])


def test_netlist_without_a_budget_device_fails():
    text = cells.render("mdac_ota")
    dropped = "\n".join(line for line in text.splitlines() if not line.startswith("XM4A "))
    with pytest.raises(margins.MarginError, match="m4a"):
        margins.devices(dropped)


def test_offset_puts_a_source_in_one_gate():
    text = margins.offset(cells.render("mdac_ota"), "m7a", -0.002)
    assert "VSHIFT_M7A X1A_SHIFT_M7A X1A -0.002" in text
    assert "XM7A OUTP X1A_SHIFT_M7A VSS VSS" in text
    with pytest.raises(margins.MarginError, match="nokit"):
        margins.offset(text, "nokit", 0.001)


CM_MISS = "jinsettle:miss:margins_at_vcmi"


@pytest.fixture(scope="module")
def middle(tmp_path_factory):
    """Margins at zero residue in P2 of the gain testbench at tt, and the summing nodes' common mode there."""
    for path in benches.MDAC_NETLISTS:
        if not path.is_file():
            pytest.fail(f"{path} missing, run make netlists first")
    tmp_path = tmp_path_factory.mktemp("middle")
    tt = corners.by_name("tt")
    folder, _, _, _ = margins.run(tt, workdir=tmp_path / "margins")
    _, _, pairs = margins.read(folder, margins.deck(tt, workdir=tmp_path / "margins")[1])
    names = post.vector_names(folder, "margins.dat")
    scale, values = spice.read_wrdata(folder / "margins.dat", len(names))
    clock = values[names.index("v(samp)")]
    common = (values[names.index("v(x1.sn)")] + values[names.index("v(x1.sp)")]) / 2
    _, reads = measure.sample_at_edges(scale, common, clock)
    return tmp_path, pairs, float(reads[margins.POINTS // 2])


@pytest.mark.parametrize("level", [
    pytest.param("vcmi", marks=pytest.mark.xfail(
        strict=True, reason=f"listed miss {CM_MISS}: the summing nodes sit about 6 mV below VCMI in P2")),
    "p2",
])
def test_middle_point_against_the_ac_testbench(middle, level):
    tmp_path, pairs, common = middle
    print(f"tt: margins at zero residue in P2 against the operating point of benches/ota_ac.sp, with its inputs "
          f"at {'VCMI' if level == 'vcmi' else 'the summing nodes of P2'} ({common:.4f} V in P2)")
    tt = corners.by_name("tt")
    figures = ["idd"] + [f"{kind}_{device}" for device in ota.SATURATED for kind in ("vds", "vdsat")]
    text = benches.prepare("ota_ac.sp", tt, benches.MDAC_NETLISTS[0], {"probes": 1})
    if level == "p2":
        assert text.count("vcmi vcmi 0 0.4") == 1
        text = text.replace("vcmi vcmi 0 0.4", f"vcmi vcmi 0 {common:.6f}")
    op = spice.run_deck(text, tmp_path / f"ac_{level}", figures)
    middle_point = margins.POINTS // 2
    for device in ota.SATURATED:
        vds, vdsat = pairs[device]
        here = abs(vds[middle_point]) - abs(vdsat[middle_point])
        there = abs(op.figures[f"vds_{device}"]) - abs(op.figures[f"vdsat_{device}"])
        print(f"  {device:6s} {here * 1e3:6.1f} mV in P2, {there * 1e3:6.1f} mV in the AC testbench")
        assert here == pytest.approx(there, abs=0.005)
