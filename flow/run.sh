#!/bin/sh
# The stock OpenROAD flow on sliq_logic: flow/run.sh [work folder, build/flow] [make targets, finish]
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
[ $# -gt 0 ] && shift
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"

mkdir -p "$work"
work=$(cd "$work" && pwd)

# Two cores at most, since the flow shares CI with the benches.
exec make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${SLIQ_FLOW_CORES:-2}" \
    "${@:-finish}"
