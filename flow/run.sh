#!/bin/bash
# ----------------------------------------------------------------------
# run.sh
# Stock flow and corner timing of the calibration logic
# ----------------------------------------------------------------------

set -euo pipefail

work=${1:?usage: flow/run.sh WORK_FOLDER CHANNELS}
channels=${2:?usage: flow/run.sh WORK_FOLDER CHANNELS}
flow_folder=$(cd "$(dirname "$0")" && pwd)

fail() { echo "error: $*" >&2; exit 1; }

case $channels in
    1|2) ;;
    *) fail "CHANNELS must be 1 or 2, not $channels" ;;
esac

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ]  || fail "PDK_ROOT is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no stock flow at $FLOW_HOME"
for tool in make openroad yosys; do
    command -v $tool >/dev/null 2>&1 || fail "$tool is not on PATH"
done

mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/sky130hd/cal_sar/base
rules=$PDK_ROOT/sky130A/libs.tech/openlane
libraries=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------

# The flow runs from the work folder so that its stray files land there.
# One core each lets both widths run side by side on two.
start=$(date +%s)
(cd "$work" && make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow_folder/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
    CHANNELS="$channels" NUM_CORES=1) > "$work/flow.log" 2>&1 \
    || fail "stock flow failed, see $work/flow.log"
echo "flow_seconds $(( $(date +%s) - start ))" > "$work/flow_time.txt"

[ -f "$results/6_final.odb" ] || fail "no 6_final.odb in $results"

# ----------------------------------------------------------------------
# Corner timing
# ----------------------------------------------------------------------

# Each corner is loaded alone, with the extraction rules of its own RC
mkdir -p "$work/timing"
for corner in slow fast; do
    case $corner in
        slow) liberty=$libraries/sky130_fd_sc_hd__ss_100C_1v60.lib; extraction=max ;;
        fast) liberty=$libraries/sky130_fd_sc_hd__ff_n40C_1v95.lib; extraction=min ;;
    esac
    TIMING_CORNER=$corner \
    TIMING_LIBERTY=$liberty \
    TIMING_RULES=$rules/rules.openrcx.sky130A.$extraction.calibre \
    TIMING_ODB=$results/6_final.odb \
    TIMING_SDC=$flow_folder/constraint.sdc \
    TIMING_SPEF=$work/timing/$corner.spef \
    TIMING_REPORT=$work/timing/$corner.rpt \
        openroad -no_init -no_splash -exit -threads 1 "$flow_folder/timing.tcl" \
        > "$work/timing/$corner.log" 2>&1 \
        || fail "timing of the $corner corner failed, see $work/timing/$corner.log"
done
