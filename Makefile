# ============================================================================
# Makefile              PHODA build, main job and checks
# ============================================================================

SHELL      := /bin/bash
PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS      := gain_cell bias_ref bias_mirror env_det comparator amux
NETLISTS   := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl

all: netlists rtl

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
# Trim logic
# ----------------------------------------------------------------------------

IVERILOG   := iverilog -g2012
SAR_RTL    := rtl/trim_sar.sv

rtl: build/rtl/trim_sar_cosim.vvp build/rtl/tb_trim_sar_cases.vvp

# Image loaded by d_cosim through ivlng in the SPICE benches
build/rtl/trim_sar_cosim.vvp: rtl/trim_sar_cosim.sv $(SAR_RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -s trim_sar_cosim -o $@ $^

build/rtl/tb_trim_sar_cases.vvp: tests/sar/tb_trim_sar_cases.sv $(SAR_RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -s tb_trim_sar_cases -o $@ $^
