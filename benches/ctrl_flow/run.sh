#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
run_dir=${SIGNOFF_DIR:-}
if [ -z "$run_dir" ]; then
    run_dir=$(mktemp -d) || exit 1
    trap 'rm -rf "$run_dir"' EXIT
fi
mkdir -p "$run_dir" || exit 1
run_dir=$(cd "$run_dir" && pwd)

fail() {
    echo "ctrl_flow: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow's Makefile"

platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$run_dir/results/ihp-sg13g2/gonbeat_dig/base
reports=$run_dir/reports/ihp-sg13g2/gonbeat_dig/base
logs=$run_dir/logs/ihp-sg13g2/gonbeat_dig/base

# flow through route and final report
# The flow's own `make lvs` fails as installed, so it is not run here.
# One thread, as for every bench, because CI runs the benches side by side.
cd "$run_dir" || exit 1
if ! make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$run_dir" \
        NUM_CORES=1 \
        finish > "$run_dir/flow.log" 2>&1; then
    tail -n 40 "$run_dir/flow.log"
    fail "the flow failed (flow.log)"
fi
awk '/^Log .*Elapsed/ { table = ""; keep = 1 } keep { table = table $0 "\n" } /^Total/ { keep = 0 } END { printf "%s", table }' "$run_dir/flow.log"

for file in "$results/6_final.odb" "$reports/5_route_drc.rpt" "$logs/5_2_route.log" "$logs/6_report.json"; do
    [ -f "$file" ] || fail "missing $file"
done

# routing and antenna violations
drc=$(grep -c "violation type" "$reports/5_route_drc.rpt") || [ "$drc" = 0 ] || fail "can't read 5_route_drc.rpt"
router=$(grep "DRT-0199" "$logs/5_2_route.log" | tail -n 1 | sed -n 's/.*Number of violations = \([0-9][0-9]*\)\..*/\1/p')
antenna=$(grep "ANT-0002" "$logs/5_2_route.log" | tail -n 1 | sed -n 's/.*Found \([0-9][0-9]*\) net violations.*/\1/p')
[ -n "$router" ] || fail "no violation count from the detailed router"
[ -n "$antenna" ] || fail "no antenna count after detailed routing"
[ "$router" -eq "$drc" ] || fail "the router counts $router violations, its report $drc"

cells=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["finish__design__instance__count__stdcell"])' "$logs/6_report.json") \
    || fail "no cell count in 6_report.json"
echo "standard cells without fill: $cells"
echo "route DRC: $drc, antenna nets: $antenna"

# slack at each corner, one Liberty a session
worst=
slack() {
    local corner=$1 lib=$2 log=$run_dir/sta_$1.log setup hold
    CORNER_LIB=$lib FINAL_ODB=$results/6_final.odb FLOW_SDC=$root/flow/gonbeat_dig.sdc \
        RCX_RULES=$platform/rcx_patterns.rules \
        openroad -no_init -no_splash -exit "$root/benches/ctrl_flow/sta.tcl" > "$log" 2>&1 \
        || fail "timing at $corner failed ($log)"
    setup=$(sed -n 's/^setup_slack_ns = \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)$/\1/p' "$log")
    hold=$(sed -n 's/^hold_slack_ns = \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)$/\1/p' "$log")
    [ -n "$setup" ] && [ -n "$hold" ] || fail "no slack at $corner ($log)"

    # an unbounded slack means that no path was timed
    awk -v a="$setup" -v b="$hold" 'BEGIN { exit !(a < 1000 && b < 1000) }' \
        || fail "no timed path at $corner ($log)"
    echo "$corner corner: setup slack $setup ns, hold slack $hold ns"
    worst=$(awk -v a="$setup" -v b="$hold" 'BEGIN { print (a < b) ? a : b }')
}

slack slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
slow=$worst
slack fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
fast=$worst

echo "violations = $((drc + antenna))"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
