#!/usr/bin/env bash
# ==============================================================================
# run_gates.sh -- timed gate-level run of the routed sequencer
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-$root/build/gates}
mkdir -p "$out"
out=$(cd "$out" && pwd)
results=$root/build/flow/results/sky130hd/mobilekey_sequencer/base
rtl=$root/rtl/mobilekey_sequencer.sv
bench=$root/benches/logic/mobilekey_gate_glitch.sv
corners=(slow fast)

fail() {
    echo "run_gates.sh: $*" >&2
    exit 1
}

need() {
    command -v "$1" > /dev/null || fail "$1 is not installed"
}

milliseconds() {
    echo "$(( $(date +%s%N) / 1000000 ))"
}

# A figure that is missing or not a count stops the run
figure() {
    local value
    value=$(sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$1")
    [ -n "$value" ] || fail "no $2 in $1"
    echo "$value"
}

begin=$(milliseconds)

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

for tool in sta iverilog vvp timeout; do
    need "$tool"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for file in "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$results/6_final.v" \
            "$results/6_final.spef" "$root/flow/config.mk" "$root/flow/constraint.sdc"; do
    [ -s "$file" ] || fail "$file is missing"
done
[ "$results/6_final.v" -nt "$rtl" ] \
    || echo "run_gates.sh: note that the routed netlist is older than $rtl"

# The flow may be run again while this runs, so the netlist and its
# parasitics are taken together into the work folder
cp "$results/6_final.v" "$out/mobilekey_sequencer_routed.v"
cp "$results/6_final.spef" "$out/mobilekey_sequencer_routed.spef"
sed 's/^module mobilekey_sequencer /module mobilekey_sequencer_rtl /' "$rtl" > "$out/mobilekey_sequencer_rtl.sv"
grep -q "^module mobilekey_sequencer_rtl " "$out/mobilekey_sequencer_rtl.sv" \
    || fail "no module mobilekey_sequencer in $rtl"

# Corner libraries as the flow configuration names them
library_of() {
    local name
    name=$(sed -n "s/^export $1 *= *.*\/\(sky130_fd_sc_hd__[A-Za-z0-9_]*\.lib\) *\$/\1/p" "$root/flow/config.mk")
    [ -n "$name" ] && [ -s "$liberty/$name" ] || fail "no $1 library in flow/config.mk"
    echo "$liberty/$name"
}

# ------------------------------------------------------------------------------
# SDF from OpenSTA
# ------------------------------------------------------------------------------

# The derates of the SDC are set back to 1 so that the SDF holds the corner's
# own delays. The typical field is written because Icarus reads it, and an
# SDF with only minimum and maximum annotates zero delays without a warning.
for corner in "${corners[@]}"; do
    mkdir -p "$out/$corner"
    library=$(library_of "$(echo "$corner" | tr a-z A-Z)_LIB_FILES")
    cat > "$out/$corner/write_sdf.tcl" <<EOF
read_liberty $library
read_verilog $out/mobilekey_sequencer_routed.v
link_design mobilekey_sequencer
read_sdc $root/flow/constraint.sdc
set_timing_derate -early 1.0
set_timing_derate -late  1.0
set_propagated_clock [all_clocks]
read_spef $out/mobilekey_sequencer_routed.spef
report_parasitic_annotation
write_sdf -divider / -include_typ -digits 4 -no_timestamp $out/$corner/mobilekey_sequencer.sdf
EOF
    rm -f "$out/$corner/mobilekey_sequencer.sdf"
    timeout 300 sta -exit -no_splash "$out/$corner/write_sdf.tcl" > "$out/$corner/sta.log" 2>&1 \
        || fail "OpenSTA failed at the $corner corner, see $out/$corner/sta.log"
    if grep -Eq "^(Error|\[?ERROR)" "$out/$corner/sta.log"; then
        fail "OpenSTA reported an error at the $corner corner, see $out/$corner/sta.log"
    fi
    [ -s "$out/$corner/mobilekey_sequencer.sdf" ] || fail "OpenSTA wrote no SDF at the $corner corner"
    echo "$corner corner: SDF written with $(basename "$library")"
done

# ------------------------------------------------------------------------------
# Icarus with the kit's timing models
# ------------------------------------------------------------------------------

# The kit's file holds one cell whose timing view does not elaborate, so the
# bench is named as the only root
iverilog -g2012 -gspecify -ginterconnect -s mobilekey_gate_glitch -o "$out/gate_glitch.vvp" \
    "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$out/mobilekey_sequencer_routed.v" \
    "$out/mobilekey_sequencer_rtl.sv" "$bench" > "$out/build.log" 2>&1 \
    || { cat "$out/build.log" >&2; fail "the bench did not build, see $out/build.log"; }

status=0
for corner in "${corners[@]}"; do
    sdf=$out/$corner/mobilekey_sequencer.sdf
    log=$out/$corner/sim.log
    run_status=0
    timeout 600 vvp -n "$out/gate_glitch.vvp" -sdf-warn "+sdf=$sdf" "+corner=$corner" > "$log" 2>&1 \
        || run_status=$?
    grep -v "^SDF \|finish called" "$log" || true
    [ "$run_status" -eq 0 ] || fail "the $corner run ended with status $run_status, see $log"
    grep -q "^\$finish\|finish called" "$log" || fail "the $corner run did not finish, see $log"

    # Icarus may drop only the timing checks, and the header's voltage and
    # temperature, which OpenSTA writes with no typical value
    rejected=$(grep "^SDF \(ERROR\|WARNING\)" "$log" | grep -v "TIMINGCHECK not supported" \
        | while IFS= read -r message; do
            line=$(echo "$message" | sed -n 's/^SDF [A-Z]*: [^:]*:\([0-9]*\): Chosen value not defined\.$/\1/p')
            if [ -n "$line" ] && sed -n "${line}p" "$sdf" | grep -Eq "^ *\((VOLTAGE|TEMPERATURE) "; then
                continue
            fi
            echo "$message"
        done)
    if [ -n "$rejected" ]; then
        echo "$rejected" | head -20 >&2
        fail "Icarus did not take the whole SDF at the $corner corner"
    fi
    arcs=$(grep -c "(IOPATH" "$sdf" || true)
    instances=$(grep -c "^ *sky130_fd_sc_hd__[a-z0-9_]* " "$out/mobilekey_sequencer_routed.v" || true)
    annotated=$(awk '/\(CELLTYPE/ {top = /"mobilekey_sequencer"/} /\(INSTANCE/ {cell = $0}
                     /\(IOPATH/ && !top && !(cell in seen) {seen[cell]; count++} END {print count + 0}' "$sdf")
    wires=$(grep -c "(INTERCONNECT" "$sdf" || true)
    echo "$corner corner: SDF annotated $annotated of $instances cells ($arcs cell arcs) and $wires wires"

    glitches=$(figure "$log" glitches)
    mismatches=$(figure "$log" mismatches)
    output_mismatches=$(figure "$log" output_mismatches)
    echo "$corner corner: glitches = $glitches"
    echo "$corner corner: mismatches = $mismatches"
    echo "$corner corner: output_mismatches = $output_mismatches"
    [ "$glitches" -eq 0 ] && [ "$mismatches" -eq 0 ] && [ "$output_mismatches" -eq 0 ] || status=1
done

echo "gate-level run wall time: $(( $(milliseconds) - begin )) ms"
[ "$status" -eq 0 ] || fail "glitches or mismatches on the routed netlist"
