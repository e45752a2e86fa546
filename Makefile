CONFIG := signoff/bhadac.toml
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
# the drawn blocks, each with its layout script and its own configuration
DRAWN := msb_cell lsb_cells cell_array

# the bench posts that signoff starts run python3 from the project's venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build rtl vectors tone decoder test pytest signoff datasheet margins dvdd_step glitch clock_delay unit_merge common_source_charge gradient crossings clean

all: tone

build: $(VENV)/ready rtl vectors layout $(foreach cell,$(DRAWN),$(BUILD)/extracted/$(cell)_active.spice)

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

rtl: $(BUILD)/rtl/dac_decoder.vvp

$(BUILD)/rtl/dac_decoder.vvp: rtl/dac_decoder.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

vectors: $(BUILD)/bench/tone.vec

$(BUILD)/bench/tone.vec: bench/codes.py $(VENV)/ready
	$(PYTHON) bench/codes.py $(BUILD)/bench

# tone at typical, and its spectrum as a png
tone: build
	signoff sim $(CONFIG) tone --corner tt
	$(PYTHON) doc/plot_spectrum.py build/signoff/bhadac.sim.tone/spec/tone/tt/quiet/tone.txt doc/spectrum_tt.png

# the decoder's walk and reset benches in Icarus, outside signoff
decoder:
	SIGNOFF_DIR=$(BUILD)/decoder python3 bench/decoder.py

# design-time runs that no row reads, at the three locked corners
DESIGN := bench/design.toml
CORNERS := tt slow_cold fast_hot

# margins probes devices by their schematic names and is a dc run, so it takes the schematic
margins dvdd_step glitch clock_delay unit_merge common_source_charge: build
	for corner in $(CORNERS); do signoff sim $(DESIGN) $@ --corner $$corner $(if $(filter margins,$@),--schematic) || exit 1; done

# the model with gradients of the unit current over the cell array, at tt; the table goes to doc/
GRADIENT_RUN := $(BUILD)/signoff/design.sim.gradient/spec/gradient/tt

gradient: build
	mkdir -p $(BUILD)/gradient
	/usr/bin/time -f "time: user %U s, system %S s, wall %e s" -o $(BUILD)/gradient/time.txt \
		signoff sim $(DESIGN) gradient --corner tt
	cat $(BUILD)/gradient/time.txt
	cp $(GRADIENT_RUN)/gradient.rst doc/gradient_table.rst

# each block's shortest bench once at each crossing of the corners, outside CI (make -j3 crossings
# for three runs side by side). Each run has its own output folder, because signoff sim empties
# and locks the folder of its configuration and bench, so two corners of one bench could not run
# together there. Every run is made, and the target fails at the end if any of them failed.
CROSSINGS := slow_hot fast_hot_low_supply slow_cold_passives_low fast_hot_passives_high
CROSSING_BENCHES := step loop startup dvdd_step margins
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),crossings-$(bench).$(corner)))

.PHONY: $(CROSSING_RUNS)

crossings: $(CROSSING_RUNS)
	@if cat $(BUILD)/crossings/*.failed 2>/dev/null; then exit 1; fi
	@echo "every crossing run finished; figures in $(BUILD)/crossings"

# startup runs with the 1 us ramp, the shorter of its two
$(CROSSING_RUNS): crossings-%: build
	mkdir -p $(BUILD)/crossings
	rm -f $(BUILD)/crossings/$*.txt $(BUILD)/crossings/$*.failed
	/usr/bin/time -f "time: user %U s, system %S s, wall %e s" -o $(BUILD)/crossings/$*.time \
		signoff sim $(DESIGN) $(basename $*) --corner $(patsubst .%,%,$(suffix $*)) --out $(BUILD)/crossings/$* \
		$(if $(filter startup,$(basename $*)),--at ramp=1e-6) $(if $(filter margins,$(basename $*)),--schematic) \
		> $(BUILD)/crossings/$*.txt 2>&1 \
		|| echo "$* failed, see $(BUILD)/crossings/$*.txt" > $(BUILD)/crossings/$*.failed
	cat $(BUILD)/crossings/$*.time >> $(BUILD)/crossings/$*.txt
	rm -f $(BUILD)/crossings/$*.time
	@cat $(BUILD)/crossings/$*.txt

test: build pytest pair centroid signoff

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q

# every configuration in signoff/; each runs even if another fails
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: build
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# datasheet tables and curves from the last whole sign-off in build/signoff; RUN names that run,
# and goes to the shell in single quotes, so that a backquote in it stays text
RUN_FOLDER := $(BUILD)/signoff/bhadac

datasheet: $(VENV)/ready
	$(PYTHON) doc/datasheet.py doc/datasheet.md --run '$(RUN)' --signoff $(RUN_FOLDER) signoff/bhadac.limits.toml \
		--signoff $(BUILD)/signoff/msb_cell signoff/msb_cell.limits.toml \
		--signoff $(BUILD)/signoff/lsb_cells signoff/lsb_cells.limits.toml \
		--signoff $(BUILD)/signoff/cell_array signoff/cell_array.limits.toml
	$(PYTHON) doc/plot_spectrum.py $(RUN_FOLDER)/spec/tone/tt/quiet/tone.txt doc/spectrum_tt.png
	$(PYTHON) doc/plot_spectrum.py --model --title "model, worst of 100 draws: " \
		$(RUN_FOLDER)/spec/model/tt/worst_samples.txt doc/spectrum_model_tt.png
	$(PYTHON) doc/plot_linearity.py $(RUN_FOLDER) doc/linearity.png
	$(PYTHON) doc/plot_step.py $(RUN_FOLDER)/spec/step/tt/step.txt doc/step_tt.png

clean:
	rm -rf $(BUILD)

# drawn cells from the kit's device generators; magic reads each script and exits
.PHONY: layout layout_png
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PARTS := layout/paint.tcl layout/bottom.tcl layout/unit_group.tcl layout/column.tcl

layout: $(foreach cell,$(DRAWN),$(BUILD)/layout/$(cell).gds)

$(BUILD)/layout/%.gds: layout/%.tcl $(LAYOUT_PARTS)
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(BUILD)/layout/$*.log 2>&1 || (tail -20 $(BUILD)/layout/$*.log; exit 1)
	test -s $@ || (tail -20 $(BUILD)/layout/$*.log; exit 1)

# the array places the two drawn blocks
$(BUILD)/layout/cell_array.gds: $(BUILD)/layout/msb_cell.gds $(BUILD)/layout/lsb_cells.gds layout/cell_array_places.txt

# the extractions that the whole-circuit benches simulate, without the shorted dummies
$(BUILD)/extracted/%_active.spice: $(BUILD)/layout/%.gds layout/active_netlist.py
	signoff extract signoff/$*.toml $*
	python3 layout/active_netlist.py $(BUILD)/extracted/$*.spice $@ --cell $*

# picture of the drawn cell; PYTHON_EXE is a python with the klayout module
PYTHON_EXE ?= python3

# test placement of two msb_cell edge to edge, into build/ only: drc and lvs against two instances
.PHONY: pair
pair: layout
	klayout -b -r layout/pair.py -rd gds=$(BUILD)/layout/msb_cell.gds -rd cell=msb_cell -rd out=$(BUILD)/layout/msb_cell_pair.gds
	signoff run tests/cases/msb_cell_pair.toml --only drc,lvs

# the centroid order of lsb_cells' unit group, read from its extraction
.PHONY: centroid
centroid: layout
	python3 layout/centroid.py $(BUILD)/layout/lsb_cells.gds

layout_png: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) doc/plot_layout.py $(BUILD)/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done
