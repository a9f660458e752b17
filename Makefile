# frictiongain build

LEAVES := bias_gen ctrl_split dc_servo vga_cell_n vga_cell_p
BENCHES := gain ac thd noise cmloop startup power function split servo model
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
XSCHEM ?= xschem
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
TYPICAL_OUT ?= build/signoff/typical
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLIST_DIR := build/netlist

# top_is_subckt wraps the top schematic in .subckt/.ends with the ports ordered by
# sim_pinnumber. undo_type memory keeps parallel runs from clashing on undo files.
XSCHEM_FLAGS := -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists views typical $(BENCHES:%=bench-%) crossings model-records signoff test \
	test-tools bench-tools plot-tools plots clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: views

netlists: $(LEAVES:%=$(NETLIST_DIR)/%.spice)

# Every view that the benches simulate: the leaf netlists and the drawn first cell
views: netlists layout

# Netlist one leaf
# An xschem/NAME.sym, once drawn, sets the port order, so it is a prerequisite when present.
# $HOME/.xschem is made first because without it some runs exit 1 with no netlist, and CI
# starts with an empty HOME.
$(NETLIST_DIR)/%.spice: xschem/%.sch $$(wildcard xschem/$$*.sym) $(XSCHEMRC)
	@mkdir -p $(@D) "$$HOME/.xschem"
	@rm -f $@
	@echo "netlist $< -> $@"
	@$(XSCHEM) $(XSCHEM_FLAGS) -o $(abspath $(@D)) -N $(@F) $< \
	  || { echo "$<: xschem exited $$? (10 means connectivity errors such as an undriven net)" >&2; \
	       rm -f $@; exit 1; }
	@grep -q '^\.subckt $*\( \|$$\)' $@ && grep -q '^\.ends' $@ \
	  || { echo "$@: no .subckt $* ... .ends block" >&2; rm -f $@; exit 1; }

# Run the whole chain at the typical corner, one bench after another
# A missed row that stands in signoff/pending does not stop the run, a failed run does.
TYPICAL := $(PYTHON) scripts/typical.py --signoff "$(SIGNOFF)" --jobs $(JOBS) --out $(TYPICAL_OUT)

typical: views bench-tools
	@$(TYPICAL) $(BENCHES)

$(BENCHES:%=bench-%): bench-%: views bench-tools
	@$(TYPICAL) $*

# Run each block's shortest benches at the crossings of the specified ranges, then tabulate
# signoff exits 1 for a missed row too, so a failed run is caught by the table script,
# which needs every value at every crossing.
CROSSINGS_CONFIG := crossings/frictiongain.crossings.toml
CROSSINGS := ss_hv_cold,ff_lv_cold,ff_lv_hot,sf_cold,sf_hot,fs_cold,fs_hot,ss_rclow_cold,ff_rchigh_hot
CROSSINGS_BENCHES := gain ac thd noise cmloop startup split
CROSSINGS_OUT ?= build/signoff/crossings
CROSSINGS_DOC ?= doc/crossings.rst
CROSSINGS_SIM := $(SIGNOFF) sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS) --samples 0

crossings: views bench-tools
	@$(CROSSINGS_SIM) -j $(JOBS) --out $(CROSSINGS_OUT); status=$$?; \
	  if [ $$status -gt 1 ]; then echo "crossings: signoff exited $$status" >&2; exit 1; fi
	@$(PYTHON) scripts/crossings_table.py $(CROSSINGS_DOC) --config $(CROSSINGS_CONFIG) \
	  --values $(CROSSINGS_OUT)/spec/values.csv --corners $(CROSSINGS) \
	  --benches "$(CROSSINGS_BENCHES)" --command "$(CROSSINGS_SIM)"

# Run the model at a 1 mV control step at every corner and crossing, and in 200 mismatch
# samples at tt, then tabulate; a missed row is recorded, a failed run stops the table
MODEL_RECORDS_OUT ?= build/signoff/model_records
MODEL_RECORDS_DOC ?= doc/model_records.rst
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_hot,$(CROSSINGS)
MODEL_SAMPLES := 200
MODEL_CORNERS_SIM := $(SIGNOFF) sim $(CROSSINGS_CONFIG) model_fine --corner $(MODEL_CORNERS) --samples 0
MODEL_SAMPLES_SIM := $(SIGNOFF) sim $(CROSSINGS_CONFIG) model_fine --corner tt --samples $(MODEL_SAMPLES)

model-records: views bench-tools
	@$(MODEL_CORNERS_SIM) -j $(JOBS) --out $(MODEL_RECORDS_OUT)/corners; status=$$?; \
	  if [ $$status -gt 1 ]; then echo "model-records: signoff exited $$status" >&2; exit 1; fi
	@$(MODEL_SAMPLES_SIM) -j $(JOBS) --out $(MODEL_RECORDS_OUT)/samples; status=$$?; \
	  if [ $$status -gt 1 ]; then echo "model-records: signoff exited $$status" >&2; exit 1; fi
	@$(PYTHON) scripts/model_records.py $(MODEL_RECORDS_DOC) --config $(CROSSINGS_CONFIG) \
	  --corners-values $(MODEL_RECORDS_OUT)/corners/spec/values.csv \
	  --samples-values $(MODEL_RECORDS_OUT)/samples/spec/values.csv \
	  --corners $(MODEL_CORNERS) --samples $(MODEL_SAMPLES) \
	  --row model_linearity_fine --samples-row model_linearity_fine_mismatch \
	  --command "$(MODEL_CORNERS_SIM); $(MODEL_SAMPLES_SIM)"

# Run the sign-off of every configuration at every corner
signoff: views bench-tools
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# Run the tests of the project's own code
test: test-tools
	$(PYTHON) -m pytest -v tests

test-tools:
	@$(PYTHON) -c 'import pytest, numpy' 2>/dev/null \
	  || $(PYTHON) -m pip install --quiet -r requirements-test.txt

# Install what the benches' scripts import
# signoff starts gainfit.py and model_bench.py as python3 from PATH whatever PYTHON names,
# so numpy is checked and installed there.
bench-tools:
	@python3 -c 'import numpy' 2>/dev/null \
	  || python3 -m pip install --quiet -r requirements-benches.txt

# Install what the datasheet plots import
plot-tools:
	@$(PYTHON) -c 'import matplotlib, numpy' 2>/dev/null \
	  || $(PYTHON) -m pip install --quiet -r requirements-plots.txt

# Redraw the datasheet plots from the last sign-off run and a level sweep of THD at tt and ss_hot
PLOTS_OUT ?= build/signoff/plots

plots: views plot-tools
	@$(SIGNOFF) sim $(CROSSINGS_CONFIG) thd_levels --corner tt,ss_hot --samples 0 -j 2 --out $(PLOTS_OUT)
	@$(SIGNOFF) sim $(CROSSINGS_CONFIG) thd_gain --corner tt,ff_hot,sf_cold --samples 0 -j 3 --out $(PLOTS_OUT)/agc
	$(PYTHON) scripts/plot_datasheet.py build/signoff/frictiongain $(PLOTS_OUT) $(PLOTS_OUT)/agc doc/img

clean:
	rm -rf build

# Draw the first gain cell in Magic
# The kit's device generators place the devices; the script wires them and checks a flat copy.
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_DIR := build/layout
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-plot

layout:
	@mkdir -p $(LAYOUT_DIR)
	@rm -f $(LAYOUT_DIR)/*.mag $(LAYOUT_DIR)/vga_cell_n.gds
	@echo "layout layout/vga_cell_n.tcl -> $(LAYOUT_DIR)/vga_cell_n.gds"
	@LAYOUT_OUT=$(LAYOUT_DIR) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/vga_cell_n.tcl \
	  </dev/null 2>&1 | grep -E '^vga_cell_n:|rror'
	@test -s $(LAYOUT_DIR)/vga_cell_n.gds || { echo "layout: Magic wrote no GDS" >&2; exit 1; }

# Picture of the drawn cell for the documents
layout-plot: layout
	$(LAYOUT_PYTHON) scripts/plot_layout.py $(LAYOUT_DIR)/vga_cell_n.gds doc/img/vga_cell_n_layout.png \
	  --layers $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp
