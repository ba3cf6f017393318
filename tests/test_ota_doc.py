# The OTA document against a fresh run at tt

import pytest

from jinsettle import cells, corners, ota, spice


def documented_tt():
    text = ota.DOC.read_text()
    rows = [line for line in text.splitlines() if line.startswith("| tt |")]
    if not rows:
        raise AssertionError(f"{ota.DOC}: no tt row in the results")
    cells_of_row = [cell.strip() for cell in rows[0].strip("|").split("|")]
    return float(cells_of_row[1]), float(cells_of_row[4]), float(cells_of_row[5])


def test_documented_tt_row_matches_the_design(tmp_path):
    print("open-loop AC at tt against the tt row of the OTA document")
    gain, margin, supply = documented_tt()
    netlist = tmp_path / "mdac_ota.spice"
    netlist.write_text(cells.render("mdac_ota"))
    corner = corners.by_name("tt")
    job = ota.jobs_for(corner, tmp_path, netlist)[0]
    figures = ota.ac_figures(spice.run_deck(job.text, job.folder, job.figures))
    print(f"  run: {figures['gain_db']:.2f} dB, {figures['phase_margin_deg']:.1f} deg, {figures['idd_ma']:.3f} mA")
    print(f"  document: {gain} dB, {margin} deg, {supply} mA")
    assert figures["gain_db"] == pytest.approx(gain, abs=0.06), "rerun make characterise"
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.6), "rerun make characterise"
    assert figures["idd_ma"] == pytest.approx(supply, abs=0.006), "rerun make characterise"
