#!/usr/bin/env bash
# Stock OpenROAD flow for dilvox_ctrl, then its figures: run.sh WORK_DIR
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
work_dir=$(mkdir -p "$1" && cd "$1" && pwd)
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work_dir/results/sky130hd/dilvox_ctrl/base
logs=$work_dir/logs/sky130hd/dilvox_ctrl/base

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work_dir" \
    > "$work_dir/flow.log" 2>&1 || { tail -30 "$work_dir/flow.log" >&2; exit 1; }

# routing violations from the detailed router's metrics
violations=$(python3 -c "import json, sys; print(json.load(open(sys.argv[1]))['detailedroute__route__drc_errors'])" \
    "$logs/5_2_route.json")

# each corner in a session of its own, with the derate from the SDC
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95; do
    FLOW_RESULTS=$results CORNER_LIB=$lib_dir/sky130_fd_sc_hd__${corner#*:}.lib \
        openroad -no_splash -exit "$flow_dir/slack.tcl" > "$work_dir/sta_${corner%%:*}.log" 2>&1 \
        || { tail -20 "$work_dir/sta_${corner%%:*}.log" >&2; exit 1; }
done

worst() {
    awk -v name="$1" '$1 == name && $2 == "=" { n++; if (n == 1 || $3 < w) w = $3 }
        END { if (n != 2) exit 1; print w }' "$work_dir/sta_slow.log" "$work_dir/sta_fast.log"
}
setup=$(worst setup_slack_ns) || { echo "setup slack missing at a corner" >&2; exit 1; }
hold=$(worst hold_slack_ns) || { echo "hold slack missing at a corner" >&2; exit 1; }

cp "$results/6_final.v" "$work_dir/dilvox_ctrl.v"
cp "$results/6_final.spef" "$work_dir/dilvox_ctrl.spef"

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
