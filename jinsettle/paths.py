"""Files and folders that a command reads or writes."""

import os
from pathlib import Path

from .errors import Error


class PathError(Error):
    pass


def readable(path, what):
    """path, refused where it is not a file that can be read."""
    path = Path(path)
    if path.is_dir():
        raise PathError(f"{what} is a folder: {path}")
    if not path.is_file():
        raise PathError(f"{what} missing: {path}")
    if not os.access(path, os.R_OK):
        raise PathError(f"{what} cannot be read: {path}")
    return path


def folder(path, what):
    """path as a folder, made where it is missing, and refused where it cannot be made or written."""
    path = Path(path)
    if path.exists() and not path.is_dir():
        raise PathError(f"{what} is a file: {path}")
    try:
        path.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise PathError(f"{what} cannot be made: {path} ({error.strerror})") from None
    if not os.access(path, os.W_OK | os.X_OK):
        raise PathError(f"{what} cannot be written: {path}")
    return path


def writable(path, what):
    """path of a file to write, with its folder made, refused where the file cannot be written."""
    path = Path(path)
    folder(path.parent, f"folder of the {what}")
    if path.is_dir():
        raise PathError(f"{what} is a folder: {path}")
    if path.exists() and not os.access(path, os.W_OK):
        raise PathError(f"{what} cannot be written: {path}")
    return path


def document(path, *markers):
    """A document that a command writes a block into, refused where it cannot be read and written or lacks a
    marker."""
    path = readable(path, "document")
    if not os.access(path, os.W_OK):
        raise PathError(f"document cannot be written: {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise PathError(f"document is not text: {path}") from None
    for marker in markers:
        if marker not in text:
            raise PathError(f"document lacks the marker {marker}: {path}")
    return path
