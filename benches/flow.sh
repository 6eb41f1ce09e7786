#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# flow.sh    controller through the OpenROAD flow, with its timing figures
# ---------------------------------------------------------------------------
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 2

work=build/flow
log=${SIGNOFF_DIR:-build}/flow.log
mkdir -p "$(dirname "$log")"

# Flow
if ! bash flow/flow.sh >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "flow.sh: the flow failed, see $log" >&2
    exit 1
fi

# Size
final=$work/logs/ihp-sg13g2/trim_ctrl/base/6_report.log
grep -E '^Design area ' "$final"
sed -n '/^Cell type report:/,/^ *Total /p' "$final"

# Figures
python3 -m measure.flow "$work"
