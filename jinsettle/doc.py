"""Generated blocks of the documents."""

import argparse
import subprocess
from pathlib import Path

from . import cells, paths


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


def write(args, command, start, end, about, text, error=ValueError):
    """Put a study's tables into the document of args.doc, under a line naming the command and the commit of the run."""
    block = f"Written by `{command}` at commit {args.commit or commit()}, {about}\n\n{text}"
    replace(args.doc, start, end, block, error)
    print(f"wrote {args.doc}")


def study_parser(name, description, workdir):
    """Command line of a study that runs in a work folder of its own and may write a block of a document."""
    parser = argparse.ArgumentParser(prog=f"jinsettle {name}", description=description)
    parser.add_argument("--workdir", default=str(workdir))
    parser.add_argument("--doc", help="write the table between the markers of this document")
    parser.add_argument("--commit", help="commit of the run, by default the working tree's")
    return parser


def prepare(args, *markers):
    """The work folder of a study, made where it is missing, after the document of args.doc, where one is given,
    is found to hold every marker. A bad path thus stops the study before its first run. The folder must be
    empty, because each run needs a folder of its own."""
    if args.doc:
        paths.document(args.doc, *markers)
    workdir = paths.folder(args.workdir, "work folder")
    if any(workdir.iterdir()):
        raise paths.PathError(f"work folder is not empty, remove it first: {workdir}")
    return workdir
