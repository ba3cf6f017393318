"""Batch ngspice runner."""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path
from typing import NamedTuple, Sequence

import numpy as np

from .errors import Error

KIT = "ihp-sg13g2"
NGSPICE = "ngspice"
DECK = "deck.sp"
LOG = "deck.log"
CONSOLE = "deck.out"
SPICEINIT = ".spiceinit"

# ngspice built with OpenMP runs two threads per simulation unless
# num_threads is set as a number before the analysis. OMP_NUM_THREADS and
# a -D num_threads=1 on the command line leave the second thread running.
ONE_THREAD = "set num_threads=1"
CONTROL = re.compile(r"^[ \t]*\.control\b.*$", re.IGNORECASE | re.MULTILINE)

FIGURE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)(?:\s.*)?$")
ERRORS = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"error:", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"is not available or has zero length"),
    re.compile(r"failed!"),
)
SEED = re.compile(r"^\s*\.options?\b.*\bseed\s*=", re.IGNORECASE | re.MULTILINE)


class SpiceError(Error, RuntimeError):
    pass


class Run(NamedTuple):
    figures: dict
    folder: Path
    log: Path


class Job(NamedTuple):
    label: str
    text: str
    folder: Path
    figures: Sequence[str] = ()
    seed: int = 1


def cores():
    """Cores this process may run on, which taskset can hold below the machine's count."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 1


def spiceinit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's .spiceinit cannot be found")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / SPICEINIT
    if not path.is_file():
        raise SpiceError(f"kit .spiceinit missing: {path}")
    return path


def run_environment():
    environment = dict(os.environ)
    environment["PDK"] = KIT
    environment["OMP_NUM_THREADS"] = "1"
    return environment


def _fail(deck, log, reason):
    return SpiceError(f"{deck}: {reason} (log {log})")


def scan_log(text, figures=(), deck=DECK, log=LOG):
    """Return the asked figures from ngspice output, raising SpiceError on any error line."""
    # collect error lines
    errors = [line.strip() for line in text.splitlines() if any(p.search(line) for p in ERRORS)]
    if errors:
        shown = "; ".join(errors[:3])
        more = f" and {len(errors) - 3} more" if len(errors) > 3 else ""
        raise _fail(deck, log, f"ngspice reported errors: {shown}{more}")

    # gather name = value lines
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))

    # keep exactly one finite value per asked figure
    values = {}
    for name in figures:
        printed = found.get(name, [])
        if not printed:
            raise _fail(deck, log, f"figure {name} was not printed")
        if len(printed) > 1:
            raise _fail(deck, log, f"figure {name} was printed {len(printed)} times")
        try:
            value = float(printed[0])
        except ValueError:
            raise _fail(deck, log, f"figure {name} is not a number: {printed[0]!r}") from None
        if not math.isfinite(value):
            raise _fail(deck, log, f"figure {name} is not finite: {printed[0]}")
        values[name] = value
    return values


def printed(text, name):
    """Every value that ngspice output prints for one name as name = value, in order, as numbers."""
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            try:
                values.append(float(match.group(2)))
            except ValueError:
                raise SpiceError(f"figure {name} is not a number: {match.group(2)!r}") from None
    return values


def _prepare(text, folder, seed):
    spiceinit = spiceinit_path()
    folder = Path(folder)

    # pin the random seed
    # The seed goes in as the second line because the first line of a deck is its title.
    if not SEED.search(text):
        title, _, body = text.partition("\n")
        text = f"{title}\n.option seed={int(seed)}\n{body}"

    # hold ngspice to one thread from the first line of its control section
    control = CONTROL.search(text)
    if not control:
        raise SpiceError(f"{folder / DECK}: the deck has no .control section, so ngspice cannot be held to one thread")
    text = text[:control.end()] + "\n" + ONE_THREAD + text[control.end():]
    if not text.endswith("\n"):
        text += "\n"

    if folder.exists():
        if not folder.is_dir():
            raise SpiceError(f"run folder {folder} is a file")
        if any(folder.iterdir()):
            raise SpiceError(f"run folder {folder} is not empty, refusing to reuse it")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / DECK).write_text(text)
        shutil.copyfile(spiceinit, folder / SPICEINIT)
    except OSError as error:
        raise SpiceError(f"run folder {folder} cannot be written: {error.strerror}") from None
    return folder


def run_deck(text, folder, figures=(), seed=1):
    """Run one deck in batch mode in its own folder and return its figures.

    Raises SpiceError naming the deck and its log on a non-zero exit, an
    error line, or an asked figure that is missing, repeated or not a number.
    """
    folder = _prepare(text, folder, seed)
    deck = folder / DECK
    log = folder / LOG

    # run ngspice with its console kept beside the log
    with open(folder / CONSOLE, "w") as console:
        try:
            result = subprocess.run(
                [NGSPICE, "-b", DECK, "-o", LOG],
                cwd=folder,
                env=run_environment(),
                stdin=subprocess.DEVNULL,
                stdout=console,
                stderr=subprocess.STDOUT,
            )
        except OSError as error:
            raise _fail(deck, log, f"cannot start {NGSPICE}: {error}") from None

    # check the exit code and the console
    if not log.is_file():
        raise _fail(deck, log, f"ngspice exited with {result.returncode} and wrote no log")
    log_text = log.read_text(errors="replace")
    console_text = (folder / CONSOLE).read_text(errors="replace")
    if result.returncode != 0:
        output = log_text + "\n" + console_text
        errors = [line.strip() for line in output.splitlines() if any(p.search(line) for p in ERRORS)]
        detail = f": {errors[0]}" if errors else ""
        raise _fail(deck, log, f"ngspice exited with {result.returncode}{detail}")
    scan_log(console_text, deck=deck, log=log)

    # read figures from the log alone
    values = scan_log(log_text, figures, deck=deck, log=log)
    return Run(values, folder, log)


def run_many(jobs, workers=None, strict=True):
    """Run every job in a pool and return the runs in job order.

    With strict set, any failed run raises one SpiceError listing every
    failure once all jobs are done. Otherwise a failed job's place holds its
    SpiceError.
    """
    jobs = [job if isinstance(job, Job) else Job(*job) for job in jobs]
    if workers is None:
        workers = cores()
    if int(workers) < 1:
        raise SpiceError(f"workers must be at least 1, got {workers}")
    if not jobs:
        return []

    # refuse shared folders
    folders = [Path(job.folder).resolve() for job in jobs]
    if len(set(folders)) != len(folders):
        raise SpiceError("two jobs share a run folder")

    # run the pool and report each finish
    results = [None] * len(jobs)
    finished = 0
    with ThreadPoolExecutor(max_workers=int(workers)) as pool:
        futures = {
            pool.submit(run_deck, job.text, job.folder, job.figures, job.seed): index
            for index, job in enumerate(jobs)
        }
        for future in as_completed(futures):
            index = futures[future]
            finished += 1
            try:
                results[index] = future.result()
                state = "done"
            except SpiceError as error:
                results[index] = error
                state = "failed"
            print(f"[{finished}/{len(jobs)}] {jobs[index].label} {state}", flush=True)

    # collect the failures
    failures = [(job, result) for job, result in zip(jobs, results) if isinstance(result, SpiceError)]
    if strict and failures:
        lines = "\n".join(f"  {job.label}: {error}" for job, error in failures)
        raise SpiceError(f"{len(failures)} of {len(jobs)} runs failed:\n{lines}")
    return results


def read_wrdata(path, vectors=1, complex=False):
    """Read an ngspice wrdata file and return (scale, [vector, ...]).

    Without wr_singlescale every vector is written as its own scale column
    followed by its value, or by its real and imaginary parts for complex
    data. With wr_singlescale the scale appears once. A wr_vecnames header
    line is skipped. Raises SpiceError naming the file when it is empty,
    ragged, non-numeric or does not match the expected layout.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: wrdata file missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    numbered = [(number, words) for number, words in enumerate(lines, 1) if words]
    if not numbered:
        raise SpiceError(f"{path}: wrdata file is empty")

    # skip a vector name header
    first_words = numbered[0][1]
    if not any(_is_number(word) for word in first_words):
        numbered = numbered[1:]
        if not numbered:
            raise SpiceError(f"{path}: wrdata file holds a header and no data")

    # parse rows of equal width
    width = len(numbered[0][1])
    rows = []
    for number, words in numbered:
        if len(words) != width:
            raise SpiceError(f"{path}: line {number} has {len(words)} columns, expected {width}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SpiceError(f"{path}: line {number} is not numeric: {' '.join(words)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: wrdata file holds non-finite values")

    # split columns by layout
    part = 2 if complex else 1
    if width == vectors * (1 + part):
        blocks = [data[:, k * (1 + part):(k + 1) * (1 + part)] for k in range(vectors)]
        scale = blocks[0][:, 0]
        for block in blocks[1:]:
            if not np.array_equal(block[:, 0], scale):
                raise SpiceError(f"{path}: scale columns disagree")
        values = [block[:, 1:] for block in blocks]
    elif width == 1 + vectors * part:
        scale = data[:, 0]
        values = [data[:, 1 + k * part:1 + (k + 1) * part] for k in range(vectors)]
    else:
        kind = "complex" if complex else "real"
        raise SpiceError(f"{path}: {width} columns do not fit {vectors} {kind} vectors")

    if complex:
        values = [value[:, 0] + 1j * value[:, 1] for value in values]
    else:
        values = [value[:, 0] for value in values]
    return scale, values


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
