#!/bin/bash
# Usage: flow/run_flow.sh OUT
set -euo pipefail

out=$(realpath -m "${1:?usage: run_flow.sh OUT}")
here=$(cd "$(dirname "$0")" && pwd)
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" FLOW_VARIANT=base NUM_CORES=2)

# always from scratch, so that no report is left from an earlier run
rm -rf "$out"/{logs,objects,reports,results} "$out/flow.log"
mkdir -p "$out"

"${flow[@]}" finish > "$out/flow.log" 2>&1

# The stock report gives one worst slack over both corners, so each is timed again alone.
for corner in slow fast; do
    "${flow[@]}" run RUN_SCRIPT="$here/sta.tcl" RUN_LOG_NAME_STEM="7_sta_$corner" \
        STA_CORNER=$corner >> "$out/flow.log" 2>&1
done
