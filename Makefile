# ----------------------------------------------------------------------------
# Makefile               LDO150 build, main run and tests
# ----------------------------------------------------------------------------

IVERILOG ?= iverilog
PYTHON   ?= python3
SIGNOFF  ?= signoff
MAGIC    ?= magic
KLAYOUT  ?= klayout
BUILD    := build

RTL_SOURCES := rtl/ldo_selftest.sv rtl/ldo_selftest_cosim.sv
COSIM_VVP   := $(BUILD)/rtl/ldo_selftest_cosim.vvp
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout model typical seeded crossings test unit signoff pending plots layout-plot clean

all: rtl

# ----------------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------------

# The vvp file must come from the Icarus release whose libvvp ngspice loads.
rtl: $(COSIM_VVP)

$(COSIM_VVP): $(RTL_SOURCES)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s ldo_selftest_cosim -o $@ $(RTL_SOURCES)

# ----------------------------------------------------------------------------
# Sequencer testbench in Icarus
# ----------------------------------------------------------------------------

.PHONY: tb

tb:
	IVERILOG=$(IVERILOG) sh tb/seq_bench.sh $(BUILD)/tb

# ----------------------------------------------------------------------------
# Core layout
# ----------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_GDS   := $(BUILD)/layout/ldo_core.gds

layout: $(CORE_GDS)

$(CORE_GDS): layout/ldo_core.tcl circuit/ldo_core.spice
	@mkdir -p $(dir $@)
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/ldo_core.tcl > $(BUILD)/layout/magic.log 2>&1 \
	  || { cat $(BUILD)/layout/magic.log; exit 1; }
	@test -s $@ || { echo "no $@"; exit 1; }

# ----------------------------------------------------------------------------
# Sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------

# The routed layout stays in build/orfs.
.PHONY: flow

flow:
	$(PYTHON) flow/run.py

# ----------------------------------------------------------------------------
# Behavioural model
# ----------------------------------------------------------------------------

OPENVAF    ?= openvaf
MODEL_OSDI := $(BUILD)/osdi/ldo_model.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/ldo_model.va
	@mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

# ----------------------------------------------------------------------------
# Main run: the whole circuit through one self-test at the typical corner
# ----------------------------------------------------------------------------

typical: rtl layout model
	$(SIGNOFF) sim signoff/ldo.toml system --corner tt_1v80_27

# Ten seeded mismatch samples of the whole circuit at ss -40 C, too long for
# CI; its result is recorded in the datasheet.
SEEDED_RECORD := $(BUILD)/seeded.txt

seeded: rtl layout model
	@mkdir -p $(BUILD)
	@$(SIGNOFF) sim signoff/ldo.toml system --corner ss_1v70_m40 --samples 10 -j 2 \
	  --out $(BUILD)/seeded > $(SEEDED_RECORD) 2>&1; \
	status=$$?; \
	cat $(SEEDED_RECORD); \
	exit $$status

# ----------------------------------------------------------------------------
# Crossings: each block's shortest bench at the crossing corners
# ----------------------------------------------------------------------------

# Blocks without a bench of their own are covered by the shortest whole
# circuit bench that exercises them: error_amp and fb_divider by dc, ldo_core
# by dc and load_step, window_comp and load_sink by system.
CROSSINGS_CONFIG  := crossings/crossings.toml
CROSSINGS_CORNERS := ss_1v70_m40 ff_1v70_85 ss_1v70_m40_rclow ff_1v95_85_rchigh
CROSSINGS_BENCHES := bias dc load_step cout system
CROSSINGS_RECORD  := $(BUILD)/crossings.txt

comma := ,
empty :=
space := $(empty) $(empty)

# One call runs every bench at every corner, two at a time, and judges them
# all before it returns, so a miss does not stop the record.
crossings: rtl layout model
	@mkdir -p $(BUILD)
	@$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) -j 2 \
	  --corner $(subst $(space),$(comma),$(strip $(CROSSINGS_CORNERS))) \
	  --out $(BUILD)/crossings > $(CROSSINGS_RECORD) 2>&1; \
	status=$$?; \
	cat $(BUILD)/crossings/spec/table.md >> $(CROSSINGS_RECORD) 2>&1; \
	cat $(CROSSINGS_RECORD); \
	exit $$status

# ----------------------------------------------------------------------------
# Tests: measurement tests, then sign-off of every configuration
# ----------------------------------------------------------------------------

test: unit signoff pending

unit:
	$(PYTHON) -m pytest tests -q

signoff: rtl layout model
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Datasheet plots from the last sign-off run
# ----------------------------------------------------------------------------

plots:
	$(PYTHON) doc/plots.py build/signoff/ldo/spec doc

layout-plot: layout
	$(KLAYOUT) -zz -r doc/layout_plot.py -rd gds=$(CORE_GDS) -rd png=doc/ldo_core_layout.png

clean:
	rm -rf $(BUILD)
