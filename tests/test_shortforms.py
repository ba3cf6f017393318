"""Short-form comparison tests."""

import math

import pytest

from jinsettle import shortforms
from jinsettle.shortforms import ShortFormError, compare

# a value just inside and one just past each tolerance, in the testbench's unit
JUST = {
    "step": (4.0, 4.0999, 4.1001),
    "gain": (-0.2, -0.2099, -0.2101),
    "hd3": (-63.0, -64.499, -64.501),
    "hd3fs": (-56.0, -54.501, -54.499),
    "supply": (1.8, 1.8 * 1.004999, 1.8 * 1.005001),
    "startup": (10.0, 11.999, 12.001),
}


@pytest.mark.parametrize("bench", sorted(JUST))
def test_each_tolerance_just_inside_and_just_past(bench):
    long_value, inside, past = JUST[bench]
    count = shortforms.COUNTS[bench]
    print(f"{bench}: {long_value} against {inside:.6g} is taken, against {past:.6g} is not")
    assert compare(bench, "tt", [long_value] * count, [inside] * count).within
    assert not compare(bench, "tt", [long_value] * count, [past] * count).within


def test_largest_difference_in_both_orders():
    print("step: the case farthest from its long figure, whichever order the cases come in")
    long_values = [4.6, 4.6, 4.3, 4.3]
    for short_values, case in (([4.62, 4.55, 4.3, 4.3], 1), ([4.55, 4.62, 4.3, 4.3], 0)):
        found = compare("step", "ss_hot", long_values, short_values)
        assert found.case == case and found.difference == pytest.approx(-0.05)
    found = compare("startup", "tt", [-1.3, 10.0], [-4.0, 10.5])
    assert found.case == 0 and not found.within
    found = compare("startup", "tt", [-1.3, 10.0], [-1.0, 12.5])
    assert found.case == 1 and not found.within


def test_relative_difference_of_the_supply():
    print("supply: the difference is relative to the long figure, with its sign")
    found = compare("supply", "tt", [2.0], [1.991])
    assert found.difference == pytest.approx(-0.45) and found.within
    assert compare("supply", "tt", [2.0], [1.98]).difference == pytest.approx(-1.0)


def test_undecided_or_mismatched_figures_raise():
    print("unequal case counts, a NaN and a long supply of zero")
    with pytest.raises(ShortFormError, match="4 long figures against 3 short"):
        compare("step", "tt", [4.0] * 4, [4.0] * 3)
    with pytest.raises(ShortFormError, match="undecided"):
        compare("hd3", "tt", [math.nan], [-60.0])
    with pytest.raises(ShortFormError, match="figure of 0"):
        compare("supply", "tt", [0.0], [1.0])
    with pytest.raises(ShortFormError, match="long figures"):
        compare("gain", "tt", [], [])


def test_log_figures_missing_or_garbled(tmp_path):
    print("supply and start-up figures read from a log: a missing one, a garbled one, one too many")
    assert shortforms.figures("startup", tmp_path, "cm_error_mv = -1.3\ncm_error_mv = 10.0\n") == [-1.3, 10.0]
    with pytest.raises(ShortFormError, match="0 supply figures"):
        shortforms.figures("supply", tmp_path, "iavg = 1\n")
    with pytest.raises(ShortFormError, match="not a number"):
        shortforms.figures("supply", tmp_path, "idd_ma = 1.8x\n")
    with pytest.raises(ShortFormError, match="3 startup figures"):
        shortforms.figures("startup", tmp_path, "cm_error_mv = 1\n" * 3)
    with pytest.raises(ShortFormError, match="no testbench"):
        shortforms.figures("noise", tmp_path, "")


def test_options_after_the_title():
    print("solver options go in after the title, and a deck that is not there stops")
    short = shortforms.deck("supply.sp", "tt", "reltol=1e-4")
    assert short.split("\n")[1] == ".option reltol=1e-4"
    assert ".option" not in shortforms.deck("long/supply.sp", "tt")
    with pytest.raises(Exception, match="missing"):
        shortforms.deck("medium/supply.sp", "tt")


def test_every_form_has_its_long_form_and_tolerance():
    print("each form in the comparison names a testbench with a long form and a tolerance")
    for bench, name in shortforms.FORMS:
        assert bench in shortforms.TOLERANCES
        assert (shortforms.benches.BENCHES / name).is_file()
        assert (shortforms.benches.BENCHES / "long" / f"{bench}.sp").is_file()
    in_use = {bench for bench, name in shortforms.FORMS if "/" not in name}
    assert in_use == set(shortforms.TOLERANCES)


def test_table_units():
    print("HD3 figures in dBc with their difference in dB, and the supply's difference in percent")
    rows = shortforms.table([compare("hd3", "ss_hot", [-63.3], [-63.8], "hd3.sp"),
                             compare("supply", "tt", [1.8], [1.81], "supply.sp")]).splitlines()
    assert "| -63.3 dBc | -63.8 dBc | -0.5 dB | 1.5 dB | yes |" in rows[2]
    assert "| 1.8 mA | 1.81 mA | +0.556 % | 0.5 % | no |" in rows[3]


def test_table_needs_its_markers(tmp_path):
    print("a document without the table markers")
    doc = tmp_path / "doc.md"
    doc.write_text("# title\n")
    with pytest.raises(ShortFormError, match="markers"):
        shortforms.write(doc, "| a |", "abc1234", "")


# warm conversions

# a figure, and one just inside and one just past each warm-up limit
WARM_JUST = {
    "step": (6.0, 6.0199, 6.0201),
    "gain": (-0.439, -0.44099, -0.44101),
    "hd3": (-63.0, -62.701, -62.699),
    "hd3fs": (-56.0, -56.299, -56.301),
    "supply": (1.8, 1.8 * 1.000999, 1.8 * 1.001001),
}


@pytest.mark.parametrize("bench", sorted(WARM_JUST))
def test_each_warm_limit_just_inside_and_just_past(bench):
    before, inside, past = WARM_JUST[bench]
    count = shortforms.COUNTS[bench]
    print(f"{bench}: one more warm conversion moving {before} to {inside:.6g} is taken, to {past:.6g} is not")
    assert shortforms.converge(bench, "ss_hot", 3, [before] * count, [inside] * count).within
    assert not shortforms.converge(bench, "ss_hot", 3, [before] * count, [past] * count).within


def test_warm_largest_move_in_both_orders():
    print("step: the case that one more warm conversion moves most, whichever order the cases come in")
    before = [6.0, 6.0, 4.7, 4.7]
    for after, case in (([6.01, 5.97, 4.7, 4.7], 1), ([5.97, 6.01, 4.7, 4.7], 0)):
        found = shortforms.converge("step", "ss_hot", 1, before, after)
        assert found.case == case and found.difference == pytest.approx(-0.03) and not found.within


def test_warm_check_refuses_what_it_cannot_judge():
    print("no warm-up limit for start-up, unequal case counts, and a NaN")
    with pytest.raises(ShortFormError, match="no warm-up limit"):
        shortforms.converge("startup", "ss_hot", 0, [1.0, 2.0], [1.0, 2.0])
    with pytest.raises(ShortFormError, match="1 figures with 3 warm conversions against 0 with 4"):
        shortforms.converge("gain", "tt", 3, [-0.2], [])
    with pytest.raises(ShortFormError, match="undecided"):
        shortforms.converge("gain", "tt", 3, [-0.2], [math.nan])


def test_run_that_gives_no_figure_fails(tmp_path):
    print("a gain run that wrote nothing and a step run whose files are missing give no figure")
    with pytest.raises(ShortFormError, match="no gain figure"):
        shortforms.figures("gain", tmp_path, "")
    with pytest.raises(ShortFormError, match="no step figure"):
        shortforms.figures("step", tmp_path, "")


def test_warm_count_of_each_deck():
    print("each deck of the warm-up runs has a warm count, one more goes into its deck, start-up has none")
    for _, name in shortforms.WARM_RUNS:
        assert shortforms.warm(name) >= 1, name
    assert shortforms.warm("gain.sp") == shortforms.warm("long/gain.sp") == 3
    assert shortforms.warm("step.sp") == shortforms.warm("long/step.sp") == 4
    assert "warm=4" in shortforms.deck("gain.sp", "tt", extra_warm=1)
    with pytest.raises(shortforms.benches.BenchError, match="warm on 0"):
        shortforms.warm("startup.sp")


def test_warm_table_units():
    print("the warm-up table gives the gain's figures and limit in percent")
    rows = shortforms.warm_table([shortforms.converge("gain", "ss_hot", 3, [-0.43895], [-0.43955], "gain.sp")])
    assert "| gain | `gain.sp` | ss_hot | 3 | -0.43895 % | -0.43955 % | -0.0006 % | 0.002 % | yes |" in rows


def test_every_form_runs_at_the_five_locked_corners(monkeypatch, tmp_path):
    print("each long form, each short form and each warm-up deck runs at every corner of the specification")
    names = shortforms.corners.locked_names()
    assert names == ("tt", "ss_hot", "ff_cold", "sf", "fs")
    seen = []

    class Stop(Exception):
        pass

    def run_many(jobs, workers=None):
        seen.extend(job.label for job in jobs)
        raise Stop

    monkeypatch.setattr(shortforms.spice, "run_many", run_many)
    with pytest.raises(Stop):
        shortforms.run(tmp_path)
    decks = {name for _, name in shortforms.FORMS} | {f"long/{bench}.sp" for bench in shortforms.TOLERANCES}
    for corner in names:
        for name in decks:
            assert f"{name.removesuffix('.sp').replace('/', '_')}_{corner}" in seen, (name, corner)
        for _, name in shortforms.WARM_RUNS:
            assert f"{name.removesuffix('.sp').replace('/', '_')}_{corner}_warm_plus_1" in seen, (name, corner)
    assert len(seen) == len(decks) * 5 + len(shortforms.WARM_RUNS) * 5


def test_document_table_covers_the_five_corners():
    print("the MDAC document's short-form table has a row for every form at every corner of the specification")
    text = (shortforms.cells.ROOT / "doc" / "mdac_schematic.md").read_text()
    block = text.split(shortforms.START)[1].split(shortforms.END)[0]
    rows = {tuple(cell.strip().strip("`") for cell in line.split("|")[1:4]) for line in block.splitlines()
            if line.startswith("| ") and "`" in line}
    for bench, name in shortforms.FORMS:
        for corner in shortforms.corners.locked_names():
            assert (bench, name, corner) in rows, (bench, name, corner)
