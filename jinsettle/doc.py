"""Generated blocks of the documents."""

import subprocess
from pathlib import Path

from . import cells


def commit():
    """Short hash of the working tree's commit, marked dirty where it has changes."""
    found = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], capture_output=True, text=True,
                           cwd=cells.ROOT).stdout.strip()
    return found or "unknown"


def replace(doc, start, end, block, error=ValueError):
    """Put block between the start and end markers of a document, raising error where a marker is missing."""
    doc = Path(doc)
    content = doc.read_text()
    if start not in content or end not in content:
        raise error(f"{doc}: table markers {start} and {end} missing")
    head, _, rest = content.partition(start)
    _, _, tail = rest.partition(end)
    doc.write_text(head + f"{start}\n{block}\n{end}" + tail)
