# frictiongain build

LEAVES := bias_gen ctrl_split vga_cell_n vga_cell_p
BENCHES := gain ac thd noise cmloop startup power function split
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
XSCHEM ?= xschem
SIGNOFF ?= signoff
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLIST_DIR := build/netlist

# top_is_subckt wraps the top schematic in .subckt/.ends with the ports ordered by
# sim_pinnumber. undo_type memory keeps parallel runs from clashing on undo files.
XSCHEM_FLAGS := -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists typical $(BENCHES:%=bench-%) signoff test test-tools plots clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: netlists

netlists: $(LEAVES:%=$(NETLIST_DIR)/%.spice)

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
typical: $(BENCHES:%=bench-%)

$(BENCHES:%=bench-%): bench-%: netlists
	@echo "bench $* at tt"
	@$(SIGNOFF) sim signoff/frictiongain.toml $* --corner tt --samples 0

# Run the sign-off of every configuration at every corner
signoff: netlists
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

# Redraw the datasheet plots from the last sign-off run
plots:
	$(PYTHON) scripts/plot_datasheet.py build/signoff/frictiongain doc/img

clean:
	rm -rf build
