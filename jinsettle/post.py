"""Figures of the MDAC testbenches from the files their decks write."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, spice
from .errors import Error

BAND = 1e-3
BEFORE = 0.1e-9
STEP_CASES = ("dacfall", "dacrise", "p2rise", "p2fall")
GAIN_POINTS = 5
REFERENCE_STEP = 0.5
NOMINAL_GAIN = 4.0


class PostError(Error, RuntimeError):
    pass


def _read(folder, name, vectors):
    try:
        return spice.read_wrdata(Path(folder) / name, vectors)
    except spice.SpiceError as error:
        raise PostError(str(error)) from None


def _columns(folder, name, vectors):
    """Index-scaled vectors written without wr_singlescale, such as those made by compose."""
    _, values = _read(folder, name, vectors)
    return values


def vector_names(folder, name):
    """Vector names on the first line that wr_vecnames writes, after the scale."""
    path = Path(folder) / name
    try:
        first = path.read_text(errors="replace").split("\n", 1)[0].split()
    except OSError:
        raise PostError(f"{path}: file missing") from None
    return tuple(first[1:])


def step(folder):
    """[(case, settle_ns or None, reason)] for the four cases of benches/step.sp."""
    t, waves = _read(folder, "step.dat", len(STEP_CASES))
    if vector_names(folder, "step.dat") != STEP_CASES:
        raise PostError(f"step.dat holds {' '.join(vector_names(folder, 'step.dat'))}, expected {' '.join(STEP_CASES)}")
    edges, ends, intended = _columns(folder, "step_cases.dat", 3)
    if edges.size != len(STEP_CASES):
        raise PostError(f"step_cases.dat holds {edges.size} cases, expected {len(STEP_CASES)}")
    found = []
    for name, wave, edge, end, size in zip(STEP_CASES, waves, edges, ends, intended):
        try:
            response = measure.step_response(t, wave, edge - BEFORE, edge, end, size, BAND)
        except measure.MeasureError as error:
            found.append((name, None, str(error)))
            continue
        found.append((name, response.settle * 1e9, ""))
    return found


def gain(folder):
    """Gain error in percent from the residues of the five conversions of benches/gain.sp."""
    inputs, outputs = samples(folder, "gain.dat", 2)
    if inputs.size != GAIN_POINTS:
        raise PostError(f"gain.dat marks {inputs.size} conversions, expected {GAIN_POINTS}")
    return measure.gain_error_pct(inputs, outputs, NOMINAL_GAIN)


def tone(folder, name, samples):
    """The tone bin that the deck wrote beside its sample count, which the samples must match."""
    (value,) = _columns(folder, name, 1)
    if value.size != 2 or np.any(value != np.round(value)):
        raise PostError(f"{name} does not hold a whole tone bin and sample count")
    bin_, count = (int(round(item)) for item in value)
    if samples != count:
        raise PostError(f"{samples} samples found where the deck takes {count}")
    return bin_


def samples(folder, name, count):
    """Values of each vector at the rising edges of the last vector, the sampling clock."""
    t, waves = _read(folder, name, count + 1)
    clock = waves[-1]
    picked = [measure.sample_at_edges(t, wave, clock)[1] for wave in waves[:-1]]
    return picked


def hd3(folder):
    """HD3 in dBc of the residue samples of benches/hd3.sp."""
    (out,) = samples(folder, "hd3.dat", 1)
    return measure.hd3_dbc(out, tone(folder, "hd3_tone.dat", out.size))


def hd3fs(folder):
    """HD3 in dBc of the input of benches/hd3fs.sp rebuilt from residue and code, (V_out + D 0.5 V) / 4."""
    out, code = samples(folder, "hd3fs.dat", 2)
    rounded = np.round(code)
    if np.any(np.abs(code - rounded) > 1e-3) or np.any(np.abs(rounded) > 3):
        raise PostError("the sub-ADC code is not a whole number from -3 to 3 at every sample")
    rebuilt = (out + REFERENCE_STEP * rounded) / NOMINAL_GAIN
    return measure.hd3_dbc(rebuilt, tone(folder, "hd3fs_tone.dat", rebuilt.size))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("step", "gain", "hd3", "hd3fs"):
        print("usage: python3 benches/post.py step|gain|hd3|hd3fs", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: SIGNOFF_DIR is not set, so the run's files cannot be found", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        if bench == "step":
            missing = []
            for name, settle, reason in step(folder):
                if settle is None:
                    missing.append(f"{name}: {reason}")
                else:
                    print(f"settle_ns = {settle:.4f}")
            if missing:
                print("step: no figure for " + "; ".join(missing), file=sys.stderr)
                return 1
        elif bench == "gain":
            print(f"gain_error_pct = {gain(folder):.5f}")
        else:
            value = hd3(folder) if bench == "hd3" else hd3fs(folder)
            if not math.isfinite(value):
                raise PostError(f"HD3 of {value} dBc is no figure")
            print(f"hd3_dbc = {value:.3f}")
    except (PostError, measure.MeasureError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    return 0
