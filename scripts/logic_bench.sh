#!/usr/bin/env bash
# Trim search bench and reset test
set -euo pipefail
cd "$(dirname "$0")/.."
work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

for tool in iverilog vvp; do
    if ! command -v "$tool" > /dev/null; then
        echo "logic_bench: $tool is not installed" >&2
        exit 1
    fi
done

# run one testbench and keep its figure line
run() {
    local bench=$1 figure=$2
    shift 2
    echo "logic_bench: compiling $bench"
    iverilog -g2012 -Wall -o "$work/$bench.vvp" "logic/$bench.sv" logic/trim_search.sv
    echo "logic_bench: running $bench"
    if ! vvp -n "$work/$bench.vvp" "$@" > "$work/$bench.log" 2>&1; then
        cat "$work/$bench.log"
        echo "logic_bench: $bench failed" >&2
        exit 1
    fi
    grep -v "^$figure = " "$work/$bench.log" || true
    local lines
    lines=$(grep -cE "^$figure = [0-9]+$" "$work/$bench.log" || true)
    if [ "$lines" != 1 ]; then
        echo "logic_bench: $bench printed $lines lines of $figure" >&2
        exit 1
    fi
    grep -E "^$figure = [0-9]+$" "$work/$bench.log"
}

run trim_search_tb failures +table=tests/cases/trim_table.txt
run trim_search_reset_tb unknown_outputs
