# lawmix build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
BUILD := build

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))

.PHONY: all setup netlist layout extract layout-rc rtl system blocks crossings unit test signoff plots clean offset300

all: netlist layout rtl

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

# drawn core, every size read from the netlists
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: $(BUILD)/gds/lawmix_core.gds

$(BUILD)/gds/lawmix_core.gds: layout/lawmix_core.py $(NETLISTS)
	@mkdir -p $(@D)
	klayout -zz -r layout/lawmix_core.py > $(BUILD)/gds/lawmix_core.log 2>&1 || { cat $(BUILD)/gds/lawmix_core.log; exit 1; }
	@grep -q '^wrote ' $(BUILD)/gds/lawmix_core.log || { cat $(BUILD)/gds/lawmix_core.log; exit 1; }

# Magic's extraction (capacitance only), with the parallel fingers merged so that the benches run
# near the schematic's speed; the replica pair keeps its fingers, each with its own mismatch draw
extract: $(BUILD)/extracted/lawmix_core_merged.spice

$(BUILD)/extracted/lawmix_core_merged.spice: $(BUILD)/gds/lawmix_core.gds scripts/merge_fingers.py
	signoff extract layout/extract.toml lawmix_core > $(BUILD)/extracted.log 2>&1 || { cat $(BUILD)/extracted.log; exit 1; }
	$(PYTHON) scripts/merge_fingers.py $(BUILD)/extracted/lawmix_core.spice $@ --keep xreplica_gate_a --keep xreplica_gate_b

# Magic's RC extraction of the core, outside CI: wiring from the RF taps to the tail gates and the
# vss IR drop at the ss_hot, low-rppd currents of the schematic (calibrated code 28). It writes the
# same netlist as make extract, so the capacitance netlist is set aside and put back, and the two
# targets must not run at the same time.
RC_CURRENTS := --tail-ma 10.0 --replica-ma 1.56
EXTRACTED := $(BUILD)/extracted/lawmix_core

layout-rc: setup $(BUILD)/gds/lawmix_core.gds
	@mkdir -p $(BUILD)/extracted; \
	if [ -f $(EXTRACTED).spice ]; then mv $(EXTRACTED).spice $(EXTRACTED)_c.spice; fi; \
	signoff extract layout/extract_rc.toml lawmix_core > $(BUILD)/extracted_rc.log 2>&1; status=$$?; \
	if [ $$status -eq 0 ]; then mv $(EXTRACTED).spice $(EXTRACTED)_rc.spice; else rm -f $(EXTRACTED).spice; fi; \
	if [ -f $(EXTRACTED)_c.spice ]; then mv $(EXTRACTED)_c.spice $(EXTRACTED).spice; fi; \
	if [ $$status -ne 0 ]; then cat $(BUILD)/extracted_rc.log; exit 1; fi
	$(PYTHON) scripts/rc_budgets.py $(EXTRACTED)_rc.spice $(RC_CURRENTS)

setup:
	$(PYTHON) -c 'import numpy, pytest, matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest matplotlib

# main job: the whole circuit from reset at the typical corner
system: setup netlist layout extract rtl
	signoff sim signoff/lawmix.toml system --corner tt

# block design benches at the typical corner
BLOCK_BENCHES := replica_sweep replica_offset strongarm cosim_smoke

blocks: setup netlist layout extract rtl
	@for bench in $(BLOCK_BENCHES); do signoff sim signoff/lawmix.toml $$bench --corner tt || exit 1; done

# shortest benches at the crossings of the specification's ranges, outside CI
CROSSINGS := ff_hot_low ss_hot_lowr ss_cold_lowr ff_cold_highr ss_cold_iref_hi ss_hot_iref_lo tt_iref_lo2 tt_iref_hi2

crossings: setup netlist layout extract rtl
	@for corner in $(CROSSINGS); do for bench in replica_sweep strongarm lines s11; do \
	    signoff sim tests/cases/crossings.toml $$bench --corner $$corner --samples 0 || exit 1; done; done

unit: setup rtl
	$(PYTHON) -m pytest -q tests
	bash tests/rtl/run.sh
	bash tests/model/run.sh

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlist layout extract rtl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit signoff

# compiled for ngspice's d_cosim (simulation="ivlng")
rtl: $(BUILD)/rtl/lawmix_cal.vvp

$(BUILD)/rtl/lawmix_cal.vvp: rtl/lawmix_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# datasheet plot, drawn from the band runs of the last signoff run
plots: layout
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/plot_band.py $(BUILD)/signoff/lawmix doc/band_gain.png
	klayout -zz -r scripts/plot_layout.py -rd gds=$(BUILD)/gds/lawmix_core.gds -rd out=doc/layout.png

clean:
	rm -rf $(BUILD)

# 300 mismatch samples of the offset bench for the datasheet's histogram, outside CI (about 10
# CPU-hours); JOBS cores at a time
JOBS ?= 4

offset300: setup netlist layout extract rtl
	signoff sim signoff/lawmix.toml offset --corner tt --samples 300 -j $(JOBS) --out $(BUILD)/work/offset300

# Datasheet records outside CI, one core: the system stimulus into a 100 ohm differential load
# beside the high-impedance stage, and the NF bracket with both switch gates at vlocm. The scratch
# configuration adds their benches to signoff/lawmix.toml. The plots read the last CI run too.
DATASHEET := $(BUILD)/work/datasheet
DATASHEET_CORNERS := tt,ss_cold,ss_hot,ff_cold

.PHONY: datasheet-runs
datasheet-runs: setup netlist layout extract rtl
	@mkdir -p $(DATASHEET)
	@printf '%s\n' 'include = "signoff/lawmix.toml"' '' \
	    '[[bench]]' 'name = "load100"' 'deck = "benches/load100.sp"' \
	    'post = "python3 scripts/measure.py gain --data $$SIGNOFF_DIR/if.txt --length 4e-9 --window gain_uncal_db=1.502e-6::4.5e9 --window gain_db=4.002e-6::4.5e9 --max-step 2.2e-12"' \
	    'minutes = 40' '' \
	    '[[bench]]' 'name = "nf_bracket"' 'deck = "benches/nf_bracket.sp"' > $(DATASHEET)/lawmix_ds.toml
	signoff sim $(DATASHEET)/lawmix_ds.toml load100 --corner $(DATASHEET_CORNERS) --at rload=100,1e9 -j 1 --out $(DATASHEET)/load100
	signoff sim $(DATASHEET)/lawmix_ds.toml nf nf_bracket --corner $(DATASHEET_CORNERS) -j 1 --out $(DATASHEET)/nf
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/plot_gain.py $(BUILD)/signoff/lawmix --model-runs $(BUILD)/signoff/lawmix --out doc/gain_corners.png
	$(PYTHON) scripts/plot_s11.py --lo-off $(BUILD)/signoff/lawmix --operating $(BUILD)/signoff/lawmix --out doc/s11.png
	$(PYTHON) scripts/plot_nf.py --estimate $(DATASHEET)/nf --bracket $(DATASHEET)/nf --out doc/nf.png

# Gain model records outside CI: the model bench at MODEL_CORNER, then the model on fine grids of
# RF and LO frequency, LO power and RF power, written as CSV files under build/model_records
MODEL_CORNER ?= tt

model-records: setup netlist layout extract rtl
	signoff sim signoff/lawmix.toml model --corner $(MODEL_CORNER) -j 1 --out $(BUILD)/work/model_records
	$(PYTHON) scripts/model.py records $(BUILD)/work/model_records $(BUILD)/model_records --corner $(MODEL_CORNER)
