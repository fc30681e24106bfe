#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_flow.sh   byte logic through the stock ORFS asap7 flow
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
cores=${FLOW_CORES:-2}
target=${1:-route}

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
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" "$target"
