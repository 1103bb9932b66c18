#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$run"
run=$(cd "$run" && pwd)

export LACE_ROOT="$root"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"

# abc hangs under a long TMPDIR when TERM is unset, as it can be under signoff
export TMPDIR=/tmp

# with spinning OpenMP threads on a busy machine, global placement took 24 s in place of 1 s
export OMP_WAIT_POLICY=PASSIVE

# the flow's tools write scratch files into the folder they start in, so start them in the run folder
flow_make=(make -f "$FLOW_HOME/Makefile" -C "$run" --no-print-directory
           DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES="$(nproc)")
design_folder=sky130hd/lace_encoder/base

fail() {
    echo "$1" >&2
    exit 1
}

number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'

# flow
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"
start=$SECONDS
if ! "${flow_make[@]}" finish > "$run/flow.log" 2>&1; then
    tail -40 "$run/flow.log" >&2
    fail "the flow failed, see $run/flow.log"
fi
echo "flow finished in $((SECONDS - start)) s"

# slack at each corner
"${flow_make[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=lace_timing \
    > "$run/timing.log" 2>&1 || fail "timing failed, see $run/timing.log"
for corner in slow fast; do
    echo "$corner corner"
    for figure in setup_slack_ns hold_slack_ns; do
        values=$(awk -v key="$corner $figure" '$1 == "figure" && $2 " " $3 == key { print $4 }' "$run/timing.log")
        [[ $(wc -l <<< "$values") -eq 1 && $values =~ $number ]] \
            || fail "no single $figure for the $corner corner in $run/timing.log"
        # a slack this large means the paths went unconstrained
        awk -v value="$values" 'BEGIN { exit !(value > -1000 && value < 1000) }' \
            || fail "$figure at the $corner corner is $values"
        echo "$figure = $values"
    done
done

# detailed routing
route_log="$run/logs/$design_folder/5_2_route.log"
route_json="$run/logs/$design_folder/5_2_route.json"
logged=$(grep -E 'DRT-0199\].*Number of violations = [0-9]+\.' "$route_log" | tail -1 | sed -E 's/.*= ([0-9]+)\./\1/') || true
recorded=$(python3 -c 'import json, sys
value = json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]
assert isinstance(value, int)
print(value)' "$route_json") || fail "no violation count in $route_json"
[[ $logged =~ ^[0-9]+$ ]] || fail "no violation count in $route_log"
[[ $logged == "$recorded" ]] || fail "the route log counts $logged violations and its metrics $recorded"
echo "route_violations = $recorded"

# power at 100 MS/s
LACE_CLOCK_PERIOD_NS=10 LACE_POWER_REPORT="$run/power.txt" \
    "${flow_make[@]}" run RUN_SCRIPT="$root/flow/power.tcl" RUN_LOG_NAME_STEM=lace_power \
    > "$run/power.log" 2>&1 || fail "power failed, see $run/power.log"
watts=$(awk '$1 == "Total" && NF == 6 { print $5 }' "$run/power.txt")
[[ $(wc -l <<< "$watts") -eq 1 && $watts =~ $number ]] || fail "no total power in $run/power.txt"
awk -v watts="$watts" 'BEGIN { printf "power_uw = %.1f\n", watts * 1e6 }'
