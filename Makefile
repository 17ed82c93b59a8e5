# Wenlock-trim build and test

SHELL := /bin/bash
.DEFAULT_GOAL := all

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2)
endif
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech),)
$(error $(PDK_ROOT)/ihp-sg13g2 has no libs.tech; PDK_ROOT must hold the IHP SG13G2 kit)
endif

KIT       := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC  := $(KIT)/libs.tech/xschem/xschemrc
BUILD     := build
CONFIG    := signoff/wenlock.toml
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS     := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS  := $(CELLS:%=$(BUILD)/netlist/%.spice)
RTL       := rtl/trim_ctrl.sv
COSIM     := $(BUILD)/cosim/trim_ctrl.so
LAYOUT    := $(BUILD)/layout/comparator.gds
MAGICRC   := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
BENCH     ?= calib
CORNER    ?= tt

need = $(if $(shell command -v $(1)),,$(error $(1) is not on PATH))

.PHONY: all netlists cosim layout layout-picture plots lint rtl-test measure-test flow flow-test reset-test logic-test \
  logic-figures-test calib sim signoff test crossings recalibration sweep clean

all: netlists cosim layout

netlists: $(NETLISTS)

cosim: $(COSIM)

layout: $(LAYOUT)

# Netlist one leaf cell
# xschem exits 1 with no netlist where HOME has no .xschem, so it gets a home of its own.
$(BUILD)/netlist/%.spice: cells/%.sch
	$(call need,xschem)
	@mkdir -p $(BUILD)/netlist/raw $(BUILD)/xschem_home/.xschem
	HOME=$(abspath $(BUILD)/xschem_home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(abspath $(BUILD)/netlist/raw) -N $*.spice $<
	@test -s $(BUILD)/netlist/raw/$*.spice || { echo "xschem wrote no netlist for $*"; exit 1; }
	@if grep -qE '^[^*].*\bnet[0-9]+\b' $(BUILD)/netlist/raw/$*.spice; then \
	  echo "$*: a device pin has no net label"; exit 1; fi
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  $(BUILD)/netlist/raw/$*.spice > $@

# Build the controller library for d_cosim
# vlnggen names its library after the first .v file, so the .sv result comes out as .so and is renamed.
$(COSIM): rtl/trim_ctrl_cosim.sv $(RTL)
	$(call need,ngspice)
	$(call need,verilator)
	@rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen $(abspath rtl/trim_ctrl_cosim.sv) $(abspath $(RTL)) > vlnggen.log 2>&1
	@test -s $(BUILD)/cosim/.so || { tail -20 $(BUILD)/cosim/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv $(BUILD)/cosim/.so $@

# Draw the comparator in Magic
# The folder is emptied first, so that no cell saved by an earlier run is read back.
# The GDS is redrawn after the schematic changes too, because signoff treats a layout
# older than its schematic netlist as missing.
$(LAYOUT): layout/comparator.tcl $(BUILD)/netlist/comparator.spice
	$(call need,magic)
	@rm -rf $(BUILD)/layout && mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/comparator.tcl) \
	  < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep '^==\|^layout failed' $(BUILD)/layout/magic.log
	@test -s $@ || { echo "magic wrote no layout"; exit 1; }

# Redraw the layout picture of the documents
layout-picture: $(LAYOUT)
	python3 scripts/render_layout.py $(LAYOUT) doc/comparator_layout.png

# Redraw the datasheet's plots from a sign-off run, named by RUN_NAME in their titles
RUN      ?= $(BUILD)/signoff/wenlock
RUN_NAME ?= the run in $(RUN)
plots:
	python3 scripts/plot_calibration.py $(RUN)/spec/calib/tt_imbalance_0.2/calib.txt doc/calibration.png \
	  --title "Calibration at tt, imbalance +0.2, $(RUN_NAME)"
	python3 scripts/plot_noise.py $(RUN)/spec/noise/tt doc/noise.png --title "Noise at tt, $(RUN_NAME)"
	python3 scripts/plot_loop.py $(RUN)/spec/loop_cv/tt/loop_gain.txt doc/loop_gain.png \
	  --title "Charge-amplifier loop at tt, $(RUN_NAME)"

lint:
	$(call need,verilator)
	verilator --lint-only -Wall $(RTL)

# Directed controller test in Icarus
rtl-test: lint
	$(call need,iverilog)
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $(BUILD)/rtl/trim_ctrl_tb $(RTL) tests/rtl/trim_ctrl_tb.sv
	vvp -n $(BUILD)/rtl/trim_ctrl_tb

# Controller reset test and bench around the channel model, in Icarus
LOGIC_DIR    ?= $(BUILD)/logic
LOGIC_PARAMS ?= tests/cases/model_tt.params
LOGIC_SEED   ?= 1
LOGIC_PLUSARGS ?=

reset-test:
	$(call need,iverilog)
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -o $(LOGIC_DIR)/reset_tb $(RTL) tests/logic/reset_tb.sv
	vvp -n $(LOGIC_DIR)/reset_tb

logic-test:
	$(call need,iverilog)
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -o $(LOGIC_DIR)/logic_tb model/wenlock_channel.sv $(RTL) tests/logic/logic_tb.sv
	vvp -n $(LOGIC_DIR)/logic_tb +params=$(LOGIC_PARAMS) +seed=$(LOGIC_SEED) $(LOGIC_PLUSARGS) \
	  +misses=tests/cases/logic_known_misses.txt

# Tests of the logic bench's figure reader
logic-figures-test:
	python3 -m unittest discover -s tests/logic -t tests/logic -v

# Tests of the project's own measurement code
measure-test:
	python3 -m unittest discover -s tests/measure -t . -v

# Controller through the stock OpenROAD flow
flow:
	$(call need,yosys)
	$(call need,openroad)
	bash flow/run_flow.sh

# Tests of the flow figures
flow-test:
	python3 -m unittest discover -s tests/flow -t . -v

# One bench at one corner while designing
sim: all
	$(call need,signoff)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Whole-channel calibration at the typical corner
calib: all
	$(call need,signoff)
	signoff sim $(CONFIG) calib --corner tt --samples 0 --at imbalance=-0.2,0,0.2

# Shortest bench of each block at the crossings of the ranges, outside CI
JOBS             ?= $(shell nproc)
CROSSINGS        := slow_cold_high,fast_hot_low,fast_hot_wcs,slow_cold_bcs
CROSSING_BENCHES := startup loop_cv loop_cmfb loop_icmfb pseudo_res cds buffer loop_buffer loop_vcmc gain

crossings: all
	$(call need,signoff)
	-signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	  --out $(BUILD)/crossings > $(BUILD)/crossings.log 2>&1
	python3 scripts/results.py benches/crossings.toml --run crossings --values $(BUILD)/crossings/spec/values.csv \
	  --listing "make crossings" --log $(BUILD)/crossings.log > $(BUILD)/crossings.rst
	@tail -3 $(BUILD)/crossings.log

# Calibration with en raised 5 ms after the reset opens, every corner, outside CI
recalibration: all
	$(call need,signoff)
	-signoff sim benches/recalibration.toml recalibration --samples 0 -j $(JOBS) \
	  --out $(BUILD)/recalibration > $(BUILD)/recalibration.log 2>&1
	python3 scripts/results.py benches/recalibration.toml --run recalibration --values $(BUILD)/recalibration/spec/values.csv \
	  --listing "make recalibration" --log $(BUILD)/recalibration.log > $(BUILD)/recalibration.rst
	@tail -3 $(BUILD)/recalibration.log

# Residual sweep of the real-number model at tt, outside CI
# VALUES is the spec/values.csv of a signoff run: its comparator_offset sigma at tt sets the spread of
# the drawn offsets, and its trim_tt and trim_small points are drawn over the sweep.
SWEEP_CASES     ?= 10000
SWEEP_SEED      ?= 1
MODEL_PARAMS    ?= tests/cases/model_tt.params
VALUES          ?= build/signoff/wenlock/spec/values.csv
SWEEP_FLAGS     ?=
sweep:
	$(call need,iverilog)
	@mkdir -p $(BUILD)/sweep
	@start=$$(date +%s); \
	sigma=$$(python3 scripts/figure.py $(CONFIG) $(VALUES) comparator_offset tt) || exit 1; \
	iverilog -g2012 -o $(BUILD)/sweep/sweep_tb model/wenlock_channel.sv model/sweep_tb.sv $(RTL) && \
	vvp -n $(BUILD)/sweep/sweep_tb +params=$(MODEL_PARAMS) +cases=$(SWEEP_CASES) +sweep_seed=$(SWEEP_SEED) \
	  +offset_sigma_mv=$$sigma +tick_ns=0 +out=$(BUILD)/sweep/residuals.txt && \
	python3 scripts/plot_sweep.py $(BUILD)/sweep/residuals.txt doc/residual_sweep.png --transistors $(VALUES) $(SWEEP_FLAGS); \
	status=$$?; \
	echo "sweep: $(SWEEP_CASES) cases in $$(( $$(date +%s) - start )) s"; \
	exit $$status

# Sign-off, every check of every configuration, the configurations side by side. The channel's runs
# longest, so it starts first and takes every core; each other configuration takes one more process,
# because more processes than cores raised the CPU time of each run by about a tenth. Each line is
# printed as it comes, behind its configuration's name, each configuration's whole output is kept
# in build/NAME.signoff.log, and the verdicts come last.
SIGNOFF_ORDER := $(CONFIG) $(filter-out $(CONFIG),$(CONFIGS))
SIGNOFF_CORES ?= $(shell nproc)
signoff: all
	$(call need,signoff)
	@mkdir -p $(BUILD)
	@status=0; pids=(); cores=$(SIGNOFF_CORES); \
	for config in $(SIGNOFF_ORDER); do \
	  name=$$(basename $$config .toml); \
	  ( set -o pipefail; signoff run $$config -j $$cores 2>&1 | tee $(BUILD)/$$name.signoff.log \
	    | sed -u "s/^/$$name: /" ) & \
	  pids+=($$!); cores=1; \
	done; \
	for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	echo "== verdicts"; \
	for config in $(SIGNOFF_ORDER); do \
	  name=$$(basename $$config .toml); echo "$$name: $$(tail -n 1 $(BUILD)/$$name.signoff.log)"; \
	done; \
	exit $$status

# What CI runs
test: all measure-test flow-test logic-figures-test
	@echo "== pending rows"
	@cat signoff/pending
	$(MAKE) signoff

clean:
	rm -rf $(BUILD)
