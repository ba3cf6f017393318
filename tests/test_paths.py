"""Tests of the checks of files and folders that a command reads or writes."""

import pytest

from jinsettle import paths
from jinsettle.errors import Error
from jinsettle.paths import PathError


def test_readable(tmp_path):
    print("a file to read: present, missing, and a folder in its place")
    (tmp_path / "deck.sp").write_text("title\n")
    assert paths.readable(tmp_path / "deck.sp", "deck") == tmp_path / "deck.sp"
    with pytest.raises(PathError, match=f"deck missing: {tmp_path / 'absent.sp'}"):
        paths.readable(tmp_path / "absent.sp", "deck")
    with pytest.raises(PathError, match="deck is a folder"):
        paths.readable(tmp_path, "deck")


def test_folder(tmp_path):
    print("a work folder: made with its parents, kept where it is there, refused under or as a file")
    made = paths.folder(tmp_path / "a" / "b", "work folder")
    assert made.is_dir()
    assert paths.folder(made, "work folder") == made
    (tmp_path / "afile").write_text("\n")
    with pytest.raises(PathError, match="work folder is a file"):
        paths.folder(tmp_path / "afile", "work folder")
    with pytest.raises(PathError, match="work folder cannot be made"):
        paths.folder(tmp_path / "afile" / "sub", "work folder")


def test_writable(tmp_path):
    print("a file to write: its folder made, refused where the folder is a file or the file is a folder")
    target = paths.writable(tmp_path / "new" / "x.spice", "netlist")
    assert target.parent.is_dir() and not target.exists()
    (tmp_path / "afile").write_text("\n")
    with pytest.raises(PathError, match="folder of the netlist is a file"):
        paths.writable(tmp_path / "afile" / "x.spice", "netlist")
    with pytest.raises(PathError, match="netlist is a folder"):
        paths.writable(tmp_path / "new", "netlist")


def test_document(tmp_path):
    print("a document: both markers, one marker missing, binary content, and no file")
    doc = tmp_path / "doc.md"
    doc.write_text("# Results\n\n<!-- a start -->\nold\n<!-- a end -->\n")
    assert paths.document(doc, "<!-- a start -->", "<!-- a end -->") == doc
    with pytest.raises(PathError, match="lacks the marker <!-- b end -->"):
        paths.document(doc, "<!-- a start -->", "<!-- b end -->")
    (tmp_path / "binary.md").write_bytes(b"\xff\xfe\x00")
    with pytest.raises(PathError, match="not text"):
        paths.document(tmp_path / "binary.md", "<!-- a start -->")
    with pytest.raises(PathError, match="document missing"):
        paths.document(tmp_path / "absent.md")


def test_path_error_is_the_projects_own():
    print("the command line ends a PathError in one line, as every error of the project's own")
    assert issubclass(PathError, Error)
