PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tavstack.toml
BENCH ?= steady
CORNER ?= tt

RTL_BUILD := build/rtl
VVP := $(RTL_BUILD)/sequencer_off.vvp $(RTL_BUILD)/sequencer.vvp

.PHONY: all rtl tables test sim signoff clean

all: rtl

rtl: $(VVP)

$(RTL_BUILD)/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $@ $<

$(RTL_BUILD)/sequencer_off.vvp: rtl/sequencer.sv
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -DSTART_OFF -o $@ $<

tables:
	$(PYTHON) tools/sizing_tables.py

test:
	$(PYTHON) -m pytest -q tests

sim: rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) $(SIMFLAGS)

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
