# ==============================================================================
# Makefile : netlists, typical-corner benches, tests and sweeps
# ==============================================================================
SIGNOFF ?= signoff
PYTHON  ?= $(firstword $(wildcard build/venv/bin/python3) python3)
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
CONFIG  := signoff/duiret.toml
BENCHES := qcrit strike inversion write access bitline leakage supply pattern
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout picture test pytest signoff sweep validate crossings wire-table clean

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
	cd bench && tclsh decks.tcl && tclsh decoder.tcl

# ------------------------------------------------------------------------------
# Drawn cells and core, written to build/gds
# ------------------------------------------------------------------------------
# The kit's PCell library writes each preprocessed module to a fixed name in
# the temporary folder and removes it after loading, so two KLayout runs at
# once (the faults build side by side) can remove each other's file. Each
# run gets a temporary folder of its own.
KLAYOUT_RUN = tmp=$$(mktemp -d) && TMPDIR=$$tmp \
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r

# The critical path for the timing benches and a row of cells for the decoder
# bench, every capacitor on the corner's wire param
WIRED = tclsh layout/wired_netlist.tcl

layout:
	$(KLAYOUT_RUN) layout/duiret_layout.py; status=$$?; rm -rf $$tmp; exit $$status
	$(SIGNOFF) extract signoff/layout.toml duiret_path duiret_cell --to build/extracted
	$(WIRED) path build/extracted/duiret_path.spice build/netlist/duiret_path.spice
	$(WIRED) row build/extracted/duiret_cell.spice 16 build/netlist/duiret_row.spice

picture: layout
	$(KLAYOUT_RUN) layout/duiret_png.py; status=$$?; rm -rf $$tmp; exit $$status

# ------------------------------------------------------------------------------
# What CI runs
# ------------------------------------------------------------------------------
# The configurations run side by side, each into a log of its own, which is
# printed when both have finished. pytest runs beside them, since its few
# minutes on one core would otherwise add to the wall time, and its log comes
# last.
test: netlists layout
	@mkdir -p build; \
	$(MAKE) --no-print-directory pytest > build/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$tests || status=1; \
	echo "--- pytest"; cat build/pytest.log; \
	exit $$status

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

# Passives against transistors: fast devices with slow wiring and the reverse
PASSIVES         := ff_hot,temp=-40,wire=1.15,ff_cold_wire_slow ss_cold,temp=125,wire=0.85,ss_hot_wire_fast
PASSIVE_BENCHES  := write access bitline

# Every point runs even when an earlier one misses a row.
crossings: netlists layout
	@status=0; for point in $(CROSSINGS); do \
	    set -- $$(echo $$point | tr , ' '); \
	    $(SIGNOFF) sim $(CONFIG) $(CROSS_BENCHES) --corner $$1 --at $$2 --samples 0 \
	        -j 2 --out build/crossings/$$3 || status=1; \
	    echo "--- $$3: $$1 at $$2"; cat build/crossings/$$3/spec/table.md; \
	done; \
	for point in $(PASSIVES); do \
	    set -- $$(echo $$point | tr , ' '); \
	    $(SIGNOFF) sim $(CONFIG) $(PASSIVE_BENCHES) --corner $$1 --at $$2 --at $$3 \
	        --samples 0 -j 2 --out build/crossings/$$4 || status=1; \
	    echo "--- $$4: $$1 at $$2 and $$3"; cat build/crossings/$$4/spec/table.md; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Extracted port-net capacitance of the drawn blocks, after a layout change
# ------------------------------------------------------------------------------
wire-table: layout
	$(SIGNOFF) extract signoff/layout.toml duiret_cell plain_cell duiret_core duiret_path
	tclsh bench/wire_table.tcl
	cd bench && tclsh decks.tcl && tclsh decoder.tcl

# ------------------------------------------------------------------------------
# Least setup and hold of the macro inputs, outside CI
# ------------------------------------------------------------------------------
# Writes doc/setup_hold.rst from runs at every corner and both crossings.
.PHONY: setup-hold
setup-hold: netlists
	tclsh bench/setup_hold.tcl 2

clean:
	rm -rf build
