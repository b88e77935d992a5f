# ============================================================================
# Makefile  Build and test rules of the roundel-column channel
# ============================================================================

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD      := build

LEAF_CELLS := bias ota tgate input_mux comparator clockgen
LEAF_SPICE := $(LEAF_CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all xschem lvs-views layout extracted layout-png ci-budget strap-drop logic test test-unit test-logic logic-power logic-power-routed flow convert model plots clean

all: xschem lvs-views layout extracted logic

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------

xschem: $(LEAF_SPICE)

# xschem needs a writable ~/.xschem and an in-memory undo buffer, or parallel
# runs exit 1 without a netlist.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# The drawn integrator is compared with views that leave out the estimated
# wire capacitors (lvs_ignore), because its extraction carries the real ones.
LVS_CELLS := ota tgate input_mux

BLOCKS     := integrator1 integrator2 comparator clockgen bias
DRAWN      := $(BLOCKS) channel

lvs-views: $(DRAWN:%=$(BUILD)/lvs/%.spice)

$(BUILD)/lvs/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' \
	  -o $(abspath $(@D)) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

$(BUILD)/lvs/integrator1.spice: $(LVS_CELLS:%=$(BUILD)/lvs/%.spice) spice/integrator1.spice
	cat $^ > $@

$(BUILD)/lvs/integrator2.spice: $(BUILD)/lvs/ota.spice $(BUILD)/lvs/tgate.spice spice/integrator2.spice
	cat $^ > $@

# The column's view holds every block, and the channel subcircuit without
# the includes that the benches use.
$(BUILD)/lvs/channel.spice: $(LVS_CELLS:%=$(BUILD)/lvs/%.spice) $(BUILD)/lvs/comparator.spice \
                            $(BUILD)/lvs/clockgen.spice $(BUILD)/lvs/bias.spice \
                            spice/integrator1.spice spice/integrator2.spice spice/channel.spice
	cat $(filter-out spice/channel.spice,$^) > $@
	grep -v '^\.include' spice/channel.spice >> $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

LAYOUT_PARTS := layout/draw.tcl layout/tgate.tcl layout/input_mux.tcl layout/ota.tcl

layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

# Magic runs in the output folder, so that nothing it writes lands in the
# tree. A Tcl error stops the script before its GDS write.
$(BUILD)/layout/%.gds: layout/%.tcl $(LAYOUT_PARTS)
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) \
	  < /dev/null > $*.log 2>&1
	@test -s $@ || { tail -20 $(@D)/$*.log; echo "no GDS in $@"; exit 1; }

# The column reads every block's GDS as it stands.
$(BUILD)/layout/channel.gds: layout/column.tcl layout/draw.tcl $(BLOCKS:%=$(BUILD)/layout/%.gds)
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) \
	  < /dev/null > channel.log 2>&1
	@test -s $@ || { tail -20 $(@D)/channel.log; echo "no GDS in $@"; exit 1; }

# The channel runs simulate signoff's extraction of each drawn block with its
# parallel fingers merged, which keeps every wiring capacitor and halves the
# MOSFETs that each timepoint evaluates.
extracted: $(DRAWN:%=$(BUILD)/extracted/%_merged.spice)

$(BUILD)/extracted/%_merged.spice: $(BUILD)/layout/%.gds $(BUILD)/lvs/%.spice layout/merge_fingers.tcl
	signoff extract signoff/$*.toml $*
	tclsh layout/merge_fingers.tcl $(BUILD)/extracted/$*.spice $@

# The column is extracted under its own configuration, with its merged
# netlist taken away, since that is what this rule makes.
$(BUILD)/extracted/channel_merged.spice: $(BUILD)/layout/channel.gds $(BUILD)/lvs/channel.spice layout/merge_fingers.tcl
	signoff extract -D merged= signoff/column.toml channel
	tclsh layout/merge_fingers.tcl $(BUILD)/extracted/channel.spice $@

layout-png: layout
	$(PYTHON_EXE) layout/layout_png.py $(BUILD)/layout/integrator1.gds doc/integrator1_layout.png
	$(PYTHON_EXE) layout/layout_png.py $(BUILD)/layout/integrator2.gds doc/integrator2_layout.png
	$(PYTHON_EXE) layout/layout_png.py $(BUILD)/layout/channel.gds doc/column_layout.png

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

LOGIC_RTL  := rtl/column_ctrl.sv rtl/decimator.sv rtl/column_logic.sv

logic: $(BUILD)/logic/column_logic.vvp

$(BUILD)/logic/column_logic.vvp: $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s column_logic -o $@ $(LOGIC_RTL)

logic-power:
	tclsh benches/logic_power.tcl $(BUILD)/logic_power

# Stock OpenROAD flow of the logic in build/flow, and the power of one row
# on its routed netlist
flow:
	tclsh flow/flow.tcl

logic-power-routed:
	tclsh benches/logic_power_routed.tcl $(BUILD)/flow $(BUILD)/flow_power

# ----------------------------------------------------------------------------
# Tests and the main conversion
# ----------------------------------------------------------------------------

test: test-unit test-logic

test-unit:
	tclsh tests/run.tcl

test-logic:
	tclsh tests/logic/run.tcl $(BUILD)/logic/tests

# One channel conversion of four rows at the typical corner
convert: all
	signoff sim signoff/channel.toml channel --corner tt

# Model parameters, agreement at mid-scale and INL at the slow corner
model: all
	signoff sim signoff/channel.toml model --corner ss

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

# The plots read the run folders of a whole `signoff run signoff/channel.toml`.
# matplotlib comes from PyPI into a virtual environment under build.
PLOT_ENV := $(BUILD)/plotenv

plots:
	@test -d $(BUILD)/signoff/channel/spec || { echo "run signoff run signoff/channel.toml first"; exit 1; }
	test -x $(PLOT_ENV)/bin/python || python3 -m venv $(PLOT_ENV)
	$(PLOT_ENV)/bin/python -c 'import matplotlib' 2>/dev/null || $(PLOT_ENV)/bin/pip install -q matplotlib
	$(PLOT_ENV)/bin/python doc/plots.py $(BUILD)/signoff/channel/spec doc

# ----------------------------------------------------------------------------
# Reference drop along a row
# ----------------------------------------------------------------------------

# Charge and supply current from the channel run and the power command at tt
# of the last whole sign-off, straps from the built column
strap-drop:
	tclsh doc/strap_drop.tcl $(BUILD)/layout/channel_straps.txt \
	  $(BUILD)/signoff/channel/spec/channel/tt/run.log $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech \
	  $(BUILD)/signoff/channel/spec/power/tt/command.log

# ----------------------------------------------------------------------------
# CI budget
# ----------------------------------------------------------------------------

# Core-seconds of every run of the last whole sign-off and its critical
# path, for the README
CONFIGS := channel column comparator clockgen bias integrator1 integrator2

ci-budget:
	tclsh doc/ci_budget.tcl -build $(BUILD)/ci_build_start $(BUILD)/ci_build_end \
	  $(CONFIGS:%=$(BUILD)/signoff/%)

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# Block benches at the crossings of the supply, temperature and passive
# ranges and at the three corners, outside CI. The comparator runs without
# mismatch, since 30 samples of its trip search take minutes a corner. Every
# bench runs before a missed row fails the target.
CROSSINGS        := tt,ss,ff,ss_1v98,ff_1v60,ss_rc_low,ff_rc_high
CROSSING_BENCHES := ota_gain tgate clockgen input_mux bias

.PHONY: crossings

crossings: xschem
	@mkdir -p $(BUILD)/crossings
	@set -o pipefail; status=0; \
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  -j 2 --out $(BUILD)/crossings/blocks 2>&1 | tee $(BUILD)/crossings/blocks.log || status=1; \
	signoff sim benches/crossings.toml comparator --corner $(CROSSINGS) --samples 0 \
	  -j 2 --out $(BUILD)/crossings/comparator 2>&1 | tee $(BUILD)/crossings/comparator.log || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)
