#!/bin/bash
# Run the logic testbenches
set -u -o pipefail

root=${ROOT:-$(cd "$(dirname "$0")/../.." && pwd)}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
status=0
failures_line=""
unknown_line=""

# Compile and run one bench, keeping its log
run_bench() {
    local name=$1
    echo "compiling $name"
    if ! iverilog -g2012 -Wall -o "$work/$name.vvp" "$root/rtl/achene_logic.sv" \
            "$root/tests/logic/$name.sv"; then
        echo "error: $name did not compile"
        status=1
        return
    fi
    echo "running $name"
    if ! vvp -n "$work/$name.vvp" | tee "$work/$name.log"; then
        echo "error: $name did not run to the end"
        status=1
    fi
}

# Take the single result line of a log
result_line() {
    local log=$1 name=$2
    [ -f "$log" ] || return
    local lines
    lines=$(grep -E "^$name = [0-9]+\$" "$log")
    if [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ]; then
        printf '%s\n' "$lines"
    fi
}

run_bench achene_logic_tb
run_bench reset_tb

failures_line=$(result_line "$work/achene_logic_tb.log" failures)
unknown_line=$(result_line "$work/reset_tb.log" reset_unknown_outputs)
if [ -z "$failures_line" ]; then
    echo "error: achene_logic_tb gave no single failures line"
    status=1
fi
if [ -z "$unknown_line" ]; then
    echo "error: reset_tb gave no single reset_unknown_outputs line"
    status=1
fi

# Print the figures that were produced
[ -n "$failures_line" ] && echo "$failures_line"
[ -n "$unknown_line" ] && echo "$unknown_line"
exit $status
