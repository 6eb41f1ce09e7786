#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# build.sh    compile the trim controller for ngspice d_cosim
# ---------------------------------------------------------------------------
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"

mkdir -p build/cosim
iverilog -g2012 -o build/cosim/trim_ctrl.vvp rtl/trim_ctrl.sv
echo "build/cosim/trim_ctrl.vvp"
