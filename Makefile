# vref: build, demo and test

PYTHON ?= python3
BUILD := build
VVP := $(BUILD)/rtl/vref_seq.vvp

.PHONY: all deps rtl gmid demo test pytest signoff clean

all: rtl

deps: $(BUILD)/.deps

$(BUILD)/.deps: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p $(BUILD) && touch $@

# sequencer image for d_cosim; ngspice's ivlng shim loads it by path
rtl: $(VVP)

$(VVP): rtl/vref_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/vref_seq.sv

gmid: deps
	$(PYTHON) scripts/gmid_tables.py

# whole circuit at tt from enable, fast mode
demo: deps rtl
	signoff sim signoff/vref.toml top_run --corner tt
	$(PYTHON) scripts/demo.py $(BUILD)/signoff/vref.sim.top_run/spec/top_run/tt $(BUILD)/demo/vref_tt.png

pytest: deps rtl
	$(PYTHON) -m pytest -q tests

signoff: deps rtl
	signoff run signoff/vref.toml

# what CI runs: own tests, the sign-off and the list of what is still open
test: pytest
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	signoff run signoff/vref.toml

clean:
	rm -rf $(BUILD)
