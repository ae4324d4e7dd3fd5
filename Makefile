# ============================================================================
# Makefile              PHODA build, main job and checks
# ============================================================================

SHELL      := /bin/bash
space      := $(subst ,, )
PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS      := gain_cell bias_ref bias_mirror env_det comparator amux
NETLISTS   := $(CELLS:%=build/xschem/%.spice)

CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCH := testmode sparam trim power logic

.PHONY: all build deps main netlists rtl test check

all: main

build: deps netlists rtl

# Python packages of the measurement code
deps: build/.deps

build/.deps:
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check 'scikit-rf==2.3.0' 'pytest==9.2.0' 'matplotlib==3.10.8'
	@touch $@

# ----------------------------------------------------------------------------
# Main job: the whole circuit at typical, and its results table
# ----------------------------------------------------------------------------

# signoff sim exits 1 on a missed row. The table shows each row's status,
# and only make check signs off.
main: build
	-signoff sim signoff/phoda.toml $(MAIN_BENCH) --corner tt --samples 0
	@cat build/signoff/phoda.sim.$(subst $(space),+,$(MAIN_BENCH))/spec/table.md

# ----------------------------------------------------------------------------
# Checks: unit tests, then sign-off of every configuration
# ----------------------------------------------------------------------------

test: build
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 0 on a missing symbol, so the netlist is checked for its
# subcircuit line and for unresolved symbols.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "$@: unresolved symbol"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Behavioural gain cell
# ----------------------------------------------------------------------------

.PHONY: model

build: model
model: build/model/gain_cell.osdi

build/model/gain_cell.osdi: model/gain_cell.va
	@mkdir -p build/model
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# Trim logic
# ----------------------------------------------------------------------------

IVERILOG   := iverilog -g2012
SAR_RTL    := rtl/trim_sar.sv

SAR_MODEL  := tests/sar/replica_model.sv

rtl: build/rtl/trim_sar_cosim.vvp build/rtl/tb_trim_sar_cases.vvp build/rtl/tb_trim_sar_reset.vvp

# Image loaded by d_cosim through ivlng in the SPICE benches
build/rtl/trim_sar_cosim.vvp: rtl/trim_sar_cosim.sv $(SAR_RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -s trim_sar_cosim -o $@ $^

build/rtl/tb_trim_sar_%.vvp: tests/sar/tb_trim_sar_%.sv $(SAR_MODEL) $(SAR_RTL) tests/sar/case_book.svh tests/sar/dac_units.svh
	@mkdir -p build/rtl
	$(IVERILOG) -I tests/sar -s tb_trim_sar_$* -o $@ $(filter %.sv,$^)

# Trim logic through the stock flow to a routed GDS, by hand. CI runs it
# through the flow bench only.
.PHONY: flow

flow:
	flow/flow.sh build/flow

# ----------------------------------------------------------------------------
# Recorded runs outside CI
# ----------------------------------------------------------------------------

CROSSINGS       := fast_hot_low,slow_mos_fast_passives,fast_mos_slow_passives
CROSSING_BENCH  := startup bias_dc cmp_dc det_law amux_dc cell_gm trim sparam

.PHONY: crossings boundary

# Shortest bench of each block at the crossings of the ranges
crossings: build
	-signoff sim benches/crossings.toml $(CROSSING_BENCH) --corner $(CROSSINGS) --samples 0 -j 4

# Tester reference swept across the boundaries of codes 9 to 12 at slow, at
# -40 C, where the iref node settles slowest. The static boundaries lie at
# 4.840, 5.002 and 5.164 mA (DC operating points of the replica).
BOUNDARY_REFS := 4.84,4.90,4.92,4.945,4.96,4.975,5.00,5.03,5.07,5.10,5.12,5.14,5.17,5.19

boundary: build
	-signoff sim signoff/phoda.toml trim --corner slow --samples 0 -j 4 --at iref_ma=$(BOUNDARY_REFS) --out build/signoff/boundary

# A part trimmed once: the code found by the search at tt is held at every
# corner. The search's row may miss, so only the code is checked.
DRIFT_CORNERS   := tt,slow,slow_hot,fast,fast_cold
DRIFT_RUNS      := build/signoff/drift

.PHONY: drift

drift: build
	-signoff sim signoff/phoda.toml trim --corner tt --samples 0 --out $(DRIFT_RUNS)/search
	code=$$($(PYTHON) benches/drift.py --found $(DRIFT_RUNS)/search/spec/trim/tt/run.log) && \
	signoff sim signoff/phoda.toml drift --corner $(DRIFT_CORNERS) --samples 0 -j 2 \
	    --at hold_code=$$code --out $(DRIFT_RUNS)/held

# Two tones and compression on the transistor amplifier at typical, beside
# the same figures of the model
.PHONY: linearity

linearity: build
	-signoff sim signoff/phoda.toml linearity model --corner tt --samples 0 -j 2 --out build/signoff/linearity

# Touchstone files and datasheet plots at the five corners. Both scripts read
# the runs themselves and fail on a corner that did not run to its end.
TOUCHSTONE_RUNS := build/signoff/touchstone
PLOT_RUNS       := build/signoff/plots

.PHONY: touchstone plots

touchstone: build
	-signoff sim signoff/phoda.toml sparam --corner $(DRIFT_CORNERS) --samples 0 -j 2 --out $(TOUCHSTONE_RUNS)
	$(PYTHON) phoda/touchstone.py --runs $(TOUCHSTONE_RUNS) --out build/touchstone

# The S-parameter plot is drawn from the runs of make touchstone.
plots: touchstone
	-signoff sim signoff/phoda.toml trim --corner $(DRIFT_CORNERS) --samples 0 -j 2 --out $(PLOT_RUNS)
	$(PYTHON) doc/plots.py --sparam $(TOUCHSTONE_RUNS) --trim $(PLOT_RUNS) --out doc

# ----------------------------------------------------------------------------
# Detector calibration
# ----------------------------------------------------------------------------

# C_cal of the detector gain read comes from the testmode bench at typical
# and is committed with the file that the run writes.
.PHONY: calibrate

calibrate: netlists rtl
	PHODA_CALIBRATE=1 PHODA_CALIBRATION_FILE=benches/detector_cal.txt \
	signoff sim signoff/phoda.toml testmode --corner tt

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS    := bias_mirror gain_cell

.PHONY: layout layout-figure

build: layout
layout: $(LAYOUTS:%=build/layout/%.gds)

# Magic reports a script error on its console and still exits 0, so its log
# is searched. It writes rppd without EXTBlock, which is added afterwards.
build/layout/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*_gate_feed.txt
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1
	@! grep -n 'Error parsing' build/layout/$*.log || { rm -f $@; exit 1; }
	@test -s $@ || { echo "$@: not written"; exit 1; }
	klayout -b -rd gds=$@ -r layout/extblock.py

# Figure of the drawn gain cell for the documents
.PHONY: gain-cell-figure
layout-figure: gain-cell-figure
gain-cell-figure: build/layout/gain_cell.gds
	klayout -zz -rd gds=$< -rd png=doc/gain_cell_layout.png -r doc/layout_figure.py

# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

# The whole-circuit benches simulate the drawn leaves from Magic's extraction
# with the parallel fingers of each transistor merged, which gives the same
# results with a tenth of the devices.
.PHONY: extract

# M2 and M3, whose matching to the replica sets the trimmed current, are
# merged into four devices each, so that their mismatch draws average.
MERGE_gain_cell := --groups ng2=4 --groups ng3s=4

# The gate-bias diodes keep their fingers apart for the same reason.
MERGE_bias_mirror := --groups vb1=2 --groups vb2=4

build: extract
extract: $(LAYOUTS:%=build/extracted/%_merged.spice)

# The gain cell's RF devices keep the kit's pre_layout=1 and get the
# resistance of their drawn gate feed, which the layout script writes. Its
# configuration is judged on that view, so the view is left out of the first
# extraction.
VIEW_gain_cell = $(PYTHON) layout/gate_feed.py build/layout/gain_cell_gate_feed.txt $@.tmp
EXTRACT_gain_cell := -D view=

build/extracted/%_merged.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml layout/merge_fingers.py layout/gate_feed.py
	signoff extract $(EXTRACT_$*) signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py $(MERGE_$*) build/extracted/$*.spice build/xschem/$*.spice > $@.tmp
	$(VIEW_$*)
	mv $@.tmp $@

# Figure of the drawn mirror for the documents
layout-figure: build/layout/bias_mirror.gds
	klayout -zz -rd gds=$< -rd png=doc/bias_mirror_layout.png -r doc/layout_figure.py
