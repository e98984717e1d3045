#!/usr/bin/env bash
# sieslice_logic through ORFS on ASAP7
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIESLICE_FLOW_WORK:-$root/build/flow}"
# Threads: in CI the flow shares 8 cores with seven single-thread benches.
# The block cost 124.6 CPU-minutes on 8 threads and 61.0 on 3, and the
# detailed router's first pass 18.4 CPU-minutes on 2 and 15.6 on 3 for the
# same routing (design failures): 3 threads cost least, in about 23 min.
cores="${SIESLICE_FLOW_CORES:-3}"
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores")

# Stop after the floorplan when its worst setup slack is below this (ps),
# a quarter of ck2's period: placement and repair move the slack by tens of
# picoseconds, so such a block is a constraint or RTL fault, and routing it
# would take most of an hour to fail.
stop_ps=-125

# synthesis and floorplan, then the floorplan's own slack report
echo "flow: ORFS into $work on $cores threads"
"${orfs[@]}" floorplan
floorplan="$work/reports/asap7/sieslice_logic/base/2_floorplan_final.rpt"
slack=$(awk '/^worst slack max / {print $4}' "$floorplan")
if [ -z "$slack" ]; then
    echo "flow: no worst setup slack in $floorplan"
    exit 1
fi
echo "flow: worst setup slack after the floorplan $slack ps"
if awk -v s="$slack" -v stop="$stop_ps" 'BEGIN {exit !(s < stop)}'; then
    echo "flow: stopped after the floorplan: setup slack $slack ps is below $stop_ps ps"
    exit 3
fi

# the stock flow on to the routed, filled block
"${orfs[@]}" finish

# report each corner's slack from the routed block
"${orfs[@]}" run RUN_SCRIPT="$root/flow/corners.tcl" RUN_LOG_NAME_STEM=6_corners
