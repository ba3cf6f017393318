"""Supply current of the MDAC against a hand sum of its bias currents."""

import pytest

from jinsettle import benches, cells, corners, spice

# PMOS devices of mdac_ota whose sources sit on VDD
FROM_VDD = ("mb3", "mb8", "mb10", "m0", "m6a", "m6b", "m8a", "m8b", "m10", "m11", "m14a", "m14b")

STATIC = """mdac_ota bias currents with P2 held high
vdd vdd 0 {vdd}
vcm vcm 0 0.6
vcmi vcmi 0 0.4
ib vdd ibias 20u
vp1 p1 0 0
vp2 p2 0 {vdd}
xdut vcmi vcmi outp outn vcm ibias p1 p2 vdd 0 mdac_ota
cl1 outp 0 0.5p
cl2 outn 0 0.5p
bcm xdut.cmfb 0 v = v(xdut.vbl) + 10*((v(outp)+v(outn))/2 - v(vcm))
.control
op
"""


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    paths = []
    for cell in ("mdac", "mdac_ota", "mdac_caps"):
        path = folder / f"{cell}.spice"
        path.write_text(cells.render(cell))
        paths.append(path)
    return paths


MISS = "jinsettle:miss:supply_hand_sum"


@pytest.fixture(scope="module")
def currents(tmp_path_factory, netlists):
    """(OTA at its operating point, hand sum, supply testbench) at tt, in A."""
    tmp_path = tmp_path_factory.mktemp("supply")
    tt = corners.by_name("tt")
    lines = [STATIC.replace("\n", "\n" + corners.header(tt) + f".include {netlists[1]}\n", 1)]
    for device in FROM_VDD:
        lines.append(f"let i_{device} = abs(@n.xdut.x{device}.nsg13_lv_pmos[ids])")
        lines.append(f'echo "i_{device} = $&i_{device}"')
    lines += ["let idd = -vdd#branch", 'echo "idd = $&idd"', ".endc", ".end"]
    static = spice.run_deck("\n".join(lines) + "\n", tmp_path / "static", [f"i_{name}" for name in FROM_VDD] + ["idd"])
    hand = 20e-6 + sum(static.figures[f"i_{name}"] for name in FROM_VDD)

    supply = spice.run_deck(benches.prepare("supply.sp", tt, netlists), tmp_path / "supply", ["idd_ma"])
    measured = supply.figures["idd_ma"] * 1e-3
    print(f"  hand sum {hand * 1e3:.3f} mA, OTA at its operating point {static.figures['idd'] * 1e3:.3f} mA, "
          f"supply testbench {measured * 1e3:.3f} mA")
    return static.figures["idd"], hand, measured


def test_operating_point_against_hand_sum(currents):
    print("the OTA's current at its operating point against IBIAS plus the drain currents of its PMOS sources on VDD")
    static, hand, _ = currents
    assert static == pytest.approx(hand, rel=0.01)


@pytest.mark.xfail(strict=True, reason=f"listed miss {MISS}: the clock buffers, code gates and eight boosting "
                                        f"circuits draw about 18 % on top of the OTA at tt")
def test_supply_against_hand_sum(currents):
    print("supply testbench at tt against the hand sum, within 15 % above it for the charge of gates and buffers")
    _, hand, measured = currents
    assert hand < measured < 1.15 * hand
