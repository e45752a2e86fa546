CONFIG := signoff/bhadac.toml
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python

# the bench posts that signoff starts run python3 from the project's venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build rtl vectors tone test pytest signoff datasheet margins dvdd_step glitch clean

all: tone

build: $(VENV)/ready rtl vectors layout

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
	$(PYTHON) doc/plot_spectrum.py build/signoff/bhadac.sim.tone/spec/tone/tt/tone.txt doc/spectrum_tt.png

# design-time runs that no row reads, at the three locked corners
DESIGN := bench/design.toml
CORNERS := tt slow_cold fast_hot

margins dvdd_step glitch: build
	for corner in $(CORNERS); do signoff sim $(DESIGN) $@ --corner $$corner || exit 1; done

test: build pytest signoff

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q

signoff: build
	signoff run $(CONFIG)

# datasheet from the last whole run, RUN names it (date and command)
datasheet: $(VENV)/ready
	$(PYTHON) doc/datasheet.py build/signoff/bhadac/spec/values.csv signoff/bhadac.limits.toml doc/datasheet.md --run "$(RUN)"

clean:
	rm -rf $(BUILD)

# msb_cell layout from the kit's device generators; magic reads the script and exits
.PHONY: layout layout_png
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/msb_cell.gds

$(BUILD)/layout/msb_cell.gds: layout/msb_cell.tcl
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/msb_cell.tcl < /dev/null > $(BUILD)/layout.log 2>&1 || (tail -20 $(BUILD)/layout.log; exit 1)
	test -s $@ || (tail -20 $(BUILD)/layout.log; exit 1)

# picture of the drawn cell; PYTHON_EXE is a python with the klayout module
PYTHON_EXE ?= python3

layout_png: layout
	$(PYTHON_EXE) doc/plot_layout.py $(BUILD)/layout/msb_cell.gds doc/msb_cell_layout.png
