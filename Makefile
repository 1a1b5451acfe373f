# ==============================================================================
# Makefile : netlists, typical-corner benches, tests and sweeps
# ==============================================================================
SIGNOFF ?= signoff
PYTHON  ?= python3
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
CONFIG  := signoff/duiret.toml
BENCHES := qcrit strike inversion write access bitline leakage supply pattern
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout picture test pytest signoff sweep validate crossings clean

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
# Drawn cells and core, written to build/gds
# ------------------------------------------------------------------------------
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/duiret_layout.py

picture: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/duiret_png.py

# ------------------------------------------------------------------------------
# What CI runs
# ------------------------------------------------------------------------------
# The configurations run side by side, each into a log of its own, which is
# printed when both have finished.
test: netlists layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build; status=0; pids=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    $(SIGNOFF) run $$config > build/$$name.signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "--- signoff run $$config"; cat build/$$name.signoff.log; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# ------------------------------------------------------------------------------
# Cell sizing sweep, outside CI
# ------------------------------------------------------------------------------
sweep:
	tclsh sweep/sweep.tcl

# ------------------------------------------------------------------------------
# Solver settings against tighter tolerances, outside CI
# ------------------------------------------------------------------------------
validate: netlists
	tclsh bench/validate.tcl 2

# ------------------------------------------------------------------------------
# Crossings of the specification's ranges, outside CI
# ------------------------------------------------------------------------------
# Each point is a locked corner moved by an at setting: ss at 1.08 V and
# 125 C, ff at 1.32 V and -40 C, ff at 1.08 V and 125 C.
CROSSINGS      := ss_cold,temp=125,ss_hot ff_hot,temp=-40,ff_cold ff_hot,vdd=1.08,ff_low
CROSS_BENCHES  := qcrit leakage write access bitline address

# Every point runs even when an earlier one misses a row.
crossings: netlists layout
	@status=0; for point in $(CROSSINGS); do \
	    set -- $$(echo $$point | tr , ' '); \
	    $(SIGNOFF) sim $(CONFIG) $(CROSS_BENCHES) --corner $$1 --at $$2 --samples 0 \
	        -j 2 --out build/crossings/$$3 || status=1; \
	    echo "--- $$3: $$1 at $$2"; cat build/crossings/$$3/spec/table.md; \
	done; exit $$status

clean:
	rm -rf build
