#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh  offset_sar place and route, then timing
# ------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
work=$(mkdir -p "$work" && cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad sta jq; do
    command -v "$tool" > /dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done

lib_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
slow_lib=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
fast_lib=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------
# Place and route
# ------------------------------------------------------------------
# make runs from the work folder because the final report writes a
# scratch file into the current folder.
cd "$work"
rm -rf results logs reports objects
export PROJECT_ROOT=$root
export NUM_CORES=${NUM_CORES:-2}
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "run.sh: ORFS flow failed, see $work/flow.log" >&2
    exit 1
fi

results=$work/results/ihp-sg13g2/offset_sar/base
logs=$work/logs/ihp-sg13g2/offset_sar/base
for file in "$results/6_final.v" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [[ -s $file ]] || { echo "run.sh: missing $file" >&2; exit 1; }
done

# ------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------
violations=$(jq -e '."detailedroute__route__drc_errors"' "$logs/5_2_route.json") || {
    echo "run.sh: no DRC count in $logs/5_2_route.json" >&2; exit 1; }
[[ $violations =~ ^[0-9]+$ ]] || { echo "run.sh: bad DRC count '$violations'" >&2; exit 1; }

# ------------------------------------------------------------------
# Timing, one corner at a time
# ------------------------------------------------------------------
slack() {
    local corner=$1 lib=$2 log=$work/sta_$1.log value
    if ! NETLIST=$results/6_final.v SPEF=$results/6_final.spef LIBERTY=$lib \
            SDC=$root/flow/constraint.sdc REPORT=$work/sta_$corner.rpt \
            sta -no_splash -exit "$root/flow/sta.tcl" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "run.sh: sta failed at $corner, see $log" >&2
        return 1
    fi
    value=$(sed -n 's/^worst_slack = \([-0-9.eE+]*\)$/\1/p' "$log")
    [[ $(wc -l <<< "$value") -eq 1 && -n $value ]] || {
        echo "run.sh: no worst slack in $log" >&2; return 1; }
    echo "$value"
}

slow=$(slack slow "$slow_lib")
fast=$(slack fast "$fast_lib")

echo "route_violations = $violations"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
