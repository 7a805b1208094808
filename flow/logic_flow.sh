#!/bin/sh
# ---------------------------------------------------------------------------
# logic_flow.sh  sar_cal through the stock flow, timed slow and fast
# ---------------------------------------------------------------------------
# usage: sh flow/logic_flow.sh, from the project's root

set -u
root=$(pwd)
mkdir -p "${SIGNOFF_DIR:-build/flow}"
work=$(cd "${SIGNOFF_DIR:-build/flow}" && pwd)
results=$work/results/ihp-sg13g2/sar_cal/base
route_log=$work/logs/ihp-sg13g2/sar_cal/base/5_2_route.log
libraries=$FLOW_HOME/platforms/ihp-sg13g2/lib

# synthesis to detailed route and final report
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    PROJECT_ROOT="$root" > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }

# violations left by the detailed router
grep -q 'DRT-0198\] Complete detail routing' "$route_log" || { echo "no finished route"; exit 1; }
violations=$(grep 'DRT-0199' "$route_log" | tail -1 | sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p')
[ -n "$violations" ] || { echo "no violation count in $route_log"; exit 1; }
echo "route_violations = $violations"

# worst slack of both corners
setup=""
hold=""
for corner in slow_1p08V_125C fast_1p32V_m40C; do
    log=$work/timing_$corner.log
    LIBERTY=$libraries/sg13g2_stdcell_$corner.lib RESULTS=$results \
        openroad -no_init -exit "$root/flow/timing.tcl" > "$log" 2>&1 || { cat "$log"; exit 1; }
    corner_setup=$(sed -n 's/^worst slack max \([-0-9.e+]*\)$/\1/p' "$log")
    corner_hold=$(sed -n 's/^worst slack min \([-0-9.e+]*\)$/\1/p' "$log")
    [ -n "$corner_setup" ] && [ -n "$corner_hold" ] || { cat "$log"; exit 1; }
    echo "$corner: setup $corner_setup ns, hold $corner_hold ns"
    setup=$(printf '%s\n%s\n' "$setup" "$corner_setup" | sed '/^$/d' | sort -g | head -1)
    hold=$(printf '%s\n%s\n' "$hold" "$corner_hold" | sed '/^$/d' | sort -g | head -1)
done

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
