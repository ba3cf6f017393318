# Residue memory of mdac_ota across a P1 reset

from jinsettle import benches, cells, corners, ota, spice


def test_residue_memory_at_tt(tmp_path):
    print("a -0.5 V residue, then P1, then a P2 that should read zero, at tt")
    netlist = tmp_path / "mdac_ota.spice"
    netlist.write_text(cells.render("mdac_ota"))
    text = benches.prepare("ota_memory.sp", corners.by_name("tt"), netlist)
    figures = ota.memory_figures(spice.run_deck(text, tmp_path / "memory", ota.MEMORY_FIGURES))
    print(f"  residue {figures['residue_v']:+.3f} V, first stage after P1 {figures['stage1_after_p1_mv']:+.2f} mV, "
          f"next P2 {figures['memory_mv']:+.2f} mV")
    assert abs(figures["residue_v"] + 0.5) < 0.01, "the residue step did not reach -0.5 V"
    assert abs(figures["memory_mv"]) < ota.MEMORY_LIMIT_MV, (
        f"residue memory: the P2 after a -0.5 V residue reads {figures['memory_mv']:+.2f} mV, "
        f"first stage {figures['stage1_after_p1_mv']:+.1f} mV apart after P1")
