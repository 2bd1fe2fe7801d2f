#!/usr/bin/env bash
# ==============================================================================
# flow.sh   OpenROAD flow of the test logic and its routed timing
# ==============================================================================
set -euo pipefail

fail() {
    echo "flow bench failed: $*" >&2
    exit 1
}

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
test -f flow/config.mk || fail "start the bench in the project root"

root=$(pwd)
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=${work:-$root/build/flow}
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/klokvier/base
logs=$work/logs/sky130hd/klokvier/base
reports=$work/reports/sky130hd/klokvier/base

# ------------------------------------------------------------------------------
# Flow, synthesis to the routed and reported design
# ------------------------------------------------------------------------------

# The fast corner's period reaches the SDC only in its own timing run
unset CLK_OUT_PERIOD_NS

# Yosys's abc can hang with a long TMPDIR where TERM is unset, as in CI
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; fail "the flow stopped, see $work/flow.log"; }

for file in 6_final.odb 6_final.spef 6_final.gds; do
    test -s "$results/$file" || fail "missing $results/$file"
done

# ------------------------------------------------------------------------------
# Routing violations, from the detailed router's last pass and its report
# ------------------------------------------------------------------------------

route_log=$logs/5_2_route.log
route_report=$reports/5_route_drc.rpt
test -f "$route_log"    || fail "missing $route_log"
test -f "$route_report" || fail "missing $route_report"
grep -q "DRT-0198\] Complete detail routing" "$route_log" || fail "detailed routing did not complete"

route_violations=$(grep "DRT-0199\]   Number of violations = " "$route_log" | tail -1 | sed -E 's/.*= ([0-9]+)\.$/\1/')
[[ $route_violations =~ ^[0-9]+$ ]] || fail "no violation count in $route_log"
report_violations=$(grep -c "violation type:" "$route_report" || true)
[[ $report_violations == "$route_violations" ]] \
    || fail "router log counts $route_violations violations, its report $report_violations"

# ------------------------------------------------------------------------------
# Routed timing, one corner loaded at a time
# ------------------------------------------------------------------------------

corner_timing() {
    local corner=$1 library=$2 period=$3
    TIMING_CORNER=$corner TIMING_LIBERTY=$liberty/$library.lib TIMING_RESULTS=$results \
    TIMING_SDC=$root/flow/constraint.sdc CLK_OUT_PERIOD_NS=$period \
        openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" \
        > "$work/timing_$corner.log" 2>&1 \
        || { tail -20 "$work/timing_$corner.log" >&2; fail "timing at $corner failed"; }

    # A constraint that matches nothing is only a warning in the timer
    if grep -q "WARNING" "$work/timing_$corner.log"; then
        grep "WARNING" "$work/timing_$corner.log" >&2
        fail "timing at $corner warns"
    fi
}

corner_timing slow sky130_fd_sc_hd__ss_100C_1v60 1.0
corner_timing fast sky130_fd_sc_hd__ff_100C_1v95 0.8696
elapsed=$((SECONDS - start))

value() {
    local name=$1 corner=$2 found
    found=$(sed -n -E "s/^${name}_${corner} = (-?[0-9]+\.[0-9]+)$/\1/p" "$work/timing_$corner.log")
    [[ $(wc -l <<< "$found") == 1 && -n $found ]] || fail "no single $name in timing_$corner.log"
    echo "$found"
}

worst() {
    awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f\n", (a < b) ? a : b }'
}

declare -A figures
for name in setup_slack_ns hold_slack_ns prescaler_slack_ns clk_out_period; do
    for corner in slow fast; do
        figures[${name}_$corner]=$(value "$name" "$corner")
    done
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

echo "setup_slack_ns = $(worst "${figures[setup_slack_ns_slow]}" "${figures[setup_slack_ns_fast]}")"
echo "hold_slack_ns = $(worst "${figures[hold_slack_ns_slow]}" "${figures[hold_slack_ns_fast]}")"
echo "route_violations = $route_violations"
echo "prescaler_slack_ns = $(worst "${figures[prescaler_slack_ns_slow]}" "${figures[prescaler_slack_ns_fast]}")"

for corner in slow fast; do
    for name in setup_slack_ns hold_slack_ns prescaler_slack_ns; do
        echo "${name}_$corner = ${figures[${name}_$corner]}"
    done
    echo "clk_out_period_ns_$corner = ${figures[clk_out_period_$corner]}"
    grep -E "^(setup|hold) path |^prescaler |^parasitics " "$work/timing_$corner.log" | sed "s/^/$corner: /"
done

# times runs in this shell, so that it sees the flow's processes
times > "$work/times.txt"
cpu=$(tail -1 "$work/times.txt" | awk '{ for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] } printf "%.0f\n", total }')
[[ $cpu =~ ^[0-9]+$ && $cpu -gt 0 ]] || fail "no CPU time"
echo "flow_wall_s = $elapsed"
echo "flow_cpu_s = $cpu"
