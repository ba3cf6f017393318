"""MDAC testbenches on an ideal stand-in for the block."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jinsettle import benches, cells, corners, post, spice

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "ideal_mdac.spice"
POST = cells.ROOT / "benches" / "post.py"


def run(tmp_path, deck, deck_params=None, **params):
    """Run a deck on the ideal stand-in at tt and return its folder and log text."""
    text = benches.prepare(deck, corners.by_name("tt"), IDEAL)
    if deck_params:
        text = benches.with_params(text, **deck_params)
    if params:
        # set the stand-in's own parameters on every instance of it
        text = re.sub(r"^(x\w+ .* mdac)$", lambda match: match.group(1) + " " +
                      " ".join(f"{key}={value}" for key, value in params.items()), text, flags=re.M)
    result = spice.run_deck(text, tmp_path / deck.replace(".sp", ""))
    return result.folder, result.log.read_text()


def post_figures(folder, bench):
    """Run benches/post.py as signoff does and return (exit code, figures, error text)."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(POST), bench], capture_output=True, text=True,
                            env=environment, cwd=cells.ROOT)
    figures = [float(value) for value in re.findall(r"^\S+ = (\S+)$", result.stdout, re.M)]
    return result.returncode, figures, result.stderr


# step

def test_step_on_ideal_block(tmp_path):
    print("step testbench on the ideal block: four figures, each a fraction of a nanosecond")
    folder, _ = run(tmp_path, "step.sp")
    code, figures, error = post_figures(folder, "step")
    assert code == 0, error
    assert len(figures) == 4 and all(0 <= value < 0.2 for value in figures), figures


@pytest.mark.parametrize("gain, shown", [(0.0, "dead output"), (4 * 0.94, "6 % short")])
def test_step_guard_gives_no_figure(tmp_path, gain, shown):
    print(f"step testbench on a {shown}: no figure and a failed post")
    folder, _ = run(tmp_path, "step.sp", gain=gain)
    code, figures, error = post_figures(folder, "step")
    assert code == 1 and "not within 5%" in error
    assert len(figures) < 4


def test_step_files_missing_or_garbled(tmp_path):
    print("step post on a missing file and on a garbled case file")
    with pytest.raises(post.PostError, match="missing"):
        post.step(tmp_path)
    folder, _ = run(tmp_path, "step.sp")
    (folder / "step_cases.dat").write_text("edge edge end\n3e-8 3e-8 x\n")
    with pytest.raises(post.PostError, match="not numeric"):
        post.step(folder)


# gain

def test_gain_on_ideal_block_of_gain_3_99(tmp_path):
    print("gain testbench on an ideal block of gain 3.99: -0.25 %")
    folder, _ = run(tmp_path, "gain.sp", gain=3.99)
    code, figures, error = post_figures(folder, "gain")
    assert code == 0, error
    assert figures == [pytest.approx(-0.25, abs=1e-3)]


@pytest.mark.parametrize("clock", [{"warm": 1}, {"warm": 4}, {"p1w": "29.75n"}, {"p2w": "29.75n"}])
def test_gain_on_ideal_block_with_other_clocks(tmp_path, clock):
    print(f"gain testbench with {clock} on an ideal block of gain 3.99: still -0.25 % from five samples")
    folder, _ = run(tmp_path, "gain.sp", clock, gain=3.99)
    code, figures, error = post_figures(folder, "gain")
    assert code == 0, error
    assert figures == [pytest.approx(-0.25, abs=1e-3)]


def test_step_on_ideal_block_after_one_warm_conversion(tmp_path):
    print("step testbench with one warm conversion on the ideal block: the four cases still settle")
    folder, _ = run(tmp_path, "step.sp", {"warm": 1})
    code, figures, error = post_figures(folder, "step")
    assert code == 0, error
    assert len(figures) == 4 and all(0 <= value < 0.2 for value in figures), figures


def test_deck_parameters_set_once_or_refused():
    print("deck parameters: read and set, and refused where missing or set twice")
    text = ".param period=20n warm=1\n.param t_p2={warm*period+period/2}\nv1 a 0 1\n"
    assert benches.param(text, "warm") == "1"
    assert benches.param(text, "t_p2") == "{warm*period+period/2}"
    changed = benches.with_params(text, warm=2, t_p2="{3*period}")
    assert ".param period=20n warm=2\n.param t_p2={3*period}\n" in changed
    with pytest.raises(benches.BenchError, match="count on 0"):
        benches.with_params(text, count=5)
    with pytest.raises(benches.BenchError, match="warm on 2"):
        benches.param(text + ".param warm=3\n", "warm")


def test_gain_file_garbled(tmp_path):
    print("gain post on an output file with a missing column")
    (tmp_path / "gain.dat").write_text("time in1 out1\n0 0.1 0.4\n1e-9 0.1 0.4\n")
    with pytest.raises(post.PostError, match="columns"):
        post.gain(tmp_path)


# HD3

def test_hd3_on_ideal_block_at_the_decks_own_period(tmp_path):
    print("hd3 testbench on the ideal block: no leakage at the deck's own period")
    folder, _ = run(tmp_path, "hd3.sp")
    code, figures, error = post_figures(folder, "hd3")
    assert code == 0, error
    assert figures[0] < -100


def test_hd3_on_a_known_cubic(tmp_path):
    cubic, peak, gain = 0.3, 0.125, 4.0
    hand = 20 * math.log10((cubic * peak ** 3 / 4) / (gain * peak + 3 * cubic * peak ** 3 / 4))
    print(f"hd3 testbench on gain 4 plus 0.3 v^3: {hand:.2f} dBc by hand")
    folder, _ = run(tmp_path, "hd3.sp", cubic=cubic)
    code, figures, error = post_figures(folder, "hd3")
    assert code == 0, error
    assert figures[0] == pytest.approx(hand, abs=0.5)


def test_hd3fs_on_ideal_block(tmp_path):
    print("hd3fs testbench on the ideal block: the rebuilt input is a clean tone")
    folder, _ = run(tmp_path, "hd3fs.sp")
    code, figures, error = post_figures(folder, "hd3fs")
    assert code == 0, error
    assert figures[0] < -100


def test_hd3_sample_count_against_the_deck(tmp_path):
    print("hd3 post on samples that fall one short of the deck's count, and on a tone file without it")
    folder, _ = run(tmp_path, "hd3.sp")
    (folder / "hd3_tone.dat").write_text("tone tone\n5 5\n14 14\n")
    with pytest.raises(post.PostError, match="13 samples found where the deck takes 14"):
        post.hd3(folder)
    (folder / "hd3_tone.dat").write_text("tone tone\n5 5\n")
    with pytest.raises(post.PostError, match="tone bin and sample count"):
        post.hd3(folder)


def test_step_columns_named_as_the_cases(tmp_path):
    print("step post on a file whose columns are not the four cases in order")
    folder, _ = run(tmp_path, "step.sp")
    text = (folder / "step.dat").read_text().split("\n", 1)
    (folder / "step.dat").write_text(text[0].replace("dacfall", "other") + "\n" + text[1])
    with pytest.raises(post.PostError, match="expected dacfall"):
        post.step(folder)


def test_hd3fs_code_not_whole(tmp_path):
    print("hd3fs post on a code that is not a whole number")
    folder, _ = run(tmp_path, "hd3fs.sp")
    t, (out, code, clock) = spice.read_wrdata(folder / "hd3fs.dat", 3)
    lines = ["time out dac clock"] + [f"{a:.9e} {b:.9e} {c + 0.25:.9e} {d:.9e}" for a, b, c, d in zip(t, out, code, clock)]
    (folder / "hd3fs.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(post.PostError, match="whole number"):
        post.hd3fs(folder)


# supply and start-up

def test_supply_of_the_bias_current_alone(tmp_path):
    print("supply testbench on the ideal block, which draws only the 20 uA of IBIAS")
    _, log = run(tmp_path, "supply.sp")
    figures = spice.scan_log(log, ("idd_ma",))
    assert figures["idd_ma"] == pytest.approx(0.020, rel=1e-3)


@pytest.mark.parametrize("offset", [0.0125, -0.0125])
def test_startup_sign_and_scale(tmp_path, offset):
    print(f"startup testbench on an ideal block whose common mode sits {offset * 1e3:+g} mV from VCM")
    _, log = run(tmp_path, "startup.sp", cm=offset)
    values = [float(value) for value in re.findall(r"^cm_error_mv = (\S+)", log, re.M)]
    assert values == [pytest.approx(offset * 1e3, abs=0.01)] * 2


# decks

def test_every_deck_has_a_title_and_its_bench_entry():
    print("every MDAC testbench has a title line and a [[bench]] entry")
    configuration = (cells.ROOT / "signoff" / "mdac.benches.toml").read_text()
    for name in ("step", "gain", "hd3", "hd3fs", "supply", "startup"):
        path, _ = benches.read(f"{name}.sp")
        assert f'deck = "benches/{name}.sp"' in configuration, name


def test_deck_without_title_names_its_file(tmp_path, monkeypatch):
    print("a deck whose first line is a dot card stops with its path")
    monkeypatch.setattr(benches, "BENCHES", tmp_path)
    (tmp_path / "untitled.sp").write_text(".param vdd=1.2\nv1 a 0 1\n.end\n")
    with pytest.raises(benches.BenchError, match="untitled.sp: the first line"):
        benches.read("untitled.sp")


def test_missing_switch_size_names_the_sizing_file(tmp_path):
    print("design/mdac.toml without mdac.device.fbn")
    text = (cells.ROOT / "design" / "mdac.toml").read_text()
    broken = tmp_path / "mdac.toml"
    broken.write_text("\n".join(line for line in text.splitlines() if not line.startswith("fbn ")))
    with pytest.raises(cells.SizingError, match=f"{re.escape(str(broken))}: missing sizing key 'mdac.device.fbn'"):
        cells.render("mdac", broken)


def test_sampling_edges_and_hd3_inputs():
    print("samples at clock edges, and HD3 inputs that must raise")
    from jinsettle import measure
    t = np.linspace(0, 10, 1001)
    clock = (np.sin(2 * np.pi * t) > 0).astype(float)
    instants, values = measure.sample_at_edges(t, t * 2, clock)
    assert instants[:3] == pytest.approx([0.01, 1.0, 2.0], abs=0.011)
    assert values == pytest.approx(2 * instants)
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.sample_at_edges(t, t, np.zeros_like(t))
    tone = np.sin(2 * np.pi * 13 * np.arange(32) / 32)
    with pytest.raises(measure.MeasureError, match="not coherent"):
        measure.hd3_dbc(tone, 16)
    with pytest.raises(measure.MeasureError, match="not the tone bin"):
        measure.hd3_dbc(tone, 11)
    with pytest.raises(measure.MeasureError, match="non-finite"):
        measure.hd3_dbc(np.where(np.arange(32) == 3, np.nan, tone), 13)
    with pytest.raises(measure.MeasureError, match="too few"):
        measure.hd3_dbc(tone[:4], 1)
