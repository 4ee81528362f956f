# vref: build, demo and test

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
BUILD := build

.PHONY: all deps rtl gmid layout demo flow test pytest signoff crossings datasheet clean

all: rtl

deps: $(BUILD)/.deps

$(BUILD)/.deps: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p $(BUILD) && touch $@

# sequencer for d_cosim, built by Verilator through ngspice's vlnggen script
# Icarus' libvvp runs once per process, and the whole-circuit decks run several transients.
# vlnggen names its output after a .v source and finds none here, so the library comes out as .so.
COSIM := $(BUILD)/rtl/vref_seq_pins.so
TIMING := $(BUILD)/seq_timing.spice

rtl: $(COSIM) $(TIMING)

$(COSIM): rtl/vref_seq.sv rtl/vref_seq_pins.sv
	rm -rf $(BUILD)/rtl/cosim && mkdir -p $(BUILD)/rtl/cosim
	cd $(BUILD)/rtl/cosim && ngspice vlnggen -- --top-module vref_seq_pins \
		$(CURDIR)/rtl/vref_seq_pins.sv $(CURDIR)/rtl/vref_seq.sv
	mv $(BUILD)/rtl/cosim/.so $@

# the sequencer's edges as .params, for unit_row's own i8 and i1 sources
$(TIMING): rtl/vref_seq.sv tb/vref_seq_timing.sv model/seq_timing.py benches/include/sequencer.spice
	$(PYTHON) -m model.seq_timing $@

gmid: deps
	$(PYTHON) scripts/gmid_tables.py

# MIM unit array: the GDS, and the plot that is committed under doc/img
layout: deps
	$(PYTHON) layout/cap_array.py $(BUILD)/gds/cap_array.gds doc/img/cap_array.png

# whole circuit at tt from enable, fast mode
demo: deps rtl layout
	signoff sim signoff/vref.toml top_run --corner tt
	$(PYTHON) scripts/demo.py $(BUILD)/signoff/vref.sim.top_run/spec/top_run/tt $(BUILD)/demo/vref_tt.png

# the sequencer through the kit's OpenROAD flow, routed, and timed at the slow and fast corners (build/flow)
flow:
	$(PYTHON) flow/seq_flow.py

# the blocks' short benches and the whole circuit at the crossings of the ranges, once, outside CI
CROSSINGS := ss_cold_high,ss_hot_low,ff_hot_low,ff_cold_high,ss_passives_bcs,ff_passives_wcs,sf,fs

crossings: deps rtl layout
	signoff sim crossings/vref_crossings.toml unit_row ota_loop core_start top_run top_modes top_tc \
		--corner $(CROSSINGS) -j 6 --out $(BUILD)/crossings

# datasheet curves under doc/img and its results table, from the output folder of one sign-off run
SIGNOFF_RUN ?= $(BUILD)/signoff/vref

datasheet: deps
	$(PYTHON) scripts/datasheet.py $(SIGNOFF_RUN) doc/img --table $(BUILD)/datasheet/results.md

pytest: deps rtl
	$(PYTHON) -m pytest -q tests

# every configuration under signoff/, the drawn array first
CONFIGS := signoff/cap_array.toml signoff/vref.toml

signoff: deps rtl layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# what CI runs: own tests, the sign-off and the list of what is still open
test: pytest
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	$(MAKE) signoff

clean:
	rm -rf $(BUILD)
