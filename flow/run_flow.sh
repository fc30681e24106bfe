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

# slice block, routed once, with its abstract at the slow and fast corners
flow DESIGN_CONFIG="$root/flow/dq_slice/config.mk" generate_abstract

# The byte's synthesis reads the slice under the name of the typical view,
# which the abstract only writes for a single corner, here the synthesis one.
flow DESIGN_CONFIG="$root/flow/dq_slice/config.mk" CORNERS= do-generate_abstract

# controller and the eight slices
flow DESIGN_CONFIG="$root/flow/config.mk" route
