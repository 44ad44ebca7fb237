#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh : stock OpenROAD flow on phy_byte, then timing at three corners
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
threads=${FLOW_THREADS:-3}

for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: FLOW_HOME holds no OpenROAD flow" >&2; exit 1; }

# Yosys's abc hangs where TERM is unset and TMPDIR is long.
export TMPDIR=/tmp TERM=${TERM:-dumb}

# ============================================================================
# Stock flow, from a clean folder
# ============================================================================

rm -rf "$work"
mkdir -p "$work"
cd "$root"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" \
    NUM_CORES="$threads" finish

# ============================================================================
# Timing at slow, typical and fast, one corner loaded at a time
# ============================================================================

# Slow and fast carry the slack rows. Typical gives the write ports' launch
# times for the lane at its typical corner.
results=$work/results/ihp-sg13g2/phy_byte/base
libraries=$FLOW_HOME/platforms/ihp-sg13g2/lib
declare -A liberty=(
    [slow]=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib
    [typical]=$libraries/sg13g2_stdcell_typ_1p20V_25C.lib
    [fast]=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow typical fast; do
    TIMING_CORNER=$corner TIMING_LIBERTY=${liberty[$corner]} \
    TIMING_ODB=$results/6_final.odb TIMING_SPEF=$results/6_final.spef \
    TIMING_SDC=$root/flow/phy_byte.sdc TIMING_REPORT=$work/timing_$corner.rpt \
        openroad -no_init -no_splash -exit -threads "$threads" flow/timing.tcl \
        > "$work/timing_$corner.log" 2>&1
done
