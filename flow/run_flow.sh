#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
mkdir -p "$work"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no ORFS Makefile under FLOW_HOME"; exit 1; }

# place, route and report
echo "flow: ORFS on sky130hd in $work, log in $work/flow.log"
start=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow: make failed"
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

# worst figures over both corners
python3 flow/metrics.py "$work/logs/sky130hd/scpa_ctrl/base"
