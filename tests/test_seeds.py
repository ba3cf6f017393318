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
    for found in ({7019: -0.448, 7020: 0.31, 7021: -0.1}, {7021: -0.1, 7020: 0.31, 7019: -0.448}):
        assert seeds.outside(found) == [7019, 7020]
    assert seeds.outside({1: -0.2999, 2: 0.2999}) == []
    assert seeds.outside({1: -0.3001}) == [1]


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
