#!/usr/bin/env bash
# ============================================================================
# run.sh             OpenROAD flow of igulo_sar, slack and violations
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/logic_flow}")
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must be set}"

# Yosys's abc hangs with TERM unset or a long TMPDIR
export IGULO_ROOT=$root TMPDIR=/tmp TERM=${TERM:-dumb}

rm -rf "$work/flow"
mkdir -p "$work/flow"
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/flow")

# Place and route
"${flow[@]}" finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log"
    echo "logic_flow: the flow stopped, see $work/flow.log"
    exit 1
}

# The kit's DRC deck asks for four threads, so a copy runs on one
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" \
    > "$work/sky130hd_drc.lydrc"
grep -q '^threads(1)' "$work/sky130hd_drc.lydrc" || { echo "logic_flow: DRC deck has no threads line"; exit 1; }
"${flow[@]}" KLAYOUT_DRC_FILE="$work/sky130hd_drc.lydrc" drc > "$work/drc.log" 2>&1 || {
    tail -n 40 "$work/drc.log"
    echo "logic_flow: KLayout DRC failed, see $work/drc.log"
    exit 1
}

# Figures
design=sky130hd/igulo_sar/base
PYTHONPATH=$root python3 -m meas.flow_report "$work/flow/reports/$design" "$work/flow/logs/$design"
