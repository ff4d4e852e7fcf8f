# lawmix build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
BUILD := build

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))

.PHONY: all setup netlist rtl system blocks crossings unit test signoff plots clean

all: netlist rtl

netlist: $(NETLISTS)

# xschem needs $HOME/.xschem, and undo in memory so that parallel runs do not collide.
# The top cell is written as a real .subckt so that a parent deck can include it.
$(BUILD)/xschem/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	    -o $(@D) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.end' $@ || { echo "xschem wrote no netlist for $<"; cat $(@D)/$*.log; exit 1; }

# the core's netlist carries its children
$(BUILD)/xschem/lawmix_core.spice: $(SCHEMATICS)

setup:
	$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

# main job: the whole circuit from reset at the typical corner
system: setup netlist rtl
	signoff sim signoff/lawmix.toml system --corner tt

# block design benches at the typical corner
BLOCK_BENCHES := replica_sweep replica_offset strongarm cosim_smoke

blocks: setup netlist rtl
	@for bench in $(BLOCK_BENCHES); do signoff sim signoff/lawmix.toml $$bench --corner tt || exit 1; done

# shortest benches at the crossings of the specification's ranges, outside CI
CROSSINGS := ff_hot_low ss_hot_lowr ss_cold_lowr ff_cold_highr ss_cold_iref_hi ss_hot_iref_lo tt_iref_lo2 tt_iref_hi2

crossings: setup netlist rtl
	@for corner in $(CROSSINGS); do for bench in replica_sweep strongarm lines s11; do \
	    signoff sim tests/cases/crossings.toml $$bench --corner $$corner --samples 0 || exit 1; done; done

unit: setup rtl
	$(PYTHON) -m pytest -q tests
	bash tests/rtl/run.sh

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlist rtl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit signoff

# compiled for ngspice's d_cosim (simulation="ivlng")
rtl: $(BUILD)/rtl/lawmix_cal.vvp

$(BUILD)/rtl/lawmix_cal.vvp: rtl/lawmix_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# datasheet plot, drawn from the band runs of the last signoff run
plots:
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/plot_band.py $(BUILD)/signoff/lawmix doc/band_gain.png

clean:
	rm -rf $(BUILD)
