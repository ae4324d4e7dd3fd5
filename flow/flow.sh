#!/usr/bin/env bash
# ============================================================================
# flow.sh               Trim logic from RTL to routed GDS in ORFS
# ============================================================================

set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=${1:-$here/../build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

export TMPDIR=/tmp
export NUM_CORES=2
export WORK_HOME=$work
export FLOW_VARIANT=base

results=$work/results/ihp-sg13g2/trim_sar/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib

# ----------------------------------------------------------------------------
# RTL to GDS
# ----------------------------------------------------------------------------
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" finish

# ----------------------------------------------------------------------------
# Timing, one corner a session
# ----------------------------------------------------------------------------
export RESULTS_DIR=$results
export RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules

for corner in slow:slow_1p08V_125C:1.11 fast:fast_1p32V_m40C:0.89; do
    IFS=: read -r name liberty scale <<< "$corner"
    CORNER_LIB=$lib/sg13g2_stdcell_$liberty.lib RC_SCALE=$scale SPEF_FILE=$work/sta_$name.spef \
        CHECK_FILE=$work/check_setup_$name.rpt \
        openroad -no_init -no_splash -threads 1 -exit "$here/sta.tcl" > "$work/sta_$name.rpt" 2>&1
done

# ----------------------------------------------------------------------------
# Kit DRC on the final GDS
# ----------------------------------------------------------------------------
# Density rules are left out because they apply to a whole chip, not to a
# block without metal fill. run_drc.py exits 1 on violations and on a crash
# alike, so the bench tells them apart from its log and result database.
rm -rf "$work/drc"
mkdir -p "$work/drc"
"${PYTHON_EXE:-python3}" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
    --path="$results/6_final.gds" --topcell=trim_sar --run_dir="$work/drc" \
    --mp=1 --no_density --antenna > "$work/drc/run_drc.log" 2>&1 \
    || echo "run_drc.py exit code $?" >> "$work/drc/run_drc.log"
