"""Python packages of the project, installed where any is missing."""

import importlib.metadata
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROJECT = ROOT / "pyproject.toml"


def requirements(path=PROJECT):
    """(project name, [dependency names]) of a pyproject.toml, without version markers or extras."""
    path = Path(path)
    try:
        project = tomllib.loads(path.read_text())["project"]
        entries = project.get("dependencies", [])
        return project["name"], [re.match(r"[A-Za-z0-9._-]+", entry).group(0) for entry in entries]
    except (OSError, tomllib.TOMLDecodeError, KeyError, AttributeError, TypeError) as error:
        raise SystemExit(f"install: {path} gives no project name and dependencies ({error})") from None


def installed_here(name, root=ROOT):
    """Whether the distribution name is installed from the folder root, as pip install -e leaves it.

    The egg-info that the install leaves in root itself has no direct_url.json, so every distribution of
    that name is read."""
    for found in importlib.metadata.distributions(name=name):
        try:
            url = json.loads(found.read_text("direct_url.json") or "{}").get("url")
        except json.JSONDecodeError:
            continue
        if url == Path(root).resolve().as_uri():
            return True
    return False


def missing(path=PROJECT, root=ROOT):
    """Names of the project and its dependencies that this Python lacks, the project also where it is
    installed from another folder."""
    name, dependencies = requirements(path)
    absent = [] if installed_here(name, root) else [name]
    for dependency in dependencies:
        try:
            importlib.metadata.distribution(dependency)
        except importlib.metadata.PackageNotFoundError:
            absent.append(dependency)
    return absent


def main():
    absent = missing()
    if not absent:
        print(f"install: {sys.executable} has jinsettle from {ROOT} and every dependency")
        return 0
    print(f"install: {sys.executable} lacks {', '.join(absent)}, so pip installs {ROOT}", flush=True)
    return subprocess.run([sys.executable, "-m", "pip", "install", "--disable-pip-version-check", "-e",
                           str(ROOT)]).returncode


if __name__ == "__main__":
    raise SystemExit(main())
