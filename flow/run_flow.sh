#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_flow.sh   byte logic through the stock ORFS asap7 flow
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
cores=${FLOW_CORES:-2}
# The detailed router, most of the flow's time, runs on half the machine's
# cores in each block and on all of them in the byte; its result does not
# depend on the thread count (flow note, section 6). Every other stage keeps
# FLOW_CORES. signoff sets OMP_NUM_THREADS=1 for each bench, which nproc
# would return, so the count leaves it out.
machine=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
route_cores=${FLOW_ROUTE_CORES:-$machine}
block_route_cores=$(( route_cores / 2 > 0 ? route_cores / 2 : 1 ))

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
    echo "run_flow.sh: FLOW_HOME does not name an ORFS flow directory" >&2
    exit 2
fi
if (( cores < 1 || cores > 3 )); then
    echo "run_flow.sh: FLOW_CORES must be 1 to 3" >&2
    exit 2
fi
if (( route_cores < 1 || route_cores > machine )); then
    echo "run_flow.sh: FLOW_ROUTE_CORES must be 1 to $machine" >&2
    exit 2
fi

echo "run_flow.sh: detailed router on $block_route_cores threads a block and $route_cores in the byte," \
     "every other stage on $cores"

# blocks of the byte, hardened or flat controller (flow/controller.mk)
setting() {
    make --no-print-directory -s -f "$root/flow/config.mk" --eval "dq-show: ; @echo \$($1)" dq-show
}
blocks=$(setting BLOCKS) || exit 2

# every run starts from the RTL
rm -rf "$work"
mkdir -p "$work"

export OPENBLAS_NUM_THREADS=1
# flow THREADS TARGET...   OpenROAD's threads from NUM_CORES alone, with no
# OpenMP limit from the environment, as in runs 6 and 7 (runs/flow/narrow_runs.txt)
flow() {
    local threads=$1
    shift
    env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT \
        make -C "$FLOW_HOME" WORK_HOME="$work" NUM_CORES="$threads" "$@"
}

# Each block is routed once, with its abstract at the slow and fast corners.
# The byte's synthesis reads a block under the name of the typical view, which
# the abstract only writes for a single corner, here the synthesis one. The
# second abstract writes the same log, so the first one is kept aside for the
# bench's CPU count. The blocks share nothing, so they run side by side.
block() {
    local logs="$work/logs/asap7/dq_byte_$1/base"
    flow "$cores" DESIGN_CONFIG="$root/flow/$1/config.mk" grt &&
    flow "$block_route_cores" DESIGN_CONFIG="$root/flow/$1/config.mk" generate_abstract &&
    mv "$logs/generate_abstract.log" "$logs/generate_abstract_corners.log" &&
    flow "$cores" DESIGN_CONFIG="$root/flow/$1/config.mk" CORNERS= do-generate_abstract
}
declare -A jobs
for design in $blocks; do
    block "$design" > "$work/$design.log" 2>&1 &
    jobs[$design]=$!
done
status=0
for design in $blocks; do
    wait "${jobs[$design]}" || { echo "run_flow.sh: block $design failed (see $work/$design.log)" >&2; status=1; }
done
(( status == 0 )) || exit 1

# blocks placed and joined
flow "$cores" DESIGN_CONFIG="$root/flow/config.mk" grt
flow "$route_cores" DESIGN_CONFIG="$root/flow/config.mk" route
