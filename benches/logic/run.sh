#!/usr/bin/env bash
# Controller logic bench

set -u -o pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
rtl=$root/rtl/junctionref_cal.sv
benches=$root/benches/logic
start=$(date +%s)

fail() {
    echo "logic: error: $*" >&2
    exit 1
}

# Take one figure line from a log, exactly once
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+$" "$log")
    [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || fail "no single '$name' verdict in $log"
    printf '%s\n' "$lines"
}

for tool in verilator iverilog vvp; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
mkdir -p "$work" || fail "cannot create $work"
rm -rf "$work/verilator" "$work/random_start" "$work/icarus"
mkdir -p "$work/icarus"

# Build the self-checking bench
echo "logic: building the Verilator bench in $work/verilator"
verilator --binary --timing -j 2 --timescale 1ns/1ps -Wno-ZERODLY \
    --Mdir "$work/verilator" --top-module tb_junctionref_cal -o tb \
    "$rtl" "$benches/amplifier_model.sv" "$benches/tb_junctionref_cal.sv" \
    > "$work/verilator_build.log" 2>&1 \
    || { tail -n 30 "$work/verilator_build.log" >&2; fail "Verilator build failed, see $work/verilator_build.log"; }
if grep -q -e '-march=native' "$work/verilator_build.log"; then
    fail "-march=native reached the compiler, see $work/verilator_build.log"
fi

# Run it, passing progress through and keeping the figures for the end
echo "logic: running the bench"
"$work/verilator/tb" 2>&1 | tee "$work/bench.log" | grep --line-buffered -v -E '^(cases|failures) = '
[ "${PIPESTATUS[0]}" -eq 0 ] || fail "bench run failed, see $work/bench.log"
cases=$(figure cases "$work/bench.log") || exit 1
failures=$(figure failures "$work/bench.log") || exit 1

# Build the random-start bench
# Every flop starts from a seeded random value, which the ngspice d_cosim
# runs cannot do, because their Verilator shim passes no plusargs to the model.
echo "logic: building the random-start bench in $work/random_start"
verilator --binary --timing -j 2 --timescale 1ns/1ps -Wno-ZERODLY --x-initial unique --x-assign unique \
    --Mdir "$work/random_start" --top-module tb_random_start -o tb \
    "$rtl" "$benches/amplifier_model.sv" "$benches/tb_random_start.sv" \
    > "$work/random_start_build.log" 2>&1 \
    || { tail -n 30 "$work/random_start_build.log" >&2; fail "Verilator build failed, see $work/random_start_build.log"; }
if grep -q -e '-march=native' "$work/random_start_build.log"; then
    fail "-march=native reached the compiler, see $work/random_start_build.log"
fi

# Run it once for each seed and add its cases and failures
random_cases=0
random_failures=0
for seed in 1 2 3 4 5 6 7 8; do
    echo "logic: random start, seed $seed"
    log=$work/random_start_$seed.log
    "$work/random_start/tb" +verilator+rand+reset+2 +verilator+seed+$seed 2>&1 | tee "$log" \
        | grep --line-buffered -v -E '^random_start_failures = '
    [ "${PIPESTATUS[0]}" -eq 0 ] || fail "random-start run failed, see $log"
    line=$(figure random_start_failures "$log") || exit 1
    random_failures=$(( random_failures + ${line##* } ))
    random_cases=$(( random_cases + 1 ))
done
cases="cases = $(( ${cases##* } + random_cases ))"
failures="failures = $(( ${failures##* } + random_failures ))"

# Build and run the reset test
echo "logic: running the Icarus reset test"
iverilog -g2012 -o "$work/icarus/reset_test.vvp" "$rtl" "$benches/reset_test.sv" \
    > "$work/icarus_build.log" 2>&1 \
    || { cat "$work/icarus_build.log" >&2; fail "Icarus build failed"; }
vvp -n "$work/icarus/reset_test.vvp" 2>&1 | tee "$work/reset_test.log" | grep --line-buffered -v -E '^unknown_outputs = '
[ "${PIPESTATUS[0]}" -eq 0 ] || fail "reset test failed, see $work/reset_test.log"
unknown=$(figure unknown_outputs "$work/reset_test.log") || exit 1

echo "logic: finished in $(( $(date +%s) - start )) s"
echo "$cases"
echo "$failures"
echo "$unknown"
