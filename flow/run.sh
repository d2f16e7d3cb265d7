#!/bin/bash
# usage: flow/run.sh [RUN_DIR]   (default $SIGNOFF_DIR)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-${SIGNOFF_DIR:-}}
if [ -z "$run" ]; then
    echo "usage: flow/run.sh RUN_DIR" >&2
    exit 2
fi
mkdir -p "$run"
run=$(cd "$run" && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$run/results/ihp-sg13g2/cacsync_seq/base
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run/figures.txt"

# place and route
if ! make -C "$run" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$run" > "$run/flow.log" 2>&1; then
    tail -n 30 "$run/flow.log" >&2
    echo "flow failed, see $run/flow.log" >&2
    exit 1
fi

# final timing and violations
if ! RESULTS=$results LOGS=$run/logs/ihp-sg13g2/cacsync_seq/base SDC=$root/flow/cacsync_seq.sdc \
        SLOW_LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
        FAST_LIB=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
        FIGURES=$run/figures.txt \
        openroad -no_init -exit "$root/flow/report.tcl" > "$run/report.log" 2>&1; then
    tail -n 20 "$run/report.log" >&2
    echo "final timing failed, see $run/report.log" >&2
    exit 1
fi

for name in route_violations setup_slack_ns hold_slack_ns recovery_slack_ns removal_slack_ns; do
    if ! grep -Eq "^$name = -?[0-9]+(\.[0-9]+)?$" "$run/figures.txt"; then
        echo "no figure $name in $run/figures.txt" >&2
        exit 1
    fi
done
cat "$run/figures.txt"
