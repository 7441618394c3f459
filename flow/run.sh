#!/usr/bin/env bash
# REBOS calibration logic: stock OpenROAD flow from RTL to routed layout, then its figures
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
work=$root/build/flow
mkdir -p "$work"

orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# a fresh run every time, on two cores: nothing of an older RTL is reused
orfs clean_all >/dev/null
if ! orfs >"$work/orfs.log" 2>&1; then
    tail -n 40 "$work/orfs.log" >&2
    echo "the flow stopped: see $work/orfs.log" >&2
    exit 1
fi
python3 flow/read_reports.py "$work"
