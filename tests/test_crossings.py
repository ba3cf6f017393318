"""Crossing study tests, with stand-ins for the runs."""

import math

import pytest

from jinsettle import crossings, spice
from jinsettle.crossings import Case, CrossingError, Verdict

DOCUMENT = "# MDAC\n\nThe crossings.\n\n<!-- crossings start -->\nearlier table\n<!-- crossings end -->\n\nEnd.\n"

# a value just inside and one just past each limit of each row, low limit first where the row has one
JUST = {
    "settling": [(7.999, 8.001)],
    "gain_error": [(-0.3999, -0.4001), (0.3999, 0.4001)],
    "hd3": [(-60.001, -59.999)],
    "hd3_full_scale": [(-60.001, -59.999)],
    "supply_current": [(1.999, 2.001)],
    "startup": [(-19.999, -20.001), (19.999, 20.001)],
}


def row(name):
    return next(item for item in crossings.rows() if item.name == name)


def judged(name, values):
    cases = tuple(Case(f"case{index}", value, "" if value is not None else "ends off its target")
                  for index, value in enumerate(values))
    return Verdict("ss_cold", crossings.SS_COLD, row(name), cases)


@pytest.fixture
def document(tmp_path):
    path = tmp_path / "mdac.md"
    path.write_text(DOCUMENT)
    return path


def test_rows_of_the_six_testbenches():
    print("each testbench row of the limits file is judged, and area, noise and the Monte Carlo row are not")
    assert [item.name for item in crossings.rows()] == list(JUST)
    assert {item.bench for item in crossings.rows()} == set(crossings.BENCHES)
    assert row("supply_current").at == {"vdd": 1.2}


@pytest.mark.parametrize("name", sorted(JUST))
def test_each_limit_just_inside_and_just_past(name):
    for inside, past in JUST[name]:
        print(f"{name}: {inside} meets the row, {past} does not")
        assert judged(name, [inside]).met
        found = judged(name, [inside, past])
        assert not found.met and found.worst.value == past
        assert found.misses == [f"case1 {past:.5g} {row(name).unit} outside {row(name).limit}"]


def test_worst_in_both_orders():
    print("the case with the least margin, whichever order the cases come in")
    for name, values, picked in (("settling", [3.0, 7.9], 7.9), ("startup", [-19.0, 19.5], 19.5),
                                 ("gain_error", [0.1, -0.35], -0.35)):
        for order in (values, values[::-1]):
            found = judged(name, order)
            assert found.worst.value == picked and found.met, (name, order)


def test_no_figure_is_a_miss(monkeypatch, tmp_path):
    print("a step case without a settling figure, and an HD3 that is not finite, miss the row")
    monkeypatch.setattr(crossings.post, "step", lambda folder: [
        ("dacfall", 5.1, ""), ("dacrise", 5.2, ""), ("p2rise", None, "ends 0.044 V from its target"),
        ("p2fall", 3.0, "")])
    cases = crossings.read_figures(row("settling"), tmp_path, tmp_path / "deck.log")
    found = Verdict("ss_cold", crossings.SS_COLD, row("settling"), tuple(cases))
    assert not found.met and found.worst.value == 5.2
    assert found.misses == ["p2rise no figure: ends 0.044 V from its target"]
    assert not judged("settling", [None]).met and judged("settling", [None]).worst is None

    monkeypatch.setattr(crossings.post, "hd3", lambda folder: -math.inf)
    (case,) = crossings.read_figures(row("hd3"), tmp_path, tmp_path / "deck.log")
    assert case.value is None and case.reason == "-inf"


def test_figures_from_the_log(tmp_path):
    print("supply and start-up figures read from the log, and a count that the testbench does not print")
    log = tmp_path / "deck.log"
    log.write_text("cm_error_mv = -1.5\ncm_error_mv = 12.25\n")
    cases = crossings.read_figures(row("startup"), tmp_path, log)
    assert cases == [Case("from_vdd", -1.5), Case("from_ground", 12.25)]
    with pytest.raises(CrossingError, match="0 idd_ma figures"):
        crossings.read_figures(row("supply_current"), tmp_path, log)
    with pytest.raises(CrossingError, match="log missing"):
        crossings.read_figures(row("supply_current"), tmp_path, tmp_path / "absent.log")


def test_missing_limits_file_raises(tmp_path):
    print("a limits file that is not there")
    with pytest.raises(CrossingError, match="absent.toml"):
        crossings.rows(tmp_path / "absent.toml")
    with pytest.raises(CrossingError, match="absent.toml"):
        crossings.run(tmp_path / "work", limits=tmp_path / "absent.toml")


def jobs_of(monkeypatch, workdir, **options):
    """The jobs that the study hands to the pool, which stops it there."""
    seen = []

    class Stop(Exception):
        pass

    def run_many(jobs, workers=None, strict=True):
        seen.extend(jobs)
        raise Stop

    monkeypatch.setattr(spice, "run_many", run_many)
    with pytest.raises(Stop):
        crossings.run(workdir, **options)
    return seen


def test_jobs_of_every_testbench_at_every_crossing(monkeypatch, tmp_path):
    print("one deck per testbench per crossing, with the crossing's models and temperature, and 1.2 V for supply")
    seen = jobs_of(monkeypatch, tmp_path)
    assert len(seen) == len(crossings.CROSSINGS) * len(crossings.BENCHES) == 24
    assert len({job.folder for job in seen}) == 24
    for crossing in crossings.CROSSINGS:
        for bench in crossings.BENCHES:
            (job,) = [job for job in seen if job.label.startswith(f"{bench}_{crossing.name}")]
            vdd = 1.2 if bench == "supply" else crossing.vdd
            assert f".param vdd={vdd:g}\n" in job.text, job.label
            for line in (f".lib cornerMOSlv.lib mos_{crossing.process}", f".lib cornerRES.lib res_{crossing.res}",
                         f".lib cornerCAP.lib cap_{crossing.cap}", f".temp {crossing.temp:g}"):
                assert line in job.text, (job.label, line)
    assert any("mos_ff" in job.text and "res_wcs" in job.text for job in seen)


def test_process_the_kit_lacks_stops_before_any_run(monkeypatch, tmp_path, document):
    print("a crossing at process nokit stops the study naming it, before any run, and leaves the document")
    monkeypatch.setattr(crossings, "CROSSINGS", (crossings.corners.Corner("nokit_cold", "nokit", 1.14, -40),))
    monkeypatch.setattr(spice, "run_many", lambda *args, **kwargs: pytest.fail("a run was started"))
    shown = r"crossing nokit_cold, testbench step, run folder .*step_nokit_cold: .*mos_nokit"
    with pytest.raises(CrossingError, match=shown):
        crossings.main(["--doc", str(document), "--workdir", str(tmp_path / "work")])
    assert document.read_text() == DOCUMENT


def stand_in(failing=None):
    """A pool whose runs all finish, except the one labelled failing, which stops as the runner reports it."""
    def run_many(jobs, workers=None, strict=True):
        assert not strict
        found = []
        for job in jobs:
            if job.label == failing:
                found.append(spice.SpiceError(f"{job.folder / 'deck.sp'}: ngspice reported errors: "
                                              f"timestep too small (log {job.folder / 'deck.log'})"))
            else:
                found.append(spice.Run({}, job.folder, job.folder / "deck.log"))
        return found
    return run_many


def test_run_without_output_files_stops(monkeypatch, tmp_path, document):
    print("a run whose folder lacks its output files stops the study naming crossing, testbench and folder")
    monkeypatch.setattr(spice, "run_many", stand_in())
    work = tmp_path / "work"
    with pytest.raises(CrossingError) as raised:
        crossings.main(["--doc", str(document), "--workdir", str(work)])
    assert f"crossing ss_cold, testbench step, run folder {work / 'step_ss_cold'}:" in str(raised.value)
    assert "24 of 24 runs stopped early" in str(raised.value)
    assert document.read_text() == DOCUMENT


def test_ngspice_error_stops(monkeypatch, tmp_path, document):
    print("an ngspice error in one run stops the study naming crossing, testbench and folder")
    monkeypatch.setattr(spice, "run_many", stand_in(failing="hd3_ff_hot"))
    monkeypatch.setattr(crossings, "read_figures", lambda row, folder, log: [Case(row.bench, -70.0)])
    work = tmp_path / "work"
    with pytest.raises(CrossingError, match="timestep too small") as raised:
        crossings.main(["--doc", str(document), "--workdir", str(work)])
    assert f"1 of 24 runs stopped early:\n  crossing ff_hot, testbench hd3, run folder {work / 'hd3_ff_hot'}:" \
        in str(raised.value)
    assert document.read_text() == DOCUMENT


def test_table_and_exit_status(monkeypatch, tmp_path, document, capsys):
    print("every row within its limits exits 0, a step case without a figure exits 1 and is printed")
    values = {"step": [5.0, 5.1, 3.0, 3.1], "gain": [0.1], "hd3": [-70.0], "hd3fs": [-65.0], "supply": [1.5],
              "startup": [-2.0, 3.0]}
    monkeypatch.setattr(spice, "run_many", stand_in())
    monkeypatch.setattr(crossings, "read_figures", lambda row, folder, log: [
        Case(f"{row.bench}{index}", value) for index, value in enumerate(values[row.bench])])
    assert crossings.main(["--doc", str(document), "--workdir", str(tmp_path / "first"), "--commit", "abc1234"]) == 0
    text = document.read_text()
    assert "Written by `python3 -m jinsettle.crossings --doc" in text and "at commit abc1234" in text
    lines = [line for line in text.splitlines() if line.startswith("| ") and "---" not in line]
    assert len(lines) == 1 + 24
    assert "| ss_hot_bcs | ss, 1.2 V, 85 °C, res and cap bcs | supply_current | 1.5 mA | 1.5 mA | ≤ 2 mA | yes |" \
        in lines

    values["step"] = [5.0, None, 3.0, 3.1]
    capsys.readouterr()
    assert crossings.main(["--workdir", str(tmp_path / "second")]) == 1
    printed = capsys.readouterr().out
    assert printed.count("no figure: ") == 4 + 4
    assert "crossings: ff_cold_wcs settling: step1 no figure: " in printed


FLAT = """* mdac, extracted
.subckt mdac INP INN OUTP OUTN VREFP VREFN VCM VCMI IBIAS P1 P1E P2 UP0 UP1 UP2 DN0 DN1 DN2 VDD VSS
X1 OUTN xota_cmfb VDD VDD sg13_lv_pmos w=4.5u l=0.26u m=12
X22 xota_rtb xota_p1d xota_vbl VSS sg13_lv_nmos w=3u l=0.13u
Cw1 xota_cmfb VSS 1e-15
.ends mdac
"""


@pytest.fixture
def flat(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text(FLAT)
    return path


def test_extracted_decks_probe_flat_names(monkeypatch, tmp_path, flat):
    print("on the extracted netlist every deck includes it alone and probes the OTA's nets by their flat names")
    seen = jobs_of(monkeypatch, tmp_path / "work", extracted=flat)
    assert len(seen) == 24
    for job in seen:
        includes = [line for line in job.text.splitlines() if line.startswith(".include")]
        assert includes == [f".include {flat.resolve()}"], job.label
        assert ".xota." not in job.text, job.label
    (step,) = [job for job in seen if job.label == "step_ss_cold"]
    assert "s4 x4.xota_cmfb x4.xota_vbl start 0 hold" in step.text


def test_extracted_netlist_without_a_probed_net_stops(tmp_path, flat):
    print("a probed net that the extracted netlist lacks stops the study before any run, naming it")
    flat.write_text(FLAT.replace("xota_vbl", "xota_vb"))
    with pytest.raises(CrossingError, match=r"testbench step, .*no net xota_vbl, .* as x1\.xota\.vbl"):
        crossings.run(tmp_path / "work", extracted=flat)


def test_flat_probes_leave_other_names():
    print("only nets inside a cell of an instance are renamed, and a net two cells down joins both with _")
    text = "s1 x1.xota.cmfb x1.xota.vbl start 0 hold\nv(x1.cfp) v(x1.xliftfbp.xa.t) 1.5e-9 x1.p1d\n"
    netlist = "X1 xota_cmfb xota_vbl xliftfbp_xa_t VSS nmos\n"
    assert crossings.flat_probes(text, netlist) == ("s1 x1.xota_cmfb x1.xota_vbl start 0 hold\n"
                                                    "v(x1.cfp) v(x1.xliftfbp_xa_t) 1.5e-9 x1.p1d\n")


def test_extracted_netlist_missing_stops_before_any_run(monkeypatch, tmp_path, document):
    print("an extracted netlist that is not there stops the study naming it, and leaves the document")
    monkeypatch.setattr(spice, "run_many", lambda *args, **kwargs: pytest.fail("a run was started"))
    with pytest.raises(crossings.paths.PathError, match="extracted netlist missing: .*absent.spice"):
        crossings.main(["--extracted", str(tmp_path / "absent.spice"), "--doc", str(document),
                        "--workdir", str(tmp_path / "work")])
    assert document.read_text() == DOCUMENT


def test_extracted_table_names_the_netlist(monkeypatch, tmp_path, document, flat):
    print("the table of the extracted block names its netlist and command, and a miss exits 1")
    monkeypatch.setattr(spice, "run_many", stand_in())
    values = {"step": [8.2, 6.0, 5.0, 5.1], "gain": [0.1], "hd3": [-70.0], "hd3fs": [-65.0], "supply": [1.5],
              "startup": [-2.0, 3.0]}
    monkeypatch.setattr(crossings, "read_figures", lambda row, folder, log: [
        Case(f"{row.bench}{index}", value) for index, value in enumerate(values[row.bench])])
    found = crossings.main(["--extracted", str(flat), "--doc", str(document), "--workdir", str(tmp_path / "work"),
                            "--commit", "abc1234"])
    assert found == 1
    text = document.read_text()
    assert f"`python3 -m jinsettle.crossings --extracted {flat} --doc {document}` at commit abc1234, on the " \
           f"extracted block (`{flat}`)" in text
    assert "| ss_cold | ss, 1.14 V, -40 °C, res and cap wcs | settling | step0 8.2 ns; step1 6 ns; step2 5 ns; " \
           "step3 5.1 ns | 8.2 ns (step0) | ≤ 8 ns | no |" in text
