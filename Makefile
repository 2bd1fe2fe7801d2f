# ==============================================================================
# Makefile   Klokvier build, main run and tests
# ==============================================================================

SHELL    := /bin/bash

# The kit's default place, as in .ci/run
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
ifeq ($(wildcard $(PDK_ROOT)/sky130A)$(filter clean,$(MAKECMDGOALS)),)
$(error no sky130A kit under PDK_ROOT=$(PDK_ROOT); set PDK_ROOT to the folder that holds sky130A)
endif

BUILD    := build
VENV     := $(BUILD)/venv
PYTHON   := $(VENV)/bin/python
PYTHON3  ?= python3
CELLS    := bias_ref trim_dac inject_bias ring_core out_buffer
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT   := $(BUILD)/layout
CORE     := $(BUILD)/extracted/ring_core.spice
CONFIGS  := $(wildcard signoff/*.toml)
RTL      := $(wildcard rtl/*.sv)
MODEL_SV := model/klokvier_model.sv $(RTL)
VERILATE := verilator --binary --timing -O2 -Wall -j 2 --no-sched-zero-delay --timescale 1ns/1fs -Ibenches
export PYTHONPATH := $(CURDIR)

.PHONY: all main law sweep mc-ss-cold mc-ff-hot f0-table f0-temperature plots netlist layout layout-png extract model logic flow venv test unit signoff clean

all: main

# ------------------------------------------------------------------------------
# Netlists from the xschem leaf cells
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem needs a writable ~/.xschem, and CI runs with an empty HOME.
$(BUILD)/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(BUILD)/netlist $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' -o $(abspath $(BUILD)/netlist) -N $*.raw $<
	@test -s $(BUILD)/netlist/$*.raw || { echo "xschem wrote no netlist for $*"; exit 1; }
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $(BUILD)/netlist/$*.raw > $@

# ------------------------------------------------------------------------------
# Ring core layout, drawn by layout/ring_core.tcl in Magic
# ------------------------------------------------------------------------------

layout: $(LAYOUT)/ring_core.gds

# Magic runs in batch from the layout folder, with an empty HOME as in CI.
$(LAYOUT)/ring_core.gds: layout/ring_core.tcl
	@mkdir -p $(LAYOUT)/home
	rm -f $@
	cd $(LAYOUT) && HOME=$(abspath $(LAYOUT)/home) magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(abspath layout/ring_core.tcl) < /dev/null > magic.log 2>&1
	@grep -q "^ring_core:" $(LAYOUT)/magic.log && test -s $@ || { tail -20 $(LAYOUT)/magic.log; echo "magic wrote no layout"; exit 1; }
	@grep "^ring_core:" $(LAYOUT)/magic.log

# Layout picture, drawn from the GDS by layout/ring_core_png.py in klayout -zz
layout-png: doc/plots/ring_core_layout.png

doc/plots/ring_core_layout.png: $(LAYOUT)/ring_core.gds layout/ring_core_png.py
	klayout -zz -r layout/ring_core_png.py -rd gds=$< -rd png=$@

# ------------------------------------------------------------------------------
# Real-number model and test logic, in Verilator
# ------------------------------------------------------------------------------

model: $(BUILD)/model/Vmodel_bench

logic: $(BUILD)/logic/Vlogic_bench $(BUILD)/model/Vmodel_bench

$(BUILD)/model/Vmodel_bench: $(MODEL_SV) benches/model_bench.sv benches/tester.svh
	@mkdir -p $(BUILD)
	$(VERILATE) --top-module model_bench -Mdir $(BUILD)/model -o Vmodel_bench $(MODEL_SV) benches/model_bench.sv > $(BUILD)/model.log

$(BUILD)/logic/Vlogic_bench: $(MODEL_SV) benches/logic_bench.sv benches/tester.svh
	@mkdir -p $(BUILD)
	$(VERILATE) --top-module logic_bench -Mdir $(BUILD)/logic -o Vlogic_bench $(MODEL_SV) benches/logic_bench.sv > $(BUILD)/logic.log

# Stock OpenROAD flow of the test logic at the slow and fast corners, in build/flow
flow:
	bash benches/flow.sh

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

venv: $(PYTHON)

$(PYTHON): requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	@touch $@

# ------------------------------------------------------------------------------
# Main run: whole divider at tt, trimmed and locked, Adler fit and plot
# ------------------------------------------------------------------------------

main: netlist venv extract
	$(PYTHON) benches/main.py --out $(BUILD)/main --core $(CORE)

# f0 against tail current over the trim codes, test mode, at one corner
CORNER ?= tt
law: netlist venv extract
	$(PYTHON) benches/law.py --corner $(CORNER) --out $(BUILD)/law_$(CORNER) --core $(CORE)

# Transients just inside and outside the fitted band edges at every corner,
# recorded in runs/band_sweep.csv. Too long for CI.
sweep: netlist venv extract
	$(PYTHON) benches/sweep.py --out $(BUILD)/sweep --record runs/band_sweep.csv --core $(CORE)

# Ten mismatch samples of lock_mc at ss_cold and at ff_hot, the two ends of
# the trim range, recorded in runs/. Too long for CI.
mc-ss-cold: netlist venv layout
	$(PYTHON) benches/mc_record.py --corner ss_cold --samples 10 --out $(BUILD)/mc_ss_cold --record runs/lock_mc_ss_cold.csv

mc-ff-hot: netlist venv layout
	$(PYTHON) benches/mc_record.py --corner ff_hot --samples 10 --out $(BUILD)/mc_ff_hot --record runs/lock_mc_ff_hot.csv

# The model's f0 table at every corner, recorded in runs/f0_table.csv
f0-table: netlist venv extract
	$(PYTHON) benches/f0_record.py --out $(BUILD)/f0_table --record runs/f0_table.csv --core $(CORE)

# f0 at code 21 against temperature at both supply ends, tt, recorded in
# runs/f0_temperature.csv under LABEL
LABEL ?= after
NOTE  ?=
f0-temperature: netlist venv extract
	$(PYTHON) benches/f0_temperature.py --label $(LABEL) --note "$(NOTE)" --out $(BUILD)/f0_temperature --core $(CORE)

# Datasheet plots: f0 against temperature from its record in runs/, the
# locked waveform from the main run, and the layout. The band and f0 plots
# take --sweep and --f0 once those records are made again.
plots: venv main layout-png
	$(PYTHON) benches/plots.py --temperature runs/f0_temperature.csv --out doc/plots

# Extracted ring core, as signoff simulates it
extract: $(CORE)

$(CORE): $(LAYOUT)/ring_core.gds $(BUILD)/netlist/ring_core.spice
	signoff extract signoff/ring_core.toml ring_core
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: unit signoff

unit: venv
	$(PYTHON) -m pytest -q tests/unit

signoff: netlist venv layout model logic
	@status=0; for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; \
	echo "Pending rows (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
