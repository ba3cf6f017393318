"""Tests of the extra mismatch seeds."""

import pytest

from jinsettle import corners, seeds
from jinsettle.seeds import SeedError


def test_seed_lists():
    print("seeds from single values and ranges, and lists that must be refused")
    assert seeds.parse("7013-7016,9001") == [7013, 7014, 7015, 7016, 9001]
    for text, shown in (("7024-7013", "backwards"), ("70x3", "not a seed"), ("0", "1 or more"),
                        ("7013,7013", "twice"), ("", "not a seed")):
        with pytest.raises(SeedError, match=shown):
            seeds.parse(text)


def test_worst_seed_first_in_both_orders():
    print("seeds outside the row, the farthest first, whichever order they were run in")
    limits = seeds.window()
    assert limits == (-0.3, 0.3)
    for found in ({7019: -0.448, 7020: 0.31, 7021: -0.1}, {7021: -0.1, 7020: 0.31, 7019: -0.448}):
        assert seeds.outside(found, limits) == [7019, 7020]
    assert seeds.outside({1: -0.2999, 2: 0.2999}, limits) == []
    assert seeds.outside({1: -0.3001}, limits) == [1]
    assert "| 7019 | -0.4480 | no |" in seeds.table({7019: -0.448, 7021: -0.1}, limits)


def test_window_from_a_missing_or_garbled_limits_file(tmp_path):
    print("the Monte Carlo row read from a limits file that is missing, garbled or lacks the row")
    with pytest.raises(SeedError, match="No such file"):
        seeds.window(tmp_path / "absent.toml")
    (tmp_path / "garbled.toml").write_text("[[spec]\nname = 1\n")
    with pytest.raises(SeedError, match="garbled.toml"):
        seeds.window(tmp_path / "garbled.toml")
    (tmp_path / "norow.toml").write_text('[[spec]]\nname = "gain_error"\nmin = -0.4\nmax = 0.4\n')
    with pytest.raises(SeedError, match="no row gain_error_mc"):
        seeds.window(tmp_path / "norow.toml")


def test_run_without_a_figure_fails(tmp_path):
    print("a run folder with no gain.dat")
    with pytest.raises(SeedError, match="no gain error"):
        seeds.figure(tmp_path)


def test_mismatch_sections_of_the_kit():
    print("the tt header with mismatch takes the kit's mismatch sections, and ss_hot's too")
    text = corners.header(corners.by_name("tt"), mismatch=True)
    assert ".lib cornerMOSlv.lib mos_tt_mismatch" in text and ".lib cornerCAP.lib cap_typ_mismatch" in text
    assert "mos_ss_mismatch" in corners.header(corners.by_name("ss_hot"), mismatch=True)
    assert "mismatch" not in corners.header(corners.by_name("tt"))
