#!/usr/bin/env bash
# run_logic

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
build="$root/build/tb"
rtl="${RTL:-$root/rtl/soard_decoder.sv}"
sequence="${SEQUENCE:-$root/rtl/soard_sequence.txt}"
mkdir -p "$build"

# Build and run one bench, keeping its log
# The table include is taken from the folder of the RTL under test, which can be a patched copy.
run_bench() {
    local name=$1
    echo "run_logic: building $name"
    if ! iverilog -g2012 -Wall -I "$(dirname "$rtl")" -o "$build/$name.vvp" "$rtl" "$root/tb/$name.sv" \
            > "$build/$name.build.log" 2>&1; then
        cat "$build/$name.build.log"
        echo "run_logic: $name did not build"
        exit 1
    fi
    echo "run_logic: running $name"
    if ! vvp -n "$build/$name.vvp" "+sequence=$sequence" > "$build/$name.log" 2>&1; then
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
echo "run_logic: RTL $rtl, order file $sequence"
run_bench soard_decoder_tb
run_bench reset_tb

tb="$build/soard_decoder_tb.log"
checks=$(read_count "$tb" checks) || exit 1
checks_low=$(read_count "$tb" "checks with seq low") || exit 1
checks_high=$(read_count "$tb" "checks with seq high") || exit 1
steps=$(read_count "$tb" "thermometer steps") || exit 1
toggles=$(read_count "$tb" "seq toggles") || exit 1
mismatches=$(read_count "$tb" mismatches) || exit 1
before_low=$(read_count "$build/reset_tb.log" "unknown bits before reset with seq low") || exit 1
before_high=$(read_count "$build/reset_tb.log" "unknown bits before reset with seq high") || exit 1
reset_unknowns=$(read_count "$build/reset_tb.log" unknowns) || exit 1
set_bits=$(read_count "$build/reset_tb.log" "set bits") || exit 1

# Refuse a bench that checked too little to mean anything
# Each mode walks 2048 codes, and the SEQ-high walks take 31 steps up and 31 down.
if [ "$checks_low" -lt 2048 ] || [ "$checks_high" -lt 2048 ]; then
    echo "run_logic: only $checks_low checks with SEQ low and $checks_high with SEQ high in soard_decoder_tb"
    exit 1
fi
if [ "$steps" -lt 62 ] || [ "$toggles" -lt 2048 ]; then
    echo "run_logic: only $steps thermometer steps and $toggles SEQ toggles in soard_decoder_tb"
    exit 1
fi
if [ "$before_low" -eq 0 ] || [ "$before_high" -eq 0 ]; then
    echo "run_logic: reset_tb did not start from unknown outputs"
    exit 1
fi

# Count a bit left set after reset as a failure, since code 0 sets none in either mode
failures=$(( mismatches + set_bits ))
echo "run_logic: $checks checks ($checks_low with SEQ low, $checks_high with SEQ high), $mismatches mismatches, $set_bits bits set after reset"
echo "failures = $failures"
echo "reset_unknowns = $reset_unknowns"
