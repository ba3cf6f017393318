"""Merged against Magic's netlist tests."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from jinsettle import cli, netlists, ota

CASE = Path(__file__).parent / "cases" / "merge_fingers.spice"


def row(**changes):
    base = {"gain_db": 86.2, "ugf_hz": 759e6, "loop_crossing_hz": 239e6, "phase_margin_deg": 66.0,
            "idd_nominal_ma": 1.519, "cm_settle_ns_vdd": 110.1, "cm_error_mv_vdd": 2.4,
            "cm_settle_ns_vss": 130.1, "cm_error_mv_vss": 2.4, "stage1_after_p1_mv": 0.0, "memory_mv": -0.01}
    for case in ota.step_case_names():
        base[f"settle_ns_{case}"] = 4.0
        base[f"tail_ns_{case}"] = 0.8
    base.update(changes)
    return base


@pytest.mark.parametrize("first, second, decimals, agrees", [
    (4.00, 4.01, 2, True),
    (4.00, 4.02, 2, False),
    (4.02, 4.00, 2, False),
    (4.004, 4.016, 2, False),
    (1.5194, 1.5204, 3, True),
    (2.4, 2.3, 1, True),
    (759.0, 761.0, 0, False),
    (math.nan, 4.0, 2, False),
    (4.0, math.nan, 2, False),
])
def test_within_one_unit_of_the_last_digit(first, second, decimals, agrees):
    print(f"{first} and {second} at {decimals} decimals: {'within' if agrees else 'outside'}")
    assert netlists.within(first, second, decimals) is agrees


def test_every_shown_figure_compared():
    print("two corners give every figure of the extracted tables once each")
    rows = netlists.compare({"tt": row(), "ss_hot": row()}, {"tt": row(), "ss_hot": row()})
    assert len(rows) == 2 * len(ota.shown(row()))
    assert all(agrees for *_, agrees in rows)


@pytest.mark.parametrize("magic, merged", [(4.00, 4.02), (4.02, 4.00)])
def test_step_apart_is_listed_in_both_orders(magic, merged):
    print(f"a DAC step of {magic} ns on Magic's netlist against {merged} ns merged is listed")
    rows = netlists.compare({"tt": row(settle_ns_dac_up=magic)}, {"tt": row(settle_ns_dac_up=merged)})
    found = netlists.misses(rows)
    assert found == [f"DAC step up (ns) at tt: {magic:.2f} on Magic's netlist against {merged:.2f} merged"]


def test_missing_figure_is_listed():
    print("a step with no figure on one netlist is listed, never taken as equal")
    rows = netlists.compare({"tt": row(settle_ns_to_plus_small=math.nan)}, {"tt": row()})
    assert any("Slowest 10 mV copy" in line and "no figure" in line for line in netlists.misses(rows))


def test_corners_must_match():
    print("runs at different corners are refused")
    with pytest.raises(netlists.ComparisonError, match="corners"):
        netlists.compare({"tt": row()}, {"ss_hot": row()})


def test_cpu_time_against_the_child_count():
    print("the CPU time of a child that spins for 1 s against the child's own count")
    spin = "import time\nwhile time.process_time() < 1.0: pass\nprint(time.process_time())"
    result, seconds = netlists.timed(subprocess.run, [sys.executable, "-c", spin],
                                     capture_output=True, text=True, check=True)
    own = float(result.stdout)
    print(f"  measured {seconds:.3f} s, the child's own {own:.3f} s")
    assert own <= seconds <= own * 1.2 + 0.1


def test_device_count_of_a_netlist(tmp_path):
    print("the merge case holds seven MOS fingers and two capacitors, blank lines counting as neither")
    assert netlists.devices(CASE) == (7, 2)
    spaced = tmp_path / "spaced.spice"
    spaced.write_text(CASE.read_text().replace("Cw0", "\nCw0"))
    assert netlists.devices(spaced) == (7, 2)


def test_missing_netlist_fails_before_a_run(tmp_path, capsys):
    print("a missing merged netlist stops the command before any run")
    argv = ["--magic", str(CASE), "--merged", str(tmp_path / "none.spice"), "--workdir", str(tmp_path / "runs")]
    assert cli.command("netlists", argv) == 1
    assert "merged netlist missing" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_document_without_markers_fails_before_a_run(tmp_path, capsys):
    print("a document without the comparison markers stops the command before any run")
    document = tmp_path / "ota.md"
    document.write_text("# mdac_ota\n")
    argv = ["--magic", str(CASE), "--merged", str(CASE), "--doc", str(document), "--workdir", str(tmp_path / "runs")]
    assert cli.command("netlists", argv) == 1
    assert "marker" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_table_names_both_netlists():
    print("the table gives each netlist's devices and CPU time")
    rows = netlists.compare({"tt": row()}, {"tt": row()})
    text = netlists.table(rows, {"Magic's": (315, 284, 762.4), "Merged": (61, 284, 142.0)}, ["tt"])
    assert "| Magic's | 315 | 284 | 762 |" in text and "| Merged | 61 | 284 | 142 |" in text
    assert "| tt | DAC step up (ns) | 4.00 | 4.00 | yes |" in text
