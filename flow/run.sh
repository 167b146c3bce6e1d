#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts' flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit's root}"

WORK="$PWD/build/flow"
CORES="${FLOW_CORES:-2}"
rm -rf "$WORK"
mkdir -p "$WORK"

start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$WORK" \
        NUM_CORES="$CORES" finish drc > "$WORK/flow.log" 2>&1; then
    tail -n 40 "$WORK/flow.log"
    echo "flow: the flow failed; its log is build/flow/flow.log" >&2
    exit 1
fi
echo "flow: $(( $(date +%s) - start )) s for the flow on $CORES cores"

python3 flow/report.py "$WORK"
