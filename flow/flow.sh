#!/usr/bin/env bash
# Search logic through the stock ORFS flow: routed layout, timing at the slow and fast corners,
# gate netlist and standard-cell SPICE netlist, all under the folder given
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/flow.sh FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"

export DECAL_ROOT=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
results=$work/orfs/results/ihp-sg13g2/decal_search/base

# Run make from the work folder, because some steps write into the current folder.
cd "$work"
orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$DECAL_ROOT/flow/config.mk" \
        WORK_HOME="$work/orfs" NUM_CORES=1 "$@"
}

# place and route, then the kit's DRC deck on the final GDS
orfs finish drc > "$work/flow.log" 2>&1 || {
    tail -40 "$work/flow.log"
    echo "flow failed, see $work/flow.log" >&2
    exit 1
}

# timing, antennas and netlists
export DECAL_WORK=$work DECAL_RESULTS=$results
openroad -no_init -exit -threads 1 "$DECAL_ROOT/flow/final.tcl" > "$work/final.log" 2>&1 || {
    tail -20 "$work/final.log"
    echo "final step failed, see $work/final.log" >&2
    exit 1
}
cp "$results/6_final.v" "$work/decal_search.v"
