#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_flow.sh   byte logic through the stock ORFS asap7 flow
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
cores=${FLOW_CORES:-2}

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
    echo "run_flow.sh: FLOW_HOME does not name an ORFS flow directory" >&2
    exit 2
fi
if (( cores < 1 || cores > 3 )); then
    echo "run_flow.sh: FLOW_CORES must be 1 to 3" >&2
    exit 2
fi

# every run starts from the RTL
rm -rf "$work"
mkdir -p "$work"

export OPENBLAS_NUM_THREADS=1
flow() {
    make -C "$FLOW_HOME" WORK_HOME="$work" NUM_CORES="$cores" "$@"
}

# Each block is routed once, with its abstract at the slow and fast corners.
# The byte's synthesis reads a block under the name of the typical view, which
# the abstract only writes for a single corner, here the synthesis one. The
# two blocks share nothing, so they run side by side.
block() {
    flow DESIGN_CONFIG="$root/flow/$1/config.mk" generate_abstract &&
    flow DESIGN_CONFIG="$root/flow/$1/config.mk" CORNERS= do-generate_abstract
}
block dq_slice > "$work/dq_slice.log" 2>&1 &
slice=$!
block dq_ctrl > "$work/dq_ctrl.log" 2>&1 &
control=$!
status=0
wait $slice || { echo "run_flow.sh: the slice block failed (see $work/dq_slice.log)" >&2; status=1; }
wait $control || { echo "run_flow.sh: the controller block failed (see $work/dq_ctrl.log)" >&2; status=1; }
(( status == 0 )) || exit 1

# controller and eight slices placed and joined
flow DESIGN_CONFIG="$root/flow/config.mk" route
