PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/skirl.toml
BLOCKS := skirl_core skirl_tank skirl_buffer
BLOCK_GDS := $(BLOCKS:%=build/%.gds)
GDS := $(BLOCK_GDS) build/skirl_macro.gds
COIL_GDS := build/skirl_la.gds build/skirl_lt.gds
RUN ?=

.DELETE_ON_ERROR:

.PHONY: setup test signoff lef sweep table mismatch supply crossings twotone-extracted compression curves model-sweep trimmed current physical layout-cost supply-pins plots pending layout layout-png rules touchstone views view coils coil-drc em fit coil-curves

setup:
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: layout lef rules view coils
	for config in skirl_la skirl_lt $(BLOCKS) skirl_macro; do signoff run signoff/$$config.toml || exit 1; done
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

sweep:
	$(PYTHON) -m skirl.sweep runs/code_sweep.md

layout: $(GDS)

# magic exits with 0 after a script error, so its log is read
build/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build
	cd build && magic -dnull -noconsole -rcfile $(MAGICRC) ../layout/$*.tcl > $*.log 2>&1 || (tail -20 $*.log; false)
	! grep -i -B2 -A2 "^error" build/$*.log
	test -s $@

build/skirl_macro.gds: $(BLOCK_GDS)

lef: build/skirl_macro.lef

build/skirl_macro.lef: build/skirl_macro.gds layout/skirl_macro_lef.tcl
	cd build && magic -dnull -noconsole -rcfile $(MAGICRC) ../layout/skirl_macro_lef.tcl > skirl_macro_lef.log 2>&1 || (tail -20 skirl_macro_lef.log; false)
	! grep -i -B2 -A2 "^error" build/skirl_macro_lef.log
	test -s $@

layout-png: $(GDS) $(COIL_GDS)
	$(PYTHON) layout/plot.py build/skirl_core.gds doc/skirl_core_layout.png
	$(PYTHON) layout/plot.py build/skirl_macro.gds doc/skirl_macro_layout.png --width 560 --height 900
	$(PYTHON) layout/plot.py build/skirl_la.gds doc/skirl_la_layout.png --width 330 --height 330
	$(PYTHON) layout/plot.py build/skirl_lt.gds doc/skirl_lt_layout.png --width 700 --height 330

rules: $(GDS)
	for cell in $(BLOCKS) skirl_macro; do $(PYTHON) -m layout.rules build/$$cell.gds --cell $$cell || exit 1; done
	$(PYTHON) -m layout.leads build/skirl_macro.gds

table:
	$(PYTHON) -m skirl.sweep --table

mismatch:
	$(PYTHON) -m skirl.records mismatch --corner slow_hot --samples 300

supply:
	$(PYTHON) -m skirl.records supply

crossings:
	$(PYTHON) -m skirl.records crossings

twotone-extracted: layout
	$(PYTHON) -m skirl.records twotone

curves: layout
	$(PYTHON) -m skirl.records curves

compression: layout
	$(PYTHON) -m skirl.records compression

model-sweep: layout
	$(PYTHON) -m skirl.records model

trimmed: layout
	$(PYTHON) -m skirl.records trimmed

current: layout
	$(PYTHON) -m skirl.records current

# reads the last whole sign-off runs of the blocks and the macro, and runs none
physical:
	$(PYTHON) -m skirl.physical runs/physical.md

layout-cost: layout
	$(PYTHON) -m skirl.layout_cost runs/layout_cost.md

supply-pins: layout
	$(PYTHON) -m layout.supplies build/skirl_macro.gds --record runs/supply_pins.md

# S-parameters of the extracted macro at every corner into build/*.s4p, which the tests read
touchstone: layout
	$(PYTHON) -m skirl.touchstone

plots:
	$(PYTHON) doc/plots.py

# the model bench at every corner, into the parameter file of the views
views: layout
	$(PYTHON) -m skirl.views

view: build/skirl_view.osdi

build/skirl_view.osdi: views/skirl.va views/skirl_params.vh
	mkdir -p build
	openvaf views/skirl.va -o $@

coils: $(COIL_GDS)

# the kit's PCell loader writes its temporary files into TMPDIR, so each block has its own
$(COIL_GDS): build/%.gds: layout/coil.py
	mkdir -p build/tmp/$*
	TMPDIR=build/tmp/$* $(PYTHON) -m layout.coil $* --out build

coil-drc: $(COIL_GDS)
	$(PYTHON) -m layout.coil --drc --out build

# every run of skirl/em.py, or the one named by RUN, into build/em/ and runs/coils.md
em:
	$(PYTHON) -m skirl.em $(RUN)

# the fits from the final volume runs of make em; the tank has no temperature or sheet resistance runs, so it
# takes La's temperature coefficients and carries them to the metal corners
EM ?= build/em
fit:
	mkdir -p build
	$(PYTHON) -m layout.coil --params > build/coil_params.json
	$(PYTHON) -m skirl.coilfit skirl_la --em $(EM)/la_volume/la_volume.s2p --cold $(EM)/la_volume_cold/la_volume_cold.s2p --hot $(EM)/la_volume_hot/la_volume_hot.s2p --params build/coil_params.json --out cells/skirl_la.spice
	$(PYTHON) -m skirl.coilfit skirl_lt --em $(EM)/lt_volume/lt_volume.s2p --tc-from cells/skirl_la_model.spice --params build/coil_params.json --out cells/skirl_lt.spice

# the coils' L and Q against frequency from the EM runs and the fits, the record that the datasheet's plot reads
coil-curves:
	$(PYTHON) -m skirl.coilcurves --em $(EM)
