#!/usr/bin/env bash
# run_logic

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
build="$root/build/tb"
rtl="${RTL:-$root/rtl/soard_decoder.sv}"
mkdir -p "$build"

# Build and run one bench, keeping its log
run_bench() {
    local name=$1
    echo "run_logic: building $name"
    if ! iverilog -g2012 -Wall -o "$build/$name.vvp" "$rtl" "$root/tb/$name.sv" > "$build/$name.build.log" 2>&1; then
        cat "$build/$name.build.log"
        echo "run_logic: $name did not build"
        exit 1
    fi
    echo "run_logic: running $name"
    if ! vvp -n "$build/$name.vvp" > "$build/$name.log" 2>&1; then
        cat "$build/$name.log"
        echo "run_logic: $name did not run to the end"
        exit 1
    fi
    sed 's/^/  /' "$build/$name.log"
}

# Read one count from a log, failing when it is missing
read_count() {
    local log=$1 key=$2 value
    value=$(sed -n "s/^[a-z_]*: $key = \([0-9][0-9]*\)\$/\1/p" "$log" | tail -n 1)
    if [ -z "$value" ]; then
        echo "run_logic: no '$key' line in $log" >&2
        exit 1
    fi
    echo "$value"
}

echo "run_logic: $(iverilog -V 2>&1 | head -n 1)"
run_bench soard_decoder_tb
run_bench reset_tb

checks=$(read_count "$build/soard_decoder_tb.log" checks) || exit 1
failures=$(read_count "$build/soard_decoder_tb.log" mismatches) || exit 1
before=$(read_count "$build/reset_tb.log" "unknown bits before reset") || exit 1
reset_unknowns=$(read_count "$build/reset_tb.log" unknowns) || exit 1

# Refuse a bench that checked too little to mean anything
if [ "$checks" -lt 2048 ]; then
    echo "run_logic: only $checks checks in soard_decoder_tb"
    exit 1
fi
if [ "$before" -eq 0 ]; then
    echo "run_logic: reset_tb did not start from unknown outputs"
    exit 1
fi

echo "failures = $failures"
echo "reset_unknowns = $reset_unknowns"
