#!/usr/bin/env bash
# Apurel logic bench

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build=$root/build/logic/bench
sources=("$root/rtl/apurel_seq.sv" "$root/rtl/apurel_logic.sv")
flags=(-Wall -Wno-timescale)

# Select the gate netlist with --gates
# The kit's functional models have no delays, so the cycle checks hold as
# they are. Run make logic first.
if [[ ${1:-} == --gates ]]; then
    models=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    build=$root/build/logic/bench-gates
    sources=("$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$root/build/logic/apurel_logic.v")
    flags=(-Wno-timescale -Wno-portbind -DFUNCTIONAL -DUNIT_DELAY= -I "$models")
    if [[ ! -f $root/build/logic/apurel_logic.v ]]; then
        echo "logic_bench: no gate netlist, run make logic first" >&2
        exit 2
    fi
elif [[ $# -gt 0 ]]; then
    echo "usage: $0 [--gates]" >&2
    exit 2
fi
mkdir -p "$build"

# Pull one "name = integer" figure from a log
figure() {
    local name=$1 log=$2 value
    value=$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log" | tail -n 1)
    if [[ -z $value ]]; then
        echo "logic_bench: no '$name' line in $log" >&2
        exit 2
    fi
    echo "$value"
}

# Compile and run one testbench
run_bench() {
    local name=$1
    echo "logic_bench: compiling $name"
    rm -f "$build/$name.vvp"
    if ! iverilog -g2012 "${flags[@]}" -o "$build/$name.vvp" \
            "${sources[@]}" "$root/tests/logic/$name.sv" > "$build/$name.compile.log" 2>&1; then
        cat "$build/$name.compile.log"
        echo "logic_bench: $name does not compile" >&2
        exit 2
    fi
    if [[ ! -s $build/$name.vvp ]]; then
        echo "logic_bench: $name does not compile" >&2
        exit 2
    fi
    # Show the run as it goes, renaming its own figures so that only the
    # summary below reads as "name = number"
    echo "logic_bench: running $name"
    rm -f "$build/$name.log"
    if ! (cd "$build" && vvp -n "$name.vvp") 2>&1 | tee "$build/$name.log" \
            | sed -u "s/^\(failures\|reset_x_outputs\) = /$name \1: /; s/^/  /"; then
        echo "logic_bench: $name did not run to its end" >&2
        exit 2
    fi
}

run_bench logic_tb
run_bench reset_tb

# Sum the figures of both runs
logic_failures=$(figure failures "$build/logic_tb.log")
reset_failures=$(figure failures "$build/reset_tb.log")
unknowns=$(figure reset_x_outputs "$build/reset_tb.log")
echo "logic_bench: logic_tb failures $logic_failures, reset_tb failures $reset_failures"
echo "failures = $((logic_failures + reset_failures))"
echo "reset_x_outputs = $unknowns"
