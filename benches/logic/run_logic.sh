#!/bin/bash
set -euo pipefail

models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
build=build/logic

rm -rf "$build"
mkdir -p "$build"

# COMPILE
# The kit's models are read as libraries (-l), so only the cells in use are elaborated.
# Read as plain sources, every cell becomes a root and vvp spends ten seconds on them.
compile() {
    local top=$1
    if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s "$top" -o "$build/$top.vvp" \
        -l "$models/primitives.v" -l "$models/sky130_fd_sc_hd.v" \
        rtl/kagrel_testctl.sv "benches/logic/$top.sv" > "$build/$top.compile.log" 2>&1; then
        cat "$build/$top.compile.log" >&2
        echo "compile of $top failed" >&2
        exit 1
    fi
}

# RUN
# Each bench must end normally and print its figure exactly once.
run() {
    local top=$1 figure=$2
    local status=0
    timeout 120 vvp -n "$build/$top.vvp" > "$build/$top.log" 2>&1 || status=$?
    if [ "$status" -ne 0 ]; then
        cat "$build/$top.log" >&2
        echo "$top ended with status $status" >&2
        exit 1
    fi
    if [ "$(grep -cE "^$figure = [0-9]+$" "$build/$top.log")" -ne 1 ]; then
        cat "$build/$top.log" >&2
        echo "$top did not print one line of $figure" >&2
        exit 1
    fi
    grep -v '\$finish called' "$build/$top.log"
}

compile kagrel_testctl_tb
compile kagrel_testctl_reset_tb
run kagrel_testctl_tb failures
run kagrel_testctl_reset_tb reset_unknowns
