PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tavstack.toml
BENCH ?= steady
CORNER ?= tt
# one run at the point of the typical-corner function row
SIMFLAGS ?= --at vdd=5.0 --at iload=0.05 --samples 0

RTL_BUILD := build/rtl
VVP := $(RTL_BUILD)/sequencer_off.vvp $(RTL_BUILD)/sequencer_regulating.vvp

.PHONY: all rtl sequencer_cases tables test sim signoff crossed layout layout_png extracted clean

all: rtl

rtl: $(VVP)

# a testbench's starting state comes from the wrapper around the sequencer
START := rtl/sequencer.sv benches/sequencer/sequencer_start.sv

$(RTL_BUILD)/sequencer_off.vvp: $(START)
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s sequencer_start -o $@ $^

$(RTL_BUILD)/sequencer_regulating.vvp: $(START)
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s sequencer_start -Psequencer_start.REGULATING=1 -o $@ $^

# the sequencer's own cases in Icarus
sequencer_cases: rtl/sequencer.sv benches/sequencer/sequencer_cases.sv
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s sequencer_cases -o $(RTL_BUILD)/sequencer_cases.vvp $^
	vvp -n $(RTL_BUILD)/sequencer_cases.vvp | tee $(RTL_BUILD)/sequencer_cases.log
	@grep -q '^[0-9]* passed, 0 failed$$' $(RTL_BUILD)/sequencer_cases.log

# the bridge's layout; the picture needs the klayout module, from $(PYTHON_EXE) where the kit's tools are
GDS := build/gds/bridge.gds
PYTHON_EXE ?= python3

layout: $(GDS)

$(GDS): layout/bridge.py
	@mkdir -p $(dir $@)
	$(PYTHON) layout/bridge.py $@

# Magic's extraction, then its fingers merged for simulation
extracted: $(GDS)
	$(SIGNOFF) extract signoff/bridge.toml bridge -D merged=
	$(PYTHON) tools/merge_fingers.py build/extracted/bridge.spice build/extracted/bridge_merged.spice

layout_png: $(GDS)
	$(PYTHON_EXE) tools/render_layout.py $(GDS) doc/bridge_layout.png

tables:
	$(PYTHON) tools/sizing_tables.py

test: sequencer_cases
	$(PYTHON) -m pytest -q tests

sim: rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) $(SIMFLAGS)

signoff: rtl extracted
	$(SIGNOFF) run signoff/bridge.toml
	$(SIGNOFF) run $(CONFIG)

# block testbenches at the crossings of process, supply, temperature and passives that the locked corners leave out
crossed:
	$(PYTHON) tools/crossed_corners.py

clean:
	rm -rf build
