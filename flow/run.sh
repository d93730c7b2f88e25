#!/usr/bin/env bash
# The counter through the stock ORFS flow on sky130hd: prints violations, setup_slack_ns and hold_slack_ns
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export COUNTER_ROOT=$root
build=$root/build/flow
jobs=${FLOW_JOBS:-2}

# flow
rm -rf "$build"
mkdir -p "$build"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$build" NUM_CORES="$jobs" finish \
    > "$build/flow.log" 2>&1 || { tail -n 30 "$build/flow.log"; echo "Error: the flow stopped; see $build/flow.log" >&2; exit 1; }

results=$build/results/sky130hd/gridos_counter/base
logs=$build/logs/sky130hd/gridos_counter/base
reports=$build/reports/sky130hd/gridos_counter/base
for file in "$results/6_final.odb" "$results/6_final.gds" "$logs/5_2_route.json"; do
    [ -s "$file" ] || { echo "Error: the flow left no $file" >&2; exit 1; }
done
[ -f "$reports/5_route_drc.rpt" ] || { echo "Error: the flow left no $reports/5_route_drc.rpt" >&2; exit 1; }

# violations after detailed routing
violations=$(python3 -c '
import json, sys
value = json.load(open(sys.argv[1])).get("detailedroute__route__drc_errors")
if not isinstance(value, int):
    sys.exit("Error: no detailedroute__route__drc_errors in " + sys.argv[1])
print(value)' "$logs/5_2_route.json")
reported=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
[ "$violations" -eq "$reported" ] || { echo "Error: the route metrics give $violations violations and its report $reported" >&2; exit 1; }

# timing at the slow and fast corners
mkdir -p "$build/timing"
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
COUNTER_RESULTS=$results COUNTER_TIMING=$build/timing COUNTER_SDC=$root/flow/constraint.sdc \
SLOW_LIB_FILES=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib FAST_LIB_FILES=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib \
    openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$build/timing/timing.log" 2>&1 \
    || { tail -n 20 "$build/timing/timing.log"; echo "Error: timing stopped; see $build/timing/timing.log" >&2; exit 1; }
figures=$(grep -E '^(setup|hold)_slack_[a-z_]*ns = -?[0-9.]+$' "$build/timing/timing.log" || true)
for name in setup_slack_ns hold_slack_ns; do
    grep -q "^$name = " <<< "$figures" || { echo "Error: timing printed no $name; see $build/timing/timing.log" >&2; exit 1; }
done

echo "violations = $violations"
echo "$figures"
