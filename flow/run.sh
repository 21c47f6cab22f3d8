#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
config=$root/flow/config.mk
rcx=${PDK_ROOT:-}/sky130A/libs.tech/openlane

fail() {
    echo "seq_flow: $*" >&2
    exit 1
}

for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -d "${PDK_ROOT:-}/sky130A" ] || fail "PDK_ROOT does not hold sky130A"

# yosys-abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

# The flow runs from build/flow, because some of its steps write into the
# current folder. The calling make's flags and command-line variables must not
# reach it.
flow_make() {
    (cd "$work" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES \
        make --file="$FLOW_HOME/Makefile" --no-print-directory DESIGN_CONFIG="$config" "$@")
}

flow_variable() {
    local line
    line=$(flow_make -s "print-$1" 2>/dev/null | grep "^$1: ") || fail "the flow does not define $1"
    line=${line#"$1: "}
    [ -n "$line" ] || fail "$1 is empty"
    echo "$line"
}

# Every run starts from an empty build/flow, so no figure comes from an earlier
# run.
rm -rf "$work"
mkdir -p "$work"

results=$(flow_variable RESULTS_DIR)
logs=$(flow_variable LOG_DIR)
reports=$(flow_variable REPORTS_DIR)
slow_lib=$(flow_variable SLOW_LIB_FILES)
fast_lib=$(flow_variable FAST_LIB_FILES)
case $results in
    "$work"/*) ;;
    *) fail "the flow writes to $results, outside build/flow" ;;
esac

# FLOW
# The stock flow's lvs target fails as installed, so the flow ends at finish,
# which writes 6_final.odb and 6_final.gds.
if ! flow_make finish >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed, see build/flow/flow.log"
fi
[ -s "$results/6_final.odb" ] || fail "the flow wrote no 6_final.odb"
[ -s "$results/6_final.gds" ] || fail "the flow wrote no 6_final.gds"

# TIMING
# One library corner in each session, with the RC extremes that sign-off
# pairs with it
for corner in slow fast; do
    if [ "$corner" = slow ]; then
        lib=$slow_lib rules=$rcx/rules.openrcx.sky130A.max.calibre
    else
        lib=$fast_lib rules=$rcx/rules.openrcx.sky130A.min.calibre
    fi
    [ -f "$lib" ] || fail "$lib not found"
    [ -f "$rules" ] || fail "$rules not found"
    rm -f "$work/timing/$corner.figures"
    if ! (cd "$work" && SEQUENCER_CORNER=$corner SEQUENCER_LIB=$lib SEQUENCER_RCX=$rules \
            SEQUENCER_ODB=$results/6_final.odb SEQUENCER_SDC=$root/flow/constraint.sdc \
            SEQUENCER_OUT=$work/timing \
            openroad -no_splash -exit "$root/flow/report.tcl" >"$work/timing_$corner.log" 2>&1); then
        tail -n 20 "$work/timing_$corner.log" >&2
        fail "the $corner timing report failed, see build/flow/timing_$corner.log"
    fi
done

# ROUTING
# The count is the detailed router's own metric, and its DRC report must list
# as many violations.
violations=$(python3 - "$logs/5_2_route.json" "$reports/5_route_drc.rpt" <<'EOF'
import json
import re
import sys

metrics_path, report_path = sys.argv[1:]
try:
    with open(metrics_path) as handle:
        count = json.load(handle)["detailedroute__route__drc_errors"]
    with open(report_path) as handle:
        listed = len(re.findall(r"^\s*violation type:", handle.read(), re.MULTILINE))
except (OSError, ValueError, KeyError) as error:
    sys.exit(f"seq_flow: {type(error).__name__}: {error}")
if type(count) is not int or count < 0:
    sys.exit(f"seq_flow: {metrics_path} gives {count!r} violations")
if listed != count:
    sys.exit(f"seq_flow: {report_path} lists {listed} violations, {metrics_path} gives {count}")
print(count)
EOF
) || fail "the routing violations could not be read"

# FIGURES
figures=$(cat "$work/timing/slow.figures" "$work/timing/fast.figures")
figures+=$'\n'"route_violations = $violations"
pattern='^(setup_slack_slow_ns|hold_slack_slow_ns|setup_slack_fast_ns|hold_slack_fast_ns) = -?[0-9]+\.[0-9]+$|^route_violations = [0-9]+$'
[ "$(grep -cE "$pattern" <<<"$figures")" -eq 5 ] || fail "unexpected figures: $figures"
echo "$figures"
