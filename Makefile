PYTHON ?= python3
CONFIG := signoff/bhadac.toml
BUILD := build

.PHONY: all build rtl vectors tone test pytest signoff datasheet clean

all: tone

build: rtl vectors

rtl: $(BUILD)/rtl/dac_decoder.vvp

$(BUILD)/rtl/dac_decoder.vvp: rtl/dac_decoder.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

vectors: $(BUILD)/bench/tone.vec

$(BUILD)/bench/tone.vec: bench/codes.py
	$(PYTHON) bench/codes.py $(BUILD)/bench

# tone at typical, and its spectrum as a png
tone: build
	signoff sim $(CONFIG) tone --corner tt
	$(PYTHON) doc/plot_spectrum.py build/signoff/bhadac.sim.tone/spec/tone/tt/tone.txt doc/spectrum_tt.png

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: build
	signoff run $(CONFIG)

# datasheet from the last whole run, RUN names it (date and command)
datasheet:
	$(PYTHON) doc/datasheet.py build/signoff/bhadac/spec/values.csv signoff/bhadac.limits.toml doc/datasheet.md --run "$(RUN)"

clean:
	rm -rf $(BUILD)
