# The OTA document against a fresh run at tt

import pytest

from jinsettle import cells, corners, ota, spice


def documented(heading, corner="tt"):
    """The cell under heading in the corner's row of the first schematic table that has it."""
    text = ota.DOC.read_text()
    start, end = ota.MARKERS["schematic"]
    block = text.split(start, 1)[-1].split(end, 1)[0]
    header = None
    for line in block.splitlines():
        cells_of_line = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("| Corner |"):
            header = cells_of_line
        elif header and heading in header and cells_of_line[0] == corner:
            return float(cells_of_line[header.index(heading)])
    raise AssertionError(f"{ota.DOC}: no {corner} value under '{heading}' in the schematic results")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("ota") / "mdac_ota.spice"
    path.write_text(cells.render("mdac_ota"))
    return path


def test_documented_tt_row_matches_the_design(tmp_path, netlist):
    print("open-loop AC at tt against the tt row of the OTA document")
    gain = documented("DC gain (dB)")
    margin = documented("Phase margin at β = 0.23 (°)")
    supply = documented("Supply at 1.2 V (mA)")
    job = ota.jobs_for(corners.by_name("tt"), tmp_path, netlist)["ac"]
    figures = ota.ac_figures(spice.run_deck(job.text, job.folder, job.figures))
    print(f"  run: {figures['gain_db']:.2f} dB, {figures['phase_margin_deg']:.1f} deg, {figures['idd_ma']:.3f} mA")
    print(f"  document: {gain} dB, {margin} deg, {supply} mA")
    assert figures["gain_db"] == pytest.approx(gain, abs=0.06), "rerun make characterise"
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.6), "rerun make characterise"
    assert figures["idd_ma"] == pytest.approx(supply, abs=0.0006), "rerun make characterise"


def test_documented_tt_step_matches_the_design(tmp_path, netlist):
    print("closed-loop step at tt, to +0.5 V and the DAC step down, against the OTA document")
    job = ota.jobs_for(corners.by_name("tt"), tmp_path, netlist)["step_p"]
    figures = ota.step_figures(spice.run_deck(job.text, job.folder, job.figures), "tt", 1, 1.0)
    for case, heading in (("to_plus", "P1 to P2, to +0.5 V (ns)"), ("dac_down", "DAC step down (ns)")):
        value = documented(heading)
        print(f"  {case}: run {figures[f'settle_ns_{case}']:.3f} ns, document {value} ns")
        assert figures[f"settle_ns_{case}"] == pytest.approx(value, abs=0.006), "rerun make characterise"
