# ==============================================================================
# Makefile : netlists, typical-corner benches, tests and sweeps
# ==============================================================================
SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/duiret.toml
BENCHES := qcrit strike inversion write access bitline leakage supply pattern
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists test pytest signoff sweep clean

# ------------------------------------------------------------------------------
# Typical corner
# ------------------------------------------------------------------------------
all: netlists
	@for bench in $(BENCHES); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	@for bench in $(BENCHES); do cat build/signoff/duiret.sim.$$bench/spec/table.md; done

# ------------------------------------------------------------------------------
# Generated netlists and decks
# ------------------------------------------------------------------------------
netlists:
	cd spice && tclsh array.tcl && tclsh periphery.tcl && tclsh row_decoder.tcl
	cd bench && tclsh decks.tcl

# ------------------------------------------------------------------------------
# What CI runs
# ------------------------------------------------------------------------------
test: netlists pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# ------------------------------------------------------------------------------
# Cell sizing sweep, outside CI
# ------------------------------------------------------------------------------
sweep:
	tclsh sweep/sweep.tcl

clean:
	rm -rf build
