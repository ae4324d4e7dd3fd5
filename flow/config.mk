# ============================================================================
# config.mk             ORFS design configuration of trim_sar
# ============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR   = $(FLOW_HOME)/platforms/ihp-sg13g2/lib

export DESIGN_NAME        = trim_sar
export DESIGN_NICKNAME    = trim_sar
export PLATFORM           = ihp-sg13g2

# ----------------------------------------------------------------------------
# Sources and synthesis
# ----------------------------------------------------------------------------
export VERILOG_FILES      = $(ROOT_DIR)/rtl/trim_sar.sv
export SDC_FILE           = $(FLOW_DIR)/trim_sar.sdc
export TRIM_SAR_SDC       = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The platform's power ring needs a core of about 100 um, 20 um inside the die.
export DIE_AREA           = 0 0 150 150
export CORE_AREA          = 25 25 125 125
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------
# Liberty limits every net to a fanout of 8, the clock tree too. Dummy loads
# are left out, because their outputs carry no net and the routed timing
# refuses a driver without parasitics.
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets \
                            -distance_between_buffers 100 -sink_clustering_size 8 \
                            -dont_use_dummy_load

# Timing is repaired once the tree is built, with the SDC read again on the
# propagated clock. Hold gets 0.1 ns to spare, because the flow times both
# corners in one session and the figures come from one corner a session.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
# Decap cells break rule M1.b, so the rows are filled with fill cells alone,
# placed ahead of detailed routing.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill_rows.tcl
export OR_SEED            = 7
