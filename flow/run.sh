#!/usr/bin/env bash
# cdc_ctrl through the kit's stock OpenROAD flow, then slack at each library corner with a 5% derate
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
mkdir -p "$work"

export FLOW_SOURCE=$root
export TMPDIR=/tmp
cores=${FLOW_CORES:-4}
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" > "$work/flow.log" 2>&1 || {
    tail -30 "$work/flow.log"
    echo "flow failed; see $work/flow.log" >&2
    exit 1
}

results=$work/results/sky130hd/cdc_ctrl/base
logs=$work/logs/sky130hd/cdc_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
    [ -s "$file" ] || { echo "missing $file" >&2; exit 1; }
done

STA_RESULTS=$results STA_LIBS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib \
    openroad -no_init -exit "$root/flow/sta.tcl" > "$work/sta.log" 2>&1 || {
    tail -20 "$work/sta.log"
    exit 1
}
grep -E '^(setup|hold)_slack_ns = ' "$work/sta.log"

# the router prints "[INFO DRT-0199]   Number of violations = N." after each iteration;
# the last one is the final count, and the final DRC report lists each one left
drc=$work/reports/sky130hd/cdc_ctrl/base/5_route_drc.rpt
[ -f "$drc" ] || { echo "missing $drc" >&2; exit 1; }
violations=$(grep -oE 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -1 | grep -oE '[0-9]+$' || true)
[ -n "$violations" ] || { echo "no violation count in 5_2_route.log" >&2; exit 1; }
listed=$(grep -ciE 'violation type' "$drc" || true)
if [ "$listed" -gt "$violations" ]; then violations=$listed; fi
echo "route_violations = $violations"
