#!/usr/bin/env bash
# zebsel logic bench

set -euo pipefail

cd "$(dirname "$0")/.."
build=${SIGNOFF_DIR:-build/logic_bench}
log=$build/zebsel_control_tb.log
mkdir -p "$build"

# compile
# The bench goes first, so the RTL, which carries no timescale, takes its 1 ps.
echo "logic bench: compiling rtl/zebsel_control.sv with logic/zebsel_control_tb.sv" >&2
iverilog -g2012 -s zebsel_control_tb -o "$build/zebsel_control_tb.vvp" \
    logic/zebsel_control_tb.sv rtl/zebsel_control.sv

# take the comparators' arrival windows from the constraints
windows=()
for name in coarse_arrival_min coarse_arrival_max fine_arrival_min fine_arrival_max; do
    value=$(sed -n "s/^set $name \([0-9.][0-9.]*\)$/\1/p" flow/constraint.sdc)
    if [ "$(printf '%s' "$value" | grep -c .)" -ne 1 ]; then
        echo "logic bench: expected one 'set $name' in flow/constraint.sdc" >&2
        exit 1
    fi
    windows+=("+${name}_ps=$(awk -v ns="$value" 'BEGIN { printf "%d", ns * 1000 + 0.5 }')")
done
echo "logic bench: decisions arrive ${windows[*]}" >&2

# simulate
echo "logic bench: running vvp, log in $log" >&2
start=$(date +%s)
vvp -n "$build/zebsel_control_tb.vvp" "${windows[@]}" 2>&1 | tee "$log" >&2
echo "logic bench: vvp took $(( $(date +%s) - start )) s" >&2

# read figures
if ! grep -qx 'logic bench: end' "$log"; then
    echo "logic bench: the bench stopped before its end marker" >&2
    exit 1
fi
figures=()
for name in failures unknown_outputs; do
    values=$(sed -n "s/^result $name = \([0-9][0-9]*\)$/\1/p" "$log")
    if [ "$(printf '%s' "$values" | grep -c .)" -ne 1 ]; then
        echo "logic bench: expected one '$name' result in $log" >&2
        exit 1
    fi
    figures+=("$name = $values")
done
printf '%s\n' "${figures[@]}"
