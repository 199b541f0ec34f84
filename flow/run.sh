#!/usr/bin/env bash
# rx_logic from RTL to a routed block with the kit's OpenROAD flow, in the work folder given
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:?usage: flow/run.sh WORK_FOLDER}")
mkdir -p "$work"

make -C "$work" -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" \
    DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="${JOBS:-$(nproc)}" finish
