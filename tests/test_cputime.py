"""Run time table tests."""

import os

import pytest

from jinsettle import cputime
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
