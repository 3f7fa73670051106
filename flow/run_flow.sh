#!/usr/bin/env bash
# run_flow

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
work="${FLOW_WORK:-$root/build/flow}"
mkdir -p "$work" && work=$(cd "$work" && pwd)
lib_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
design=sky130hd/soard_decoder/base
results="$work/results/$design"
logs="$work/logs/$design"

# Start from a clean work folder
# ORFS decides what to rebuild from file dates alone, so a stale result from an earlier constraint set would pass unseen.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"

# Run the stock flow on two cores
echo "run_flow: ORFS from $flow_home, log in $work/orfs.log"
start=$(date +%s)
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" SOARD_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES=2 > "$work/orfs.log" 2>&1; then
    tail -n 40 "$work/orfs.log"
    echo "run_flow: the flow failed"
    exit 1
fi
echo "run_flow: flow done in $(( $(date +%s) - start )) s"
for file in 6_final.odb 6_final.spef; do
    if [ ! -s "$results/$file" ]; then
        echo "run_flow: $results/$file was not written"
        exit 1
    fi
done

# Report the block's size
python3 - "$logs/6_report.json" <<'PYTHON' || exit 1
import json, sys
metrics = json.load(open(sys.argv[1]))
count = metrics["finish__design__instance__count__stdcell"]
area = metrics["finish__design__instance__area__stdcell"]
print(f"run_flow: {count} cells, {area:.1f} um2 of cells (taps and buffers included, fill left out)")
PYTHON

# Time one corner and print its worst slack
time_corner() {
    local name=$1 lib=$2 log="$work/sta_$1.log"
    echo "run_flow: OpenSTA at the $name corner ($lib)" >&2
    if ! SOARD_LIB="$lib_dir/sky130_fd_sc_hd__$lib.lib" SOARD_ODB="$results/6_final.odb" \
            SOARD_SPEF="$results/6_final.spef" SOARD_SDC="$root/flow/constraint.sdc" \
            openroad -exit -no_init -threads 2 "$root/flow/sta.tcl" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "run_flow: OpenSTA failed at the $name corner" >&2
        return 1
    fi
    local setup hold
    setup=$(sed -n 's/^sta: setup slack \(-\{0,1\}[0-9.]*\) ns$/\1/p' "$log")
    hold=$(sed -n 's/^sta: hold slack \(-\{0,1\}[0-9.]*\) ns$/\1/p' "$log")
    if [ -z "$setup" ] || [ -z "$hold" ]; then
        echo "run_flow: no slack in $log" >&2
        return 1
    fi
    echo "run_flow: $name setup slack $setup ns, hold slack $hold ns" >&2
    awk -v a="$setup" -v b="$hold" 'BEGIN { printf "%.4f\n", (a < b) ? a : b }'
}

slow=$(time_corner slow ss_100C_1v60) || exit 1
fast=$(time_corner fast ff_n40C_1v95) || exit 1

# Count the routing violations
counts=$(cd "$root" && python3 -m soard.flowreport "$logs/5_2_route.json" "$work/sta_slow.log" "$work/sta_fast.log") || exit 1
violations=$(echo "$counts" | sed -n 's/^violations = \([0-9][0-9]*\)$/\1/p')
if [ -z "$violations" ]; then
    echo "run_flow: no violation count"
    exit 1
fi
echo "$counts" | grep -v '^violations ='
echo "run_flow: done in $(( $(date +%s) - start )) s"

echo "slow_slack_ns = $slow"
echo "fast_slack_ns = $fast"
echo "violations = $violations"
