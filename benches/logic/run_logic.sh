#!/usr/bin/env bash
# ==============================================================================
# run_logic.sh -- build and run the sequencer logic benches
# ==============================================================================

set -euo pipefail

usage="usage: run_logic.sh reset|bench|all [OUT] | compare OUT REVISION"
part=${1:?$usage}
out=${2:-${SIGNOFF_DIR:?$usage}}
root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=$root/rtl/mobilekey_sequencer.sv
benches=$root/benches/logic

need() {
    command -v "$1" > /dev/null || { echo "run_logic.sh: $1 is not installed" >&2; exit 1; }
}

# Runs a step into its log, and shows the log whether it passes or not
run() {
    local log=$1
    shift
    local status=0
    "$@" > "$log" 2>&1 || status=$?
    cat "$log"
    if [ "$status" -ne 0 ]; then
        echo "run_logic.sh: $* ended with status $status" >&2
        exit 1
    fi
}

# A figure that is missing or not a count stops the run
figure() {
    grep -Eq "^$2 = [0-9]+\$" "$1" || { echo "run_logic.sh: no $2 in $1" >&2; exit 1; }
}

seconds() {
    echo "$(( $(date +%s%N) / 1000000 ))"
}

# ------------------------------------------------------------------------------
# Icarus reset test
# ------------------------------------------------------------------------------

reset_test() {
    need iverilog
    need vvp
    mkdir -p "$out/reset"
    local begin
    begin=$(seconds)
    run "$out/reset/build.log" iverilog -g2012 -Wall -o "$out/reset/reset_test.vvp" "$rtl" \
        "$benches/mobilekey_reset_test.sv"
    run "$out/reset/reset_test.log" vvp -n "$out/reset/reset_test.vvp"
    figure "$out/reset/reset_test.log" reset_unknowns
    echo "reset test wall time: $(( $(seconds) - begin )) ms"
}

# ------------------------------------------------------------------------------
# Verilator bench against the reference model
# ------------------------------------------------------------------------------

logic_bench() {
    need verilator
    mkdir -p "$out/bench"
    local begin
    begin=$(seconds)
    run "$out/bench/build.log" verilator --cc --exe --build -j 1 -Wall \
        --top-module mobilekey_sequencer -Mdir "$out/bench" -o mobilekey_logic_bench \
        -CFLAGS "-std=c++17 -O1" "$rtl" "$benches/mobilekey_logic_bench.cpp"
    local built
    built=$(seconds)
    run "$out/bench/bench.log" "$out/bench/mobilekey_logic_bench"
    figure "$out/bench/bench.log" bench_checks
    figure "$out/bench/bench.log" bench_failures
    figure "$out/bench/bench.log" logic_read_after_wake_checks
    echo "logic bench wall time: $(( built - begin )) ms to build, $(( $(seconds) - built )) ms to run"
}

# ------------------------------------------------------------------------------
# Revision 2 against the present sequencer, SCRAMBLE tied to 0
# ------------------------------------------------------------------------------

compare() {
    local revision=${1:?$usage}
    need git
    need iverilog
    need vvp
    mkdir -p "$out/compare"
    git -C "$root" show "$revision:rtl/mobilekey_sequencer.sv" \
        | sed 's/^module mobilekey_sequencer /module mobilekey_sequencer_base /' \
        > "$out/compare/mobilekey_sequencer_base.sv"
    grep -q "^module mobilekey_sequencer_base " "$out/compare/mobilekey_sequencer_base.sv" \
        || { echo "run_logic.sh: no sequencer at $revision" >&2; exit 1; }
    run "$out/compare/build.log" iverilog -g2012 -o "$out/compare/compare.vvp" \
        "$out/compare/mobilekey_sequencer_base.sv" "$rtl" "$benches/mobilekey_revision_compare.sv"
    run "$out/compare/compare.log" vvp -n "$out/compare/compare.vvp"
    grep -q " 0 mismatches" "$out/compare/compare.log" \
        || { echo "run_logic.sh: the comparison did not finish clean" >&2; exit 1; }
}

case $part in
    reset)   reset_test ;;
    bench)   logic_bench ;;
    all)     reset_test; logic_bench ;;
    compare) compare "${3:-}" ;;
    *)       echo "$usage" >&2; exit 1 ;;
esac
