"""Command line tests: bad input ends in one line."""

import os
import subprocess
import sys

import pytest

from jinsettle import cells, cli, spice

CASES = cells.ROOT / "tests" / "cases"
MDAC_DOC = cells.ROOT / "doc" / "mdac_schematic.md"


def jinsettle(folder, *args, module="jinsettle.cli"):
    """Run a command as a new user would, from a folder outside the repository."""
    environment = dict(os.environ, PYTHONPATH=str(cells.ROOT))
    return subprocess.run([sys.executable, "-m", module, *map(str, args)], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)


@pytest.fixture
def place(tmp_path):
    """A folder outside the repository with a file where a folder is wanted, a full folder and a document."""
    (tmp_path / "afile").write_text("not a folder\n")
    (tmp_path / "full").mkdir()
    (tmp_path / "full" / "earlier_run").mkdir()
    (tmp_path / "plain.md").write_text("# A document without table markers\n")
    return tmp_path


# command, its arguments with {place} for the folder, and what its one line must hold
BAD_INPUT = [
    ("cell", ["nosuchcell", "{place}/x.spice"], "no template for cell 'nosuchcell'"),
    ("cell", ["mdac", "{place}/afile/x.spice"], "folder of the netlist is a file: {place}/afile"),
    ("cell", ["mdac", "{place}/x.spice", "--sizing", "{place}/absent.toml"], "{place}/absent.toml"),
    ("ota", ["--workdir", "{place}/afile/ota"], "work folder cannot be made: {place}/afile/ota"),
    ("ota", ["--netlist", "{place}/absent.spice", "--workdir", "{place}/work"], "netlist missing"),
    ("model", ["--workdir", "{place}/afile/model"], "work folder cannot be made: {place}/afile/model"),
    ("model", ["--workdir", "{place}/work", "--plot", "{place}/afile/plot.png"], "folder of the plot is a file"),
    ("layoutcheck", ["--array", "{place}/absent.gds"], "layout missing: {place}/absent.gds"),
    ("parasitics", ["{place}/absent.spice"], "{place}/absent.spice: extracted netlist missing"),
    ("parasitics", [CASES / "pex_caps_garbled.spice"], "has no value in farad"),
    ("spectable", ["--doc", "{place}/no_such.md"], "document missing: {place}/no_such.md"),
    ("spectable", ["--values", CASES / "spec_values_garbled.csv"], "has no number"),
    ("shortforms", ["--doc", "{place}/no_such_folder/x.md", "--workdir", "{place}/work"],
     "document missing: {place}/no_such_folder/x.md"),
    ("phases", ["--doc", "{place}/plain.md", "--workdir", "{place}/work"],
     "document lacks the marker <!-- phase table start -->: {place}/plain.md"),
    ("seeds", ["--seeds", "x", "--workdir", "{place}/work"], "'x' is not a seed or a range of seeds"),
    ("cputime", ["--cores", "2", "--spec", "{place}/absent"], "{place}/absent: no spec folder of a signoff run"),
    ("margins", ["--corner", "no_such_corner", "--workdir", "{place}/work"], "no corner named 'no_such_corner'"),
    ("switches", ["--corners", "tt,no_such_corner", "--workdir", "{place}/work"], "no corner named 'no_such_corner'"),
    ("switches", ["--workdir", "{place}/afile"], "work folder is a file: {place}/afile"),
    ("boot", ["--workdir", "{place}/full"], "work folder is not empty, remove it first: {place}/full"),
    ("crossings", ["--workdir", "{place}/full"], "work folder is not empty, remove it first: {place}/full"),
    ("choice", ["--doc", MDAC_DOC, "--workdir", "{place}/afile/choice"],
     "work folder cannot be made: {place}/afile/choice"),
    ("rfsweep", ["--model-doc", "{place}/plain.md", "--workdir", "{place}/work"],
     "document lacks the marker <!-- two-stage fit start -->: {place}/plain.md"),
    ("rfsweep", ["--sizing", "{place}/absent.toml", "--workdir", "{place}/work"], "{place}/absent.toml"),
    ("rfsweep", ["--image", "{place}/afile/sweep.png", "--workdir", "{place}/work"], "folder of the image is a file"),
    ("merge", ["{place}/absent.spice", "{place}/merged.spice"], "extracted netlist missing: {place}/absent.spice"),
    ("merge", ["{place}/plain.md", "{place}/merged.spice"], "{place}/plain.md:1: cannot read a card outside"),
    ("netlists", ["--magic", "{place}/absent.spice", "--workdir", "{place}/work"],
     "extracted netlist missing: {place}/absent.spice"),
    ("netlists", ["--corner", "no_such_corner", "--workdir", "{place}/work"], "no corner named 'no_such_corner'"),
]


def test_every_command_has_a_case():
    print("each command of jinsettle is given bad input below")
    assert {name for name, _, _ in BAD_INPUT} == set(cli.COMMANDS)


@pytest.mark.parametrize("name, args, shown", BAD_INPUT, ids=[f"{case[0]}-{number}" for number, case in
                                                                enumerate(BAD_INPUT)])
def test_bad_input_ends_in_one_line(place, name, args, shown):
    args = [str(arg).format(place=place) for arg in args]
    print(f"jinsettle {name} {' '.join(args)}")
    result = jinsettle(place, name, *args)
    assert result.returncode == 1, result.stderr
    assert "Traceback" not in result.stderr
    assert result.stderr.endswith("\n") and result.stderr.count("\n") == 1, result.stderr
    assert result.stderr.startswith(f"jinsettle {name}: ")
    assert shown.format(place=place) in result.stderr

    # no run started, so no work folder was filled
    assert "[1/" not in result.stdout
    assert not (place / "work").exists() or not any((place / "work").iterdir())


def test_module_entry_ends_in_the_same_line(tmp_path):
    print("python3 -m jinsettle.cells, as the Makefile runs it, with an unknown cell")
    result = jinsettle(tmp_path, "nosuchcell", tmp_path / "x.spice", module="jinsettle.cells")
    assert result.returncode == 1
    assert result.stderr == "jinsettle cell: no template for cell 'nosuchcell'\n"


@pytest.mark.parametrize("args", [["seeds"], ["cell", "mdac"], ["ota", "--workers", "two"],
                                  ["margins", "--shift", "m0"], ["phases", "--no-such-option"]])
def test_usage_error_ends_as_argparse_does(tmp_path, args):
    print(f"usage error: jinsettle {' '.join(args)}")
    result = jinsettle(tmp_path, *args)
    assert result.returncode == 2
    assert "Traceback" not in result.stderr
    assert result.stderr.splitlines()[-1].startswith(f"jinsettle {args[0]}: error: ")


def test_unknown_command_and_help(tmp_path):
    print("an unknown command, and the list of commands")
    result = jinsettle(tmp_path, "nosuchcommand")
    assert result.returncode == 2
    assert result.stderr.startswith("jinsettle: no command named 'nosuchcommand'")
    result = jinsettle(tmp_path, "--help")
    assert result.returncode == 0
    assert all(f"  {name} " in result.stdout for name in cli.COMMANDS)


def test_unexpected_error_keeps_its_traceback(monkeypatch):
    print("an error that is not the project's own nor a file's is raised, not ended in one line")

    def broken(argv):
        raise KeyError("a fault in the code")

    monkeypatch.setattr(cells, "main", broken)
    with pytest.raises(KeyError):
        cli.command("cell", [])


def test_file_error_ends_in_one_line(monkeypatch, capsys):
    print("an OSError from deep inside a command names the problem and the path")

    def unreadable(argv):
        raise PermissionError(13, "Permission denied", "/some/deck.sp")

    monkeypatch.setattr(cells, "main", unreadable)
    assert cli.command("cell", []) == 1
    assert capsys.readouterr().err == "jinsettle cell: Permission denied: /some/deck.sp\n"


def test_error_of_several_lines_is_joined(monkeypatch, capsys):
    print("a failed pool of runs, whose error lists each run on a line of its own")

    def failed(argv):
        raise spice.SpiceError("2 of 4 runs failed:\n  tt: no log\n  ss_hot: no log")

    monkeypatch.setattr(cells, "main", failed)
    assert cli.command("cell", []) == 1
    assert capsys.readouterr().err == "jinsettle cell: 2 of 4 runs failed: tt: no log; ss_hot: no log\n"
