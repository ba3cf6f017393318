"""Tests of the install step that make runs before the first netlist."""

import os
import shutil
import subprocess

import pytest

from jinsettle import cells, install

# what the Makefile's rules read
SOURCES = ("Makefile", "pyproject.toml", "jinsettle", "layout", "design")


@pytest.fixture
def copy(tmp_path):
    """A copy of the repository's build sources without build/."""
    for name in SOURCES:
        source = cells.ROOT / name
        if source.is_dir():
            shutil.copytree(source, tmp_path / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, tmp_path / name)
    return tmp_path


def dry_run(folder, goal):
    # run apart from any make that runs the tests, whose flags the environment would pass on
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "-n", goal], cwd=folder, env=environment, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def first(lines, text):
    return next((number for number, line in enumerate(lines) if text in line), None)


@pytest.mark.parametrize("goal", ["all", "test", "views"])
def test_install_ahead_of_the_first_netlist(copy, goal):
    print(f"make -n {goal} in a copy without build/: the install step comes first")
    lines = dry_run(copy, goal)
    installing = first(lines, "-m jinsettle.install")
    netlist = first(lines, "-m jinsettle.cells")
    layout = first(lines, "layout/ota.py")
    assert installing is not None and netlist is not None and layout is not None
    assert installing < netlist and installing < layout


def test_stamp_follows_pyproject(copy):
    print("the stamp holds the install step back until pyproject.toml changes")
    (copy / "build").mkdir()
    (copy / "build" / ".installed").touch()
    os.utime(copy / "pyproject.toml", (1000.0, 1000.0))
    assert first(dry_run(copy, "views"), "-m jinsettle.install") is None
    (copy / "pyproject.toml").touch()
    assert first(dry_run(copy, "views"), "-m jinsettle.install") is not None


def test_requirements_of_the_project():
    print("the names that pyproject.toml asks for")
    name, dependencies = install.requirements()
    assert name == "jinsettle"
    assert "jinja2" in dependencies and "klayout" in dependencies


def test_missing_dependency_and_project_from_another_folder(tmp_path):
    print("a dependency this Python lacks, version markers stripped, and the project installed from elsewhere")
    project = tmp_path / "pyproject.toml"
    project.write_text('[project]\nname = "jinsettle"\ndependencies = ["jinja2>=3", "nosuchdistribution ; '
                       'python_version >= \'3.11\'"]\n')
    assert install.requirements(project) == ("jinsettle", ["jinja2", "nosuchdistribution"])
    assert install.missing(project, tmp_path) == ["jinsettle", "nosuchdistribution"]


def test_garbled_or_missing_pyproject(tmp_path):
    print("a pyproject.toml that is missing, garbled, or has no project name")
    (tmp_path / "garbled.toml").write_text("[project\nname = \n")
    (tmp_path / "nameless.toml").write_text("[project]\ndependencies = []\n")
    for path in (tmp_path / "absent.toml", tmp_path / "garbled.toml", tmp_path / "nameless.toml"):
        with pytest.raises(SystemExit, match="gives no project name"):
            install.requirements(path)

