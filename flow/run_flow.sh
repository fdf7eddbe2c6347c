#!/usr/bin/env bash
# ============================================================================
# run_flow.sh        stock OpenROAD flow on bist, slow and fast corners
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
work="${SIGNOFF_DIR:-$PWD/build/flow}"

mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" FLOW_HOME="$FLOW_HOME" \
        WORK_HOME="$work" NUM_CORES=2 > "$work/make.log" 2>&1; then
    echo "fail: the flow stopped, log in $work/make.log"
    exit 1
fi
