"""Run time table tests."""

import os

import pytest

from jinsettle import cputime
from jinsettle.cli import command
from jinsettle.cputime import TimeError


def folder(spec, bench, where, seconds):
    """A run folder whose log was last written the given seconds after its deck."""
    path = spec / bench / where
    path.mkdir(parents=True)
    (path / "run.sp").write_text("deck\n")
    (path / "run.log").write_text("log\n")
    os.utime(path / "run.sp", (1000.0, 1000.0))
    os.utime(path / "run.log", (1000.0 + seconds, 1000.0 + seconds))
    return path


def test_spans_by_testbench_and_samples(tmp_path):
    print("two corners of hd3fs and three mismatch samples of gain")
    folder(tmp_path, "hd3fs", "tt_vdd_1.2", 60.0)
    folder(tmp_path, "hd3fs", "ss_hot_vdd_1.14", 75.0)
    for seed, seconds in ((1, 7.0), (2, 9.0), (3, 8.0)):
        folder(tmp_path, "gain", f"tt_sample_{seed}", seconds)
    found = cputime.spans(tmp_path)
    assert sorted(found["hd3fs, corners"]) == [60.0, 75.0]
    assert sorted(found["gain, mismatch samples"]) == [7.0, 8.0, 9.0]
    text = cputime.table(found)
    assert "| hd3fs, corners | 2 | 60 to 75 | 135 |" in text
    assert "| gain, mismatch samples | 3 | 7 to 9 | 24 |" in text
    assert "| all | 5 | | 159 (2.6 min) |" in text


def test_order_of_rows_by_time_in_all_both_ways(tmp_path):
    print("the testbench with the most time in all comes first, whichever was found first")
    for first, second in (("step", "supply"), ("supply", "step")):
        spec = tmp_path / first
        folder(spec, first, "tt", 30.0)
        folder(spec, second, "tt", 10.0)
        rows = cputime.table(cputime.spans(spec)).splitlines()[2:4]
        assert rows[0].startswith(f"| {first}, corners") and rows[1].startswith(f"| {second}, corners")


def test_missing_or_impossible_runs_raise(tmp_path):
    print("no spec folder, an empty one, a run without its log, and a log older than its deck")
    with pytest.raises(TimeError, match="no spec folder"):
        cputime.spans(tmp_path / "absent")
    (tmp_path / "empty").mkdir()
    with pytest.raises(TimeError, match="no run folders"):
        cputime.spans(tmp_path / "empty")
    broken = folder(tmp_path / "nolog", "step", "tt", 5.0)
    (broken / "run.log").unlink()
    with pytest.raises(TimeError, match="run.log missing"):
        cputime.spans(tmp_path / "nolog")
    folder(tmp_path / "old", "step", "tt", -1.0)
    with pytest.raises(TimeError, match="not newer"):
        cputime.spans(tmp_path / "old")


def report(path, seconds):
    """A report.json whose spec check took the given wall time."""
    path.write_text('{"checks": {"spec": {"status": "open", "seconds": %s}}}' % seconds)
    return path


@pytest.mark.parametrize("total, held", [(124.9, True), (125.1, False), (75.1, True), (74.9, False)])
def test_sum_against_wall_time_just_inside_and_past(total, held):
    print(f"runs adding up to {total} s against 50 s of wall time on 2 cores: {'held' if held else 'refused'}")
    found = {"hd3fs, corners": [total - 10.0], "supply, corners": [10.0]}
    if held:
        assert cputime.hold(found, 50.0, 2)[0] == pytest.approx(total)
    else:
        with pytest.raises(TimeError, match="more than 25 % apart"):
            cputime.hold(found, 50.0, 2)


def test_copied_folders_refused(tmp_path):
    print("a copied folder whose deck and log share one time, and one whose log came 0.5 s after its deck")
    folder(tmp_path / "copied", "gain", "tt_sample_1", 0.0)
    with pytest.raises(TimeError, match="not newer"):
        cputime.spans(tmp_path / "copied")
    with pytest.raises(TimeError, match="under 1 s"):
        cputime.hold({"gain, mismatch samples": [0.5, 30.0]}, 15.25, 2)


def test_report_missing_or_garbled(tmp_path):
    print("no report, a report that is not JSON, and one without the spec check's time")
    with pytest.raises(TimeError, match="missing"):
        cputime.wall_time(tmp_path / "report.json")
    (tmp_path / "garbled.json").write_text('{"checks": ')
    with pytest.raises(TimeError, match="not JSON"):
        cputime.wall_time(tmp_path / "garbled.json")
    (tmp_path / "nospec.json").write_text('{"checks": {"drc": {"seconds": 3}}}')
    with pytest.raises(TimeError, match="no wall time"):
        cputime.wall_time(tmp_path / "nospec.json")
    assert cputime.wall_time(report(tmp_path / "good.json", 489.0)) == 489.0


def test_command_fails_without_its_report(tmp_path, capsys):
    print("the command on run folders without a report.json beside them")
    spec = tmp_path / "mdac" / "spec"
    folder(spec, "supply", "tt", 10.0)
    assert command("cputime", ["--spec", str(spec), "--cores", "2"]) == 1
    assert "report of the signoff run missing" in capsys.readouterr().err
    report(tmp_path / "mdac" / "report.json", 3.0)
    assert command("cputime", ["--spec", str(spec), "--cores", "2"]) == 1
    report(tmp_path / "mdac" / "report.json", 5.5)
    assert command("cputime", ["--spec", str(spec), "--cores", "2"]) == 0
