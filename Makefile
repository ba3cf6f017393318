# jinsettle views, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
# cores that the signoff run whose times cputime reads was given
CORES ?= 2
# mismatch seeds of the gain testbench apart from the sign-off's samples 1 to 40
SEEDS ?= 7013-7024
# couplings of the whole MDAC under this value are moved to ground
GROUND_BELOW ?= 1e-16
CELLS := mdac_ota mdac_caps mdac
DRAWN := mdac_ota mdac_caps mdac
SIZING := design/mdac.toml
TEMPLATES := $(wildcard jinsettle/templates/*.j2)

NETLISTS := $(CELLS:%=build/cells/%.spice)
# cells signed off on their own merge of Magic's netlist
MERGED := build/merged/mdac_ota.spice build/merged/mdac.spice
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
# stamp of the Python packages, made again whenever pyproject.toml changes
INSTALLED := build/.installed

.PHONY: all views netlists layouts test pytest model layoutcheck parasitics signoff signoff-rc characterise characterise-extracted shortforms crossings crossings-extracted phases seeds switches boot choice rfsweep cputime pending clean

all: views signoff

views: netlists layouts

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

# install the package and its dependencies where any is missing
$(INSTALLED): pyproject.toml
	$(PYTHON) -m jinsettle.install
	@mkdir -p $(@D)
	@touch $@

build/cells/%.spice: $(TEMPLATES) jinsettle/cells.py $(SIZING) | $(INSTALLED)
	$(PYTHON) -m jinsettle.cells $* $@

build/gds/mdac_%.gds: layout/%.py layout/kit.py $(SIZING) | $(INSTALLED)
	@mkdir -p $(@D)
	$(PYTHON) layout/$*.py $@

# the whole MDAC draws the OTA and the array again with their own generators
build/gds/mdac.gds: layout/mdac.py layout/ota.py layout/caps.py layout/kit.py $(SIZING) $(TEMPLATES) | $(INSTALLED)
	@mkdir -p $(@D)
	$(PYTHON) layout/mdac.py $@

pytest model characterise shortforms crossings phases seeds switches boot choice rfsweep cputime: | $(INSTALLED)

test: views pytest model layoutcheck parasitics signoff

pytest:
	$(PYTHON) -m pytest -q

model:
	$(PYTHON) -m jinsettle.cli model --workdir build/model --plot build/model_settling.png

layoutcheck: layouts
	$(PYTHON) -m jinsettle.layoutcheck --array build/gds/mdac.gds --rings build/gds/mdac.gds

parasitics: build/merged/mdac.spice
	$(PYTHON) -m jinsettle.parasitics --block $<

signoff: views $(MERGED)
	$(SIGNOFF) run signoff/mdac.toml -v

# every row with wire resistance in the whole MDAC, outside CI: more than 17 hours on four cores
signoff-rc: views
	$(SIGNOFF) run signoff/mdac_rc.toml -v

characterise: build/cells/mdac_ota.spice
	$(PYTHON) -m jinsettle.ota --doc doc/ota.md

# Magic's netlist, with the project's own left out, because that one is made from it
build/extracted/%.spice: build/cells/%.spice build/gds/%.gds
	$(SIGNOFF) extract -D merged_ota= -D merged_mdac= signoff/mdac.toml $*

build/merged/%.spice: build/extracted/%.spice jinsettle/merge.py | $(INSTALLED)
	$(PYTHON) -m jinsettle.merge $< $@

# The whole MDAC also moves its couplings under 0.1 fF to ground, apart from the summing nodes',
# which took the spec check on eight cores from 762 s to 636 s (mdac layout, Extracted block).
build/merged/mdac.spice: build/extracted/mdac.spice jinsettle/merge.py | $(INSTALLED)
	$(PYTHON) -m jinsettle.merge $< $@ --ground-below $(GROUND_BELOW) --keep sp sn

shortforms: netlists
	rm -rf build/shortforms
	$(PYTHON) -m jinsettle.shortforms --doc doc/mdac_schematic.md

crossings: netlists
	rm -rf build/crossings
	$(PYTHON) -m jinsettle.crossings --doc doc/mdac_schematic.md

crossings-extracted: build/merged/mdac.spice | $(INSTALLED)
	rm -rf build/crossings_extracted
	$(PYTHON) -m jinsettle.crossings --extracted $< --doc doc/mdac_layout.md

phases: netlists
	rm -rf build/phases
	$(PYTHON) -m jinsettle.phases --doc doc/mdac_schematic.md

seeds: netlists
	rm -rf build/seeds
	$(PYTHON) -m jinsettle.seeds --seeds $(SEEDS) --doc doc/mdac_schematic.md

switches: netlists
	rm -rf build/switches
	$(PYTHON) -m jinsettle.switches --doc doc/mdac_schematic.md

boot: netlists
	rm -rf build/boot
	$(PYTHON) -m jinsettle.boot --doc doc/mdac_schematic.md

choice: netlists
	rm -rf build/choice
	$(PYTHON) -m jinsettle.choice --doc doc/mdac_schematic.md

rfsweep: netlists
	rm -rf build/rfsweep
	$(PYTHON) -m jinsettle.rfsweep --doc doc/mdac_schematic.md --model-doc doc/model.md --image doc/mdac_rfsweep.png

cputime:
	$(PYTHON) -m jinsettle.cputime --cores $(CORES) --doc doc/mdac_schematic.md

characterise-extracted: build/merged/mdac_ota.spice build/extracted/mdac_ota.spice
	$(PYTHON) -m jinsettle.ota --extracted --netlist $< --workdir build/ota_extracted --doc doc/ota.md
	$(PYTHON) -m jinsettle.netlists --magic build/extracted/mdac_ota.spice --merged $< --doc doc/ota.md

pending:
	@cat signoff/pending

clean:
	rm -rf build
