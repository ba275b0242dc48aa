# =============================================================================
# Makefile  Build, benches and sign-off of Mitrel
# =============================================================================

SIGNOFF  ?= signoff
CONFIG   := signoff/mitrel.toml
# Four benches at a time at most: eight at once took about 1.6 times the CPU
# time of the same job alone on this machine and four about 1.07 times, so
# the core-minutes fall by about a third and the wall time grows by about as
# much (design notes, 1.23).
JOBS     ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
PYTHON   ?= python3
BUILD    := build

RTL      := $(wildcard rtl/*.sv)
BENCHES  := vco clock_gate divider pfd pump pump_leak pump_lock preset preset_leak monitor bias

.PHONY: all setup build rtl test pytest signoff lock phase-noise benches params pending clean flow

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
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# closed loop at the typical corner, with the lock transient drawn
lock: setup build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --out $(BUILD)/lock/tt
	$(PYTHON) scripts/plot_lock.py $(BUILD)/lock/tt/spec/loop/tt/loop_wave.txt doc/figures/lock_tt.png \
	    --vdd 0.70 --corner tt --revision $$(git rev-parse --short HEAD)

# jitter budget at the typical corner, with its phase noise drawn by source
phase-noise: setup
	$(SIGNOFF) sim $(CONFIG) jitter --corner tt
	$(PYTHON) scripts/plot_phase_noise.py $(BUILD)/signoff/mitrel.sim.jitter/spec/jitter/tt/phase_noise.json \
	    doc/figures/phase_noise_tt.png --revision $$(git rev-parse --short HEAD)

# logic through the stock ORFS flow, timed at the slow and fast Liberty corners
flow: setup
	$(SIGNOFF) sim signoff/flow.toml flow --out $(BUILD)/flow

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

REPORT_JOBS     ?= 4
WIRELOAD_ARGS   ?=
CROSSINGS_ARGS  ?=
RUN_REVISION    ?=
CI_TIME         ?=
TUNING_RUN      ?= $(BUILD)/signoff/mitrel/spec/vco/tt_temp_25
TRIM_RANGE_DIR  ?= $(BUILD)/trim_range
TRIM_RANGE_ARGS ?=

LOCK_CORNERS   := tt ss ff
VDD_tt         := 0.70
VDD_ss         := 0.665
VDD_ff         := 0.735
RANGE_RUNS     := $(foreach corner,$(LOCK_CORNERS),loop_low/$(corner) loop_high/$(corner))

.PHONY: wireload crossings datasheet figures trim-range lock-corners loop-range settle cycles

# closed loop at every corner, each lock transient drawn
lock-corners: setup build
	$(MAKE) -j $(REPORT_JOBS) $(addprefix $(BUILD)/lock/,$(addsuffix /figure,$(LOCK_CORNERS)))

$(BUILD)/lock/%/figure:
	$(SIGNOFF) sim $(CONFIG) loop --corner $* --out $(BUILD)/lock/$*
	$(PYTHON) scripts/plot_lock.py $(BUILD)/lock/$*/spec/loop/$*/loop_wave.txt doc/figures/lock_$*.png \
	    --vdd $(VDD_$*) --corner $* --revision $$(git rev-parse --short HEAD)

# loop bench at N = 13.53 and 20.0 at every corner, figures in build/loop_range/*.log
loop-range: setup build
	$(MAKE) -k -j $(REPORT_JOBS) $(addprefix $(BUILD)/loop_range/,$(addsuffix .log,$(subst /,_,$(RANGE_RUNS))))

$(BUILD)/loop_range/%.log:
	mkdir -p $(BUILD)/loop_range
	bench=$$(echo $* | sed 's/_[a-z]*$$//'); corner=$$(echo $* | sed 's/.*_//'); \
	$(SIGNOFF) sim signoff/loop_range.toml $$bench --corner $$corner --out $(BUILD)/loop_range/$* > $@.part 2>&1; \
	status=$$?; mv $@.part $@; exit $$status

# two-run benches of the first loop, by corner (CORNER=ff)
CORNER ?= tt

settle: setup build
	$(SIGNOFF) sim signoff/settle.toml settle --corner $(CORNER) --out $(BUILD)/settle/$(CORNER)

cycles: setup build
	$(SIGNOFF) sim signoff/cycles.toml cycles --corner $(CORNER) --out $(BUILD)/cycles/$(CORNER)

# row benches at wire_scale 2 against the last whole run
wireload:
	$(PYTHON) scripts/wireload.py --config $(CONFIG) --signoff $(SIGNOFF) -j $(REPORT_JOBS) $(WIRELOAD_ARGS)

# shortest block benches at the corner crossings, passives crossed through their own corners
crossings:
	$(PYTHON) scripts/crossings.py --config $(CONFIG) --passives signoff/crossings.toml --signoff $(SIGNOFF) -j $(REPORT_JOBS) $(CROSSINGS_ARGS)

# datasheet tables from the last whole run, named by RUN_REVISION; CI_TIME is its /usr/bin/time -v log
datasheet:
	@test -n "$(RUN_REVISION)" || { echo "make datasheet: give RUN_REVISION, the revision of the whole run"; exit 1; }
	$(PYTHON) scripts/datasheet.py results --revision $(RUN_REVISION) $(if $(CI_TIME),--time $(CI_TIME)) --markdown
	$(PYTHON) scripts/datasheet.py margins

# tuning curves from the vco bench of the same run
figures:
	@test -n "$(RUN_REVISION)" || { echo "make figures: give RUN_REVISION, the revision of the whole run"; exit 1; }
	$(PYTHON) scripts/plot_tuning.py $(TUNING_RUN)/vco_bank.txt doc/figures/tuning_tt.png \
	    --revision $(RUN_REVISION) --command "signoff run signoff/mitrel.toml"

# model bandwidth against TRIM_TARGET at every corner, and the range that calibrates
trim-range: setup build
	$(PYTHON) scripts/trim_range.py --config $(CONFIG) --signoff $(SIGNOFF) --out $(TRIM_RANGE_DIR) \
	    -j $(REPORT_JOBS) --ends $(TRIM_RANGE_ARGS)
