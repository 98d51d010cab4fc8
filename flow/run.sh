#!/usr/bin/env bash
# ==============================================================================
# run.sh  Stock ORFS flow of the sequencer on sky130hd
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${WORK_HOME:-$root/build/flow}" && cd "${WORK_HOME:-$root/build/flow}" && pwd)

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the folder that holds sky130A}"

exec make --no-print-directory -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" \
    "${@:-finish}"
