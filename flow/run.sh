#!/bin/sh
# usage: flow/run.sh [target ...], from the repository root; results land in build/flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts' flow folder}"
mkdir -p "$root/build/flow"

make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$root/build/flow" \
    NUM_CORES="${FLOW_CORES:-3}" \
    "${@:-finish}"
