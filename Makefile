# ==============================================================================
# Makefile   Klokvier build, main run and tests
# ==============================================================================

SHELL    := /bin/bash
BUILD    := build
VENV     := $(BUILD)/venv
PYTHON   := $(VENV)/bin/python
PYTHON3  ?= python3
CELLS    := bias_ref trim_dac inject_bias ring_core out_buffer
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS  := $(wildcard signoff/*.toml)
export PYTHONPATH := $(CURDIR)

.PHONY: all main law sweep netlist venv test unit signoff clean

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

main: netlist venv
	$(PYTHON) benches/main.py --out $(BUILD)/main

# f0 against tail current over the trim codes, test mode
law: netlist venv
	$(PYTHON) benches/law.py --out $(BUILD)/law

# Transients just inside and outside the fitted band edges at every corner,
# recorded in runs/band_sweep.csv. Too long for CI.
sweep: netlist venv
	$(PYTHON) benches/sweep.py --out $(BUILD)/sweep --record runs/band_sweep.csv

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: unit signoff

unit: venv
	$(PYTHON) -m pytest -q tests/unit

signoff: netlist venv
	@status=0; for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; \
	echo "Pending rows (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
