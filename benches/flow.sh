#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
mkdir -p "$SIGNOFF_DIR"

work="$root/build/flow"
results="$work/results/sky130hd/test_ctrl/base"
flow=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

fail() {
    echo "flow: $*" >&2
    exit 1
}

# FLOW FROM SCRATCH
rm -rf "$work"
mkdir -p "$work"
if ! (cd "$work" && "${flow[@]}") > "$SIGNOFF_DIR/flow.log" 2>&1; then
    tail -30 "$SIGNOFF_DIR/flow.log" >&2
    fail "the flow stopped, log in $SIGNOFF_DIR/flow.log"
fi

# ROUTED DRC AND ANTENNA VIOLATIONS
# The route step's metrics hold the last detailed-route count and the check_antennas count.
violations="$(python3 - "$work/logs/sky130hd/test_ctrl/base/5_2_route.json" <<'EOF'
import json
import sys

metrics = json.load(open(sys.argv[1]))
print(sum(int(metrics[key]) for key in (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)))
EOF
)" || fail "no violation counts in the route metrics"

# SLACK, ONE CORNER AT A TIME
# OpenSTA reads the routed netlist with the flow's extracted SPEF and one Liberty.
library() {
    (cd "$work" && "${flow[@]}" "print-$1") | sed -n "s/^$1: //p"
}

slack() {
    local lib="$1" corner="$2" log="$SIGNOFF_DIR/sta_$2.log"
    [ -f "$lib" ] || fail "no Liberty for the $corner corner"
    sta -no_init -no_splash -exit > "$log" 2>&1 <<EOF || fail "OpenSTA stopped at the $corner corner"
read_liberty $lib
read_verilog $results/6_final.v
link_design test_ctrl
read_sdc $root/flow/test_ctrl.sdc
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
EOF
    if grep -q -i '^error\|warning' "$log"; then
        cat "$log" >&2
        fail "OpenSTA reported a problem at the $corner corner"
    fi
    local setup hold
    setup="$(sed -n 's/^worst slack max \(-\?[0-9.]\+\)$/\1/p' "$log")"
    hold="$(sed -n 's/^worst slack min \(-\?[0-9.]\+\)$/\1/p' "$log")"
    [ -n "$setup" ] && [ -n "$hold" ] || fail "no setup or hold slack at the $corner corner"
    python3 -c "print(min($setup, $hold))"
}

slow="$(slack "$(library SLOW_LIB_FILES)" slow)"
fast="$(slack "$(library FAST_LIB_FILES)" fast)"

echo "violations = $violations"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
