# =============================================================================
# Makefile  Build, benches and sign-off of Mitrel
# =============================================================================

SIGNOFF  ?= signoff
CONFIG   := signoff/mitrel.toml
CORES    ?= $(shell nproc)
PYTHON   ?= python3
BUILD    := build

RTL      := $(wildcard rtl/*.sv)
BENCHES  := vco clock_gate divider pfd pump pump_leak pump_lock preset preset_leak monitor bias

.PHONY: all setup build rtl test pytest signoff lock benches params pending clean flow

all: build

# packages that the benches, scripts and tests use
setup:
	PYTHON=$(PYTHON) bash scripts/setup.sh

# build from source
build: rtl

rtl: $(BUILD)/rtl/mash2.vvp $(BUILD)/rtl/mitrel_ctrl.vvp $(BUILD)/rtl/mitrel_ctrl_synth.v

$(BUILD)/rtl/mash2.vvp: rtl/mash2.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ rtl/mash2.sv
	yosys -q -p "read_slang rtl/mash2.sv; hierarchy -check -top mash2; synth -top mash2; stat" > $(BUILD)/rtl/mash2_synth.log

$(BUILD)/rtl/mitrel_ctrl.vvp: $(RTL)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -s mitrel_ctrl -o $@ $(RTL)

# the netlist is written only when no latch cell is left, and the log stays either way
$(BUILD)/rtl/mitrel_ctrl_synth.v: $(RTL)
	mkdir -p $(BUILD)/rtl
	yosys -q -l $(BUILD)/rtl/mitrel_ctrl_synth.log -p 'read_slang $(RTL); hierarchy -check -top mitrel_ctrl; synth -top mitrel_ctrl; select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_*; stat; write_verilog -noattr $@'

# tests, then the whole sign-off
test: setup build pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "---- signoff/pending"
	@cat signoff/pending

signoff:
	$(SIGNOFF) run $(CONFIG) -j $(CORES)

# closed loop at the typical corner, with the lock transient drawn
lock: setup build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) scripts/plot_lock.py $(BUILD)/signoff/mitrel.sim.loop/spec/loop/tt/loop_wave.txt doc/figures/lock_tt.png \
	    --revision $$(git rev-parse --short HEAD)

# logic through the stock ORFS flow, timed at the slow and fast Liberty corners
flow: setup
	$(SIGNOFF) sim $(CONFIG) flow --out $(BUILD)/flow

# block benches at the typical corner
benches:
	for bench in $(BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

clean:
	rm -rf $(BUILD)

# typical model parameters for the logic bench, from the model bench at tt
params:
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out $(BUILD)/params
	$(PYTHON) benches/model.py --header $(BUILD)/params/spec/model/tt/header.spice \
	    --netlist $(BUILD)/params/spec/model/tt/cells.spice --dir $(BUILD)/params/fit --corner tt \
	    --measurements $(BUILD)/params/spec/model/tt/measurements.json --no-model \
	    --write-params model/params_tt.svh

# =============================================================================
# Reports outside CI
# =============================================================================

REPORT_JOBS    ?= 4
WIRELOAD_ARGS  ?=
CROSSINGS_ARGS ?=

.PHONY: wireload crossings

# row benches at wire_scale 2 against the last whole run
wireload:
	$(PYTHON) scripts/wireload.py --config $(CONFIG) --signoff $(SIGNOFF) -j $(REPORT_JOBS) $(WIRELOAD_ARGS)

# shortest block benches at the corner crossings, passives crossed through their own corners
crossings:
	$(PYTHON) scripts/crossings.py --config $(CONFIG) --passives signoff/crossings.toml --signoff $(SIGNOFF) -j $(REPORT_JOBS) $(CROSSINGS_ARGS)
