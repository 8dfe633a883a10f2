#!/bin/bash
# Logic through the stock flow
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${FLOW_WORK:-$root/build/flow}"
cores="${NUM_CORES:-2}"

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 2
fi

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="$cores")

# Synthesize, place, build the tree and route
echo "flow: routing zq_top in $work on $cores cores"
"${flow[@]}" route

# Extract the routed design and time both corners
echo "flow: timing the routed design"
"${flow[@]}" run RUN_SCRIPT="$root/flow/slack.tcl" RUN_LOG_NAME_STEM=zq_slack
echo "flow: done"
