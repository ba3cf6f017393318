# jinsettle

jinsettle sizes switched-capacitor gain stages for settling and linearity on IHP SG13G2 at 1.2 V, and proves each sizing on a laid-out block. The first block is the gain-4 MDAC of a 10-bit pipelined ADC: a fully differential flip-around stage with four 400 fF units per side, around a two-stage OTA with a gain-boosted folded-cascode first stage and a switched-capacitor CMFB. A PGA with gains of 1, 2, 4 and 8 follows. So far the whole MDAC is drawn, clean in the kit's DRC and LVS, and `signoff` judges every row of the specification on its extraction at the five corners, and the settling model is held to an ideal netlist. On the schematic every row holds at the five corners and at the four crossings of the operating range that they leave out. On the extracted block the start-up and area rows miss at the five corners, and at the crossings the supply row misses at ff_hot and the start-up row at ff_cold with wcs passives. Each miss stands in `signoff/pending` with its figures, beside the misses that the project's own tests and studies list.

The netlists are rendered from jinja2 templates and the sizing file `design/mdac.toml`, and the layouts are drawn from the same file with klayout.db and the PDK's SG13_dev PCells. The OTA is described in the mdac_ota document, the capacitor array in mdac_caps, the MDAC and its testbenches in mdac at schematic level, its layout and extracted results in mdac layout, the settling model in Settling model, and the findings of the design review, with what covers each, in Design review findings. All six are in `doc/`.

## Getting started

On a fresh machine, from the repository's root:

    make          # builds every view and runs the sign-off
    make test     # runs the tests and the sign-off, as CI does

Both commands first install jinsettle and its Python dependencies with pip into the Python that `PYTHON` names (`python3` by default) where any of them is missing, and again whenever `pyproject.toml` changes. With a virtual environment active, they go into it.

Every `jinsettle` command checks the files and folders that it reads or writes before its first simulation. Bad input, a missing or unwritable path and a failed run end in one line on standard error that names the command, the problem and the path, with exit status 1. A usage error exits with status 2.

`make characterise` reruns the OTA characterisation at the six schematic corners and rewrites the results in `doc/ota.md`, and `make characterise-extracted` does the same on the extracted netlist that the sign-off simulates, then compares it at tt and ss_hot with Magic's own netlist. That netlist is Magic's with its parallel fingers merged into one device each by `jinsettle merge` (`make build/merged/mdac_ota.spice`). `jinsettle model` (or `make model`) checks the settling model against its ideal netlist and plots settling time against the feedback switch resistance. `make layoutcheck` checks the dummies of the capacitor array and every guard ring as placed in the whole MDAC, and `make parasitics` lists the capacitance at the summing nodes of the extracted MDAC and holds it to the 0.2 fF line (outputs and the other side's plates) and the 60 fF line (VSS and the other summing node). `make signoff-rc` runs every row with wire resistance in the whole MDAC (`signoff/mdac_rc.toml`), which takes hours and stays outside CI. `make switches` sweeps the on-resistance of each MDAC switch across the voltages it carries at the six schematic corners, plots it into `build/switches/plots`, holds the feedback switch against the settling model's targets, predicts the full-scale HD3 of each input switch and chooses the kind of each mid-supply switch. `make boot` checks every device voltage of every boosting circuit at the six corners, `make crossings` runs every testbench of the specification at the crossings of the operating range that the five corners leave out, and `make crossings-extracted` does the same on the extracted block, and `make choice` runs the full-scale HD3 testbench with each input and summing-node switch at the five corners. `make rfsweep` resizes the feedback switch across 0.1 to 3 times the reference's r_f_opt, runs the step testbench with each size at tt and ss_hot, and sets the transistor-level optimum beside the reference's r_f_opt and the optima of the one-stage and two-stage settling models, whose two-stage OTA it fits to the OTA's AC testbench. Each writes its tables into the MDAC document, and `make rfsweep` also writes the fit and the predictions into the Settling model document. After a sign-off run, `jinsettle spectable --doc doc/mdac_schematic.md` writes its corner table into the MDAC document. `make shortforms` runs the long forms of the MDAC testbenches, kept in `benches/long/`, beside the short forms that the sign-off uses, and each testbench once more with one more warm conversion, and writes both comparisons into the MDAC document. `jinsettle margins --seed N` prints the saturation margin of each OTA device at the five sample points of the gain testbench for one mismatch seed, with the OTA's gain in the amplification phase, and `--shift DEVICE=VOLTS` adds a source in series with one device's gate. `make phases` runs the gain testbench with each clock phase tripled at the five corners, and `make seeds` runs it at tt for mismatch seeds that the sign-off does not use (`SEEDS=7013-7024` by default). After a sign-off run, `make cputime CORES=2` writes the time of each testbench run into the MDAC document, and refuses run folders whose times do not add up to the spec check's wall time on that many cores. `make pending` prints the open items.

## Tools

You need these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off: the PDK's DRC and LVS, extraction, and the specification table over corners |
| ngspice 45 | Every simulation, with the PDK's `.spiceinit` beside each deck and `PDK=ihp-sg13g2` |
| KLayout (Python module) | Layout generators |
| Magic and Netgen | Used by `signoff` |
| IHP SG13G2 under `$PDK_ROOT` | Models, PCells and rule decks |

The Python dependencies are listed in `pyproject.toml`, and `make` installs them.

## Sign-off

`signoff run signoff/mdac.toml` judges what `make` has built against the locked specification in `signoff/mdac.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows, cells, faults and views that are not built or not met yet, each with its reason.

`mdac_ota` and `mdac` are signed off on merged netlists (`extracted` in `signoff/mdac.toml`), which `make signoff` builds first, because Magic's own costs five to six times the schematic per simulation (design review R21). For `mdac` the merge also moves the couplings under 0.1 fF to ground, apart from the summing nodes' (mdac layout, Extracted block). `signoff` holds each to the schematic in lvs and to Magic's capacitance. The testbenches are listed in `signoff/mdac.benches.toml`, which the capacitance sign-off and the RC run (`signoff/mdac_rc.toml`) both include.

## Layout of the repository

| Path | Contents |
|---|---|
| `jinsettle/` | The Python package: settling model, netlist templates, corners, ngspice runner, measurements, OTA characterisation, layout check, array parasitics |
| `design/` | Sizing files |
| `layout/` | klayout.db generators |
| `benches/` | ngspice testbenches and `post.py`, which turns what the MDAC testbenches write into figures, with the long forms in `benches/long/` and the short forms that were tried and not taken in `benches/tried/` |
| `signoff/` | `mdac.toml`, `mdac_rc.toml`, the testbenches in `mdac.benches.toml`, the locked `mdac.limits.toml` and `pending` |
| `doc/` | Cell documents and the design review table |
| `tests/` | pytest tests, with `tests/cases/` for inputs the project writes, `tests/fixtures/` for files from elsewhere and `tests/faults/` for planted-fault patches |
