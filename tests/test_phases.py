"""Phase completion tests."""

import math

import pytest

from jinsettle import phases
from jinsettle.paths import PathError
from jinsettle.phases import PhaseError


@pytest.mark.parametrize("sign", [1, -1])
def test_each_phase_just_inside_and_just_past(sign):
    print(f"a tripled phase that moves the gain error by {sign * 0.0099:+} % is complete, by {sign * 0.0101:+} % is not")
    inside = phases.judge("tt", -0.2, -0.2 + sign * 0.0099, -0.2 + sign * 0.0099)
    assert inside.p1_complete and inside.p2_complete
    past = phases.judge("tt", -0.2, -0.2 + sign * 0.0101, -0.2)
    assert not past.p1_complete and past.p2_complete
    past = phases.judge("tt", -0.2, -0.2, -0.2 + sign * 0.0101)
    assert past.p1_complete and not past.p2_complete


def test_misses_name_phase_and_corner():
    print("ss_hot with P1 and P2 incomplete, tt with neither")
    found = phases.misses([phases.judge("tt", -0.2019, -0.2004, -0.1995),
                           phases.judge("ss_hot", -0.4390, -0.2859, -0.4251)])
    assert len(found) == 2
    assert found[0].startswith("jinsettle:miss:p1_incomplete at ss_hot: -0.4390 %")
    assert found[1].startswith("jinsettle:miss:p2_incomplete at ss_hot") and "(+0.0139 %)" in found[1]


def test_run_without_a_figure_fails(tmp_path):
    print("a run folder with no gain.dat, and figures that are missing or not finite")
    with pytest.raises(PhaseError, match="no gain error"):
        phases.figure(tmp_path)
    (tmp_path / "gain.dat").write_text("time in out clock\n0 0 0 x\n")
    with pytest.raises(PhaseError, match="no gain error"):
        phases.figure(tmp_path)
    with pytest.raises(PhaseError, match="p1 clock"):
        phases.judge("tt", -0.2, None, -0.2)
    with pytest.raises(PhaseError, match="p2 clock"):
        phases.judge("tt", -0.2, -0.2, math.nan)


def test_tripled_phase_in_the_deck():
    print("P1 tripled sets p1w in the gain deck, and the period follows it")
    text = phases.deck("tt", {"p1w": "29.75n"})
    assert ".param p1w=29.75n p2w=9.75n gap=0.25n" in text
    assert ".param period={p1w+p2w+2*gap}" in text


def test_table_verdicts():
    print("table rows: complete, and incomplete in one phase")
    rows = phases.table([phases.judge("tt", -0.2019, -0.2004, -0.1995),
                         phases.judge("ss_hot", -0.4390, -0.4390, -0.4251)]).splitlines()
    assert rows[2] == "| tt | -0.2019 | -0.2004 | +0.0015 | -0.1995 | +0.0024 | yes |"
    assert rows[3].endswith("| no, P2 |")


def test_work_folder_must_be_empty(tmp_path):
    print("a work folder that still holds an earlier run is refused")
    (tmp_path / "tt_normal").mkdir()
    with pytest.raises(PathError, match="not empty"):
        phases.main(["--workdir", str(tmp_path)])
