#!/bin/bash
# SAR logic through the stock OpenROAD flow

set -euo pipefail

root=$(pwd)
flow_dir=$root/flow
if [ -n "${SIGNOFF_DIR:-}" ]; then
    run=$SIGNOFF_DIR/flow
else
    run=$root/build/sar_flow
fi

# Start from an empty run folder
rm -rf "$run"
mkdir -p "$run"
cd "$run"
run=$(pwd)
reports=$run/reports/sky130hd/prescaler_cal/base
logs=$run/logs/sky130hd/prescaler_cal/base

# Run the flow to the final report
echo "sar_flow: stock flow on sky130hd in $run"
export PYTHONDONTWRITEBYTECODE=1
TIMEFORMAT='%R %U %S'
if ! { time make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
        WORK_HOME="$run" NUM_CORES=1 finish > flow.log 2>&1 ; } 2> time.txt; then
    tail -n 40 flow.log
    echo "sar_flow: the flow failed, see $run/flow.log"
    exit 1
fi
read -r wall user system < time.txt
echo "sar_flow: flow done in $wall s wall, $(awk -v u="$user" -v s="$system" 'BEGIN {print u + s}') s CPU"

# Read a figure or stop
need() {
    if [ -z "$2" ]; then
        echo "sar_flow: $1 is missing from the flow's reports" >&2
        exit 1
    fi
    echo "$2"
}
for file in "$reports/synth_stat.txt" "$reports/5_route_drc.rpt" "$logs/5_2_route.json" \
            "$logs/5_2_route.log" "$reports/6_corner_slack.rpt"; do
    [ -f "$file" ] || { echo "sar_flow: $file was not written"; exit 1; }
done

# Report the size
cells=$(need "cell count" "$(awk '/ cells$/ {print $1; exit}' "$reports/synth_stat.txt")")
flops=$(awk '/sky130_fd_sc_hd__df/ {n += $1} END {print n + 0}' "$reports/synth_stat.txt")
echo "sar_flow: $cells cells after synthesis, $flops of them flip-flops"

# Count routing violations
drc_listed=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
drc_metric=$(need "detailed route DRC count" \
    "$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' "$logs/5_2_route.json" 2>/dev/null || true)")
if [ "$drc_listed" != "$drc_metric" ]; then
    echo "sar_flow: 5_route_drc.rpt lists $drc_listed violations, the route metrics $drc_metric"
    exit 1
fi
antenna=$(need "antenna check" "$(awk '/ANT-0002/ {n = $(NF - 2)} END {print n}' "$logs/5_2_route.log")")
echo "sar_flow: $drc_listed DRC and $antenna antenna violations after detailed routing"
echo "route_violations = $((drc_listed + antenna))"

# Read the worst slack of each corner, the least over its path groups
for corner in slow fast; do
    for check in max min; do
        slack=$(awk -v block="$corner $check" '
            $1 == "corner" {inside = ($2 " " $3 == block); table = 0; next}
            !inside {next}
            /^-+$/ {table = 1; next}
            table && NF == 0 {inside = 0; next}
            table && $NF !~ /^-?[0-9]+(\.[0-9]+)?$/ {odd = $NF}
            table && (worst == "" || $NF + 0 < worst + 0) {worst = $NF}
            END {print (odd != "" ? odd : worst)}' "$reports/6_corner_slack.rpt")
        slack=$(need "$check slack at $corner" "$slack")
        [[ $slack =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "sar_flow: $check slack at $corner reads '$slack'" >&2; exit 1; }
        if [ "$check" = max ]; then name=setup; else name=hold; fi
        echo "${name}_slack_${corner}_ns = $slack"
    done
done
