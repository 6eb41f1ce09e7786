#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# smoke.sh    run the d_cosim smoke deck and check its figures
# ---------------------------------------------------------------------------
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root" || exit 2

# A missing vvp file leaves ngspice hanging instead of failing, so the
# build must have succeeded before the deck runs.
benches/cosim/build.sh >/dev/null || exit 1
[ -s build/cosim/trim_ctrl.vvp ] || { echo "smoke.sh: no build/cosim/trim_ctrl.vvp" >&2; exit 1; }

log=build/cosim/trim_ctrl_cosim.log
if ! ngspice -b benches/cosim/trim_ctrl_cosim.sp >"$log" 2>&1; then
    echo "smoke.sh: ngspice failed, see $log" >&2
    exit 1
fi

# Expected figures with comp held high (name, value, tolerance)
status=0
while read -r name value tolerance; do
    measured=$(awk -v n="$name" '$1 == n && $2 == "=" {print $3}' "$log" | tail -n 1)
    if [ -z "$measured" ]; then
        echo "smoke.sh: $name missing" >&2
        status=1
        continue
    fi
    verdict=$(awk -v m="$measured" -v v="$value" -v t="$tolerance" \
        'BEGIN {d = m - v; if (d < 0) d = -d; print (d <= t) ? "ok" : "FAIL"}')
    printf '%-18s %-14s expected %-10s %s\n' "$name" "$measured" "$value" "$verdict"
    [ "$verdict" = ok ] || status=1
done <<'TABLE'
dac_reset          32         0.01
half_reset         1.2        0.01
half_fall          75.15e-9   0.1e-9
half_pass1         0          0.001
half_fuse_rise     122.15e-9  0.1e-9
dac_fuse_zero      0          0.01
half_fused         1.2        0.01
dac_fuse_code      38         0.01
code_fused         32         0.01
dac_fuse_low       21         0.01
dac_released       60         0.01
half_released      0          0.001
dac_first_change   95.16e-9   0.1e-9
dac_pass1_end      63         0.01
half_rise          195.15e-9  0.1e-9
swap_rise          195.15e-9  0.1e-9
swap_pass2         1.2        0.01
half_pass2         1.2        0.01
dac_pass2_end      1          0.01
strobe_first       90.15e-9   0.1e-9
strobe_last        310.15e-9  0.1e-9
strobe_high        0          0.001
done_time          315.15e-9  0.1e-9
code_final         32         0.01
dac_final          32         0.01
half_final         1.2        0.01
swap_final         0          0.01
done_final         1.2        0.01
TABLE

exit $status
