#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# logic.sh    compile and run the trim controller testbench
# ---------------------------------------------------------------------------
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 2

build=build/logic
log=$build/trim_ctrl_tb.log
mkdir -p "$build"
rm -f "$build/trim_ctrl_tb.vvp" "$log"

# Compile
if ! iverilog -g2012 -Wall -o "$build/trim_ctrl_tb.vvp" \
        rtl/trim_ctrl.sv tb/trim_ctrl_tb.sv >"$build/compile.log" 2>&1; then
    cat "$build/compile.log" >&2
    echo "logic.sh: compilation failed" >&2
    exit 1
fi

# Simulate
if ! vvp -n "$build/trim_ctrl_tb.vvp" >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "logic.sh: simulation did not run to the end" >&2
    exit 1
fi

# Figures
failures=$(grep -E '^failures = [0-9]+$' "$log" | tail -n 1)
unknown=$(grep -E '^unknown_outputs = [0-9]+$' "$log" | tail -n 1)
held=$(grep -E '^held_start_failures = [0-9]+$' "$log" | tail -n 1)
chain=$(grep -E '^start_chain_failures = [0-9]+$' "$log" | tail -n 1)
fuse=$(grep -E '^fuse_failures = [0-9]+$' "$log" | tail -n 1)
noisy=$(grep -E '^noisy_past_three_quarters_pct = [0-9]+(\.[0-9]+)?$' "$log" | tail -n 1)
if [ -z "$failures" ] || [ -z "$unknown" ] || [ -z "$held" ] || [ -z "$chain" ] ||
        [ -z "$fuse" ] || [ -z "$noisy" ]; then
    echo "logic.sh: figures missing from $log" >&2
    exit 1
fi

grep '^FAIL' "$log" >&2
grep -E '^(searches|noiseless|worst|mean|decision|noisy cases|phase cases|start chain|fuse cases)' "$log"
echo "$noisy"
echo "$failures"
echo "$unknown"
echo "$held"
echo "$chain"
echo "$fuse"
