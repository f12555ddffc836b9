#!/usr/bin/env bash
# gs_phases from RTL to a routed layout with the stock ORFS flow, into build/flow, and its DRC without density rules
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${FLOW_WORK:-$root/build/flow}"
FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
if [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: no ORFS flow in $FLOW_HOME" >&2
  exit 1
fi
platform="$FLOW_HOME/platforms/ihp-sg13g2"
results="$work/results/ihp-sg13g2/gs_phases/base"
reports="$work/reports/ihp-sg13g2/gs_phases/base"
layout_rules=1
if [ "${1:-}" = "--no-drc" ]; then
  layout_rules=0
fi

mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# place and route
# One thread keeps the flow to its share of the machine's cores.
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=1 \
  finish

# layout rules
if [ "$layout_rules" = 0 ]; then
  exit 0
fi

# The kit's global density rules hold over a chip's area after its own fill, not over a
# block, so they are switched off here and every other rule of the full deck is run.
klayout -zz \
  -rd in_gds="$results/6_final.gds" \
  -rd report_file="$reports/6_drc.lyrdb" \
  -rd densityRules=false \
  -rd threads=1 \
  -r "$platform/drc/sg13g2_maximal.lydrc" > "$work/logs/ihp-sg13g2/gs_phases/base/6_drc.log" 2>&1
