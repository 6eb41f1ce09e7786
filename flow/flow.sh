#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# flow.sh    trim controller through the stock OpenROAD flow
# ---------------------------------------------------------------------------
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow

# Every run starts from an empty work folder, and make runs inside it
# because the final step leaves files in its working directory.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

make -f "$flow_home/Makefile" \
    FLOW_HOME="$flow_home" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish
