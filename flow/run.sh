#!/usr/bin/env bash
# sieslice_logic through ORFS on ASAP7
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIESLICE_FLOW_WORK:-$root/build/flow}"
cores="${SIESLICE_FLOW_CORES:-8}"
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores")

# run the stock flow to the routed, filled block
echo "flow: ORFS into $work on $cores threads"
"${orfs[@]}" finish

# report each corner's slack from the routed block
"${orfs[@]}" run RUN_SCRIPT="$root/flow/corners.tcl" RUN_LOG_NAME_STEM=6_corners
