"""Batch runner tests."""

import re
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from jinsettle import spice
from jinsettle.spice import Job, SpiceError, read_wrdata, run_deck, run_many, scan_log

CASES = Path(__file__).parent / "cases"

ONE_POLE = """* one pole
vin in 0 dc 0 ac 1
g1 0 out in 0 1m
r1 out 0 1meg
c1 out 0 1p
.control
ac dec 10 1 1g
meas ac gdc find vdb(out) at=1
meas ac ugf when vdb(out)=0
.endc
.end
"""

NMOS = """* nmos diode
.lib cornerMOSlv.lib mos_tt
vdd d 0 1.2
xm1 d d 0 0 sg13_lv_nmos w=1u l=0.13u
.control
op
let idd = -i(vdd)
echo "idd = $&idd"
.endc
.end
"""


# runs

def test_one_pole_figures(tmp_path):
    print("one pole: gdc and ugf from meas")
    run = run_deck(ONE_POLE, tmp_path / "run", figures=("gdc", "ugf"))
    assert run.figures["gdc"] == pytest.approx(60, abs=0.01)
    assert run.figures["ugf"] == pytest.approx(1e-3 / (2 * np.pi * 1e-12), rel=0.01)
    assert run.folder == tmp_path / "run"
    assert run.log.is_file()


def test_kit_spiceinit_and_environment(tmp_path, monkeypatch):
    print("ihp models load with PDK set wrong outside")
    monkeypatch.setenv("PDK", "sky130A")
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    environment = spice.run_environment()
    assert environment["PDK"] == "ihp-sg13g2"
    assert environment["OMP_NUM_THREADS"] == "1"

    run = run_deck(NMOS, tmp_path / "nmos", figures=("idd",))
    assert 1e-6 < run.figures["idd"] < 10e-3
    copied = (tmp_path / "nmos" / ".spiceinit").read_bytes()
    assert copied == spice.spiceinit_path().read_bytes()


def test_one_thread_per_run(tmp_path):
    print("ngspice runs one thread, where its OpenMP build would start two")
    deck = NMOS.replace("vdd d 0 1.2", "vdd d 0 sin(0.6 0.6 1meg)").replace("op\n", "tran 1n 100u\nquit\n")
    most = []

    def watch():
        # read the thread count of the run's ngspice until it ends
        while worker.is_alive():
            for status in Path("/proc").glob("[0-9]*/status"):
                try:
                    text = status.read_text()
                    cwd = (status.parent / "cwd").resolve()
                except OSError:
                    continue
                if "\nName:\tngspice\n" in "\n" + text and cwd == (tmp_path / "threads").resolve():
                    most.append(int(re.search(r"^Threads:\s*(\d+)", text, re.M).group(1)))
            time.sleep(0.02)

    runs = []
    worker = threading.Thread(target=lambda: runs.append(run_deck(deck, tmp_path / "threads")))
    worker.start()
    watch()
    worker.join()
    assert runs, "the run failed"
    assert most and max(most) == 1, most


def test_deck_without_control_section_fails(tmp_path):
    print("a deck without a .control section, whose thread count cannot be set")
    with pytest.raises(SpiceError, match="no .control section"):
        run_deck("* dot analysis only\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n", tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_missing_spiceinit_fails(tmp_path, monkeypatch):
    print("missing PDK_ROOT")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError, match="spiceinit"):
        run_deck(ONE_POLE, tmp_path / "run")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("ngspice not found")
    monkeypatch.setattr(spice, "NGSPICE", "ngspice-absent")
    with pytest.raises(SpiceError, match="cannot start"):
        run_deck(ONE_POLE, tmp_path / "run")


def test_bad_model_names_deck_and_log(tmp_path):
    print("bad model name")
    deck = NMOS.replace("sg13_lv_nmos", "sg13_lv_nmos_bogus")
    with pytest.raises(SpiceError) as caught:
        run_deck(deck, tmp_path / "bad", figures=("idd",))
    message = str(caught.value)
    assert str(tmp_path / "bad" / "deck.sp") in message
    assert str(tmp_path / "bad" / "deck.log") in message


def test_missing_figure_raises(tmp_path):
    print("asked figure not printed")
    with pytest.raises(SpiceError, match="pm was not printed") as caught:
        run_deck(ONE_POLE, tmp_path / "run", figures=("gdc", "pm"))
    assert "deck.log" in str(caught.value)


def test_figure_twice_from_ngspice_raises(tmp_path):
    print("figure printed twice")
    deck = ONE_POLE.replace(".endc", 'echo "gdc = 1"\n.endc')
    with pytest.raises(SpiceError, match="gdc was printed 2 times"):
        run_deck(deck, tmp_path / "run", figures=("gdc",))


def test_failed_meas_raises(tmp_path):
    print("meas out of range")
    deck = ONE_POLE.replace("vdb(out)=0", "vdb(out)=200")
    with pytest.raises(SpiceError, match="failed!"):
        run_deck(deck, tmp_path / "run", figures=("gdc",))


@pytest.mark.parametrize(
    "line, message",
    [("wrdata lost.dat v(nowhere)", "no such vector"), ("let lost = v(nowhere)", "invalid"), ("print v(nowhere)", "not available")],
)
def test_missing_vector_raises(tmp_path, line, message):
    print(f"missing vector: {line}")
    deck = ONE_POLE.replace(".endc", f"{line}\n.endc")
    with pytest.raises(SpiceError, match=message):
        run_deck(deck, tmp_path / "run", figures=("gdc",))


def test_folder_under_a_file_refused(tmp_path):
    print("run folder that cannot be made, because its parent is a file")
    (tmp_path / "afile").write_text("\n")
    with pytest.raises(SpiceError, match="cannot be written"):
        run_deck(ONE_POLE, tmp_path / "afile" / "run", figures=("gdc",))


def test_nonempty_folder_refused(tmp_path):
    print("run folder reuse")
    folder = tmp_path / "used"
    folder.mkdir()
    (folder / "old.log").write_text("old\n")
    with pytest.raises(SpiceError, match="not empty"):
        run_deck(ONE_POLE, folder)


def test_seed_is_fixed(tmp_path):
    print("agauss draws repeat across runs")
    deck = """* random draw
.param draw = agauss(0, 1, 1)
v1 a 0 {draw}
r1 a 0 1k
.control
op
let drawn = v(a)
echo "drawn = $&drawn"
.endc
.end
"""
    first = run_deck(deck, tmp_path / "first", figures=("drawn",))
    second = run_deck(deck, tmp_path / "second", figures=("drawn",))
    other = run_deck(deck, tmp_path / "other", figures=("drawn",), seed=2)
    assert first.figures["drawn"] == second.figures["drawn"]
    assert first.figures["drawn"] != other.figures["drawn"]
    assert ".option seed=1" in (tmp_path / "first" / "deck.sp").read_text()


# pool

def test_run_many_keeps_job_order(tmp_path, capsys):
    print("four jobs on two workers")
    jobs = []
    for index, gm in enumerate(("1m", "2m", "3m", "4m")):
        text = ONE_POLE.replace("in 0 1m", f"in 0 {gm}")
        jobs.append(Job(f"gm{index} ac", text, tmp_path / f"job{index}", ("ugf",)))
    runs = run_many(jobs, workers=2)
    ugf = [run.figures["ugf"] for run in runs]
    assert ugf == sorted(ugf)
    assert ugf[1] == pytest.approx(2 * ugf[0], rel=0.01)
    output = capsys.readouterr().out
    for count in range(1, 5):
        assert f"[{count}/4]" in output
    assert "gm3 ac done" in output


def test_run_many_reports_failure(tmp_path):
    print("one of two jobs fails")
    jobs = [
        Job("good ac", ONE_POLE, tmp_path / "good", ("gdc",)),
        Job("bad op", NMOS.replace("sg13_lv_nmos", "nmos_bogus"), tmp_path / "bad", ("idd",)),
    ]
    with pytest.raises(SpiceError, match="1 of 2 runs failed") as caught:
        run_many(jobs, workers=2)
    assert str(tmp_path / "bad" / "deck.sp") in str(caught.value)
    loose = run_many(
        [job._replace(folder=tmp_path / f"again_{job.folder.name}") for job in jobs], strict=False
    )
    assert loose[0].figures["gdc"] == pytest.approx(60, abs=0.01)
    assert isinstance(loose[1], SpiceError)


def test_run_many_bad_workers(tmp_path):
    print("zero workers")
    with pytest.raises(SpiceError, match="workers"):
        run_many([Job("a", ONE_POLE, tmp_path / "a")], workers=0)


# logs

def test_clean_log_figures():
    print("clean log")
    text = (CASES / "log_clean.txt").read_text()
    values = scan_log(text, ("gdc", "ugf", "vm[0]", "tdiff"))
    assert values == {"gdc": 60.0, "ugf": 1.591549e8, "vm[0]": 1000.0, "tdiff": 1e-9}


@pytest.mark.parametrize(
    "case, figure, message",
    [
        ("log_figure_twice.txt", "gdc", "printed 2 times"),
        ("log_garbled.txt", "gdc", "not a number"),
        ("log_meas_failed.txt", "gdc", "failed!"),
        ("log_timestep.txt", "settle", "Timestep too small"),
        ("log_clean.txt", "pm", "pm was not printed"),
    ],
)
def test_bad_logs_raise(case, figure, message):
    print(f"log case {case}")
    text = (CASES / case).read_text()
    with pytest.raises(SpiceError, match=message) as caught:
        scan_log(text, (figure,), deck="case.sp", log=case)
    assert "case.sp" in str(caught.value) and case in str(caught.value)


def test_printed_values_in_order():
    print("every value printed for a name, in order, and none for a name that was not printed")
    text = "cm_error_mv = -1.5\nidd_ma = 1.8\ncm_error_mv = 12.25 extra\ncm_error_mvx = 3\n"
    assert spice.printed(text, "cm_error_mv") == [-1.5, 12.25]
    assert spice.printed(text, "idd_ma") == [1.8]
    assert spice.printed(text, "nokit_figure") == []
    with pytest.raises(SpiceError, match="idd_ma is not a number: 'oops'"):
        spice.printed("idd_ma = oops\n", "idd_ma")


# wrdata

def test_wrdata_layout_from_ngspice(tmp_path):
    print("wrdata of two complex vectors, both layouts")
    deck = """* wrdata layout
vin in 0 dc 0 ac 1
g1 0 out in 0 1m
r1 out 0 1meg
c1 out 0 1p
.control
ac dec 10 1 1g
wrdata repeated.dat v(out) v(in)
set wr_singlescale
set wr_vecnames
wrdata single.dat v(out) v(in)
.endc
.end
"""
    run = run_deck(deck, tmp_path / "run")
    for name in ("repeated.dat", "single.dat"):
        freq, (out, vin) = read_wrdata(run.folder / name, vectors=2, complex=True)
        assert freq.size == 91 and freq[0] == 1 and freq[-1] == pytest.approx(1e9)
        expected = 1e-3 * 1e6 / (1 + 2j * np.pi * freq * 1e6 * 1e-12)
        assert np.allclose(out, expected, rtol=1e-6)
        assert np.allclose(vin, 1)


def test_wrdata_fixed_files():
    print("wrdata fixed layouts")
    freq, (out, vin) = read_wrdata(CASES / "wrdata_ac_two.dat", vectors=2, complex=True)
    assert out[0] == pytest.approx(1000 - 6.28318531e-03j)
    assert np.all(vin == 1)
    freq, (d, idd) = read_wrdata(CASES / "wrdata_ac_names.dat", vectors=2, complex=True)
    assert list(freq) == [1, 10] and d[1] == 6 + 7j and idd[0] == 4 + 5j
    freq, (real, *_) = read_wrdata(CASES / "wrdata_ac_names.dat", vectors=4)
    assert real.tolist() == [2, 6]


@pytest.mark.parametrize(
    "case, message",
    [
        ("wrdata_empty.dat", "empty"),
        ("wrdata_blank.dat", "empty"),
        ("wrdata_ragged.dat", "line 2 has 2 columns"),
        ("wrdata_text.dat", "line 2 is not numeric"),
        ("wrdata_nan.dat", "non-finite"),
        ("wrdata_scale_mismatch.dat", "scale columns disagree"),
        ("wrdata_absent.dat", "missing"),
    ],
)
def test_bad_wrdata_raises(case, message):
    print(f"wrdata case {case}")
    with pytest.raises(SpiceError, match=message) as caught:
        read_wrdata(CASES / case, vectors=2, complex=True)
    assert case in str(caught.value)


def test_wrdata_wrong_layout_raises():
    print("wrdata column count")
    with pytest.raises(SpiceError, match="do not fit"):
        read_wrdata(CASES / "wrdata_ac_two.dat", vectors=3, complex=True)
