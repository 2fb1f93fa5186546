#!/usr/bin/env bash
# Wake-up sequencer benches in Icarus
set -euo pipefail

dir=${SIGNOFF_DIR:-build/sequencer}
rtl=rtl/wake_sequencer.sv

# Check the tools
for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null; then
        echo "error: $tool not found" >&2
        exit 1
    fi
done
iverilog -V 2>&1 | sed -n 1p

mkdir -p "$dir"
rm -f "$dir/failures" "$dir/unknown_outputs"

# Compile, run and read one figure
# The bench's own figure line is held back from the progress, so that the
# figure reaches the output exactly once, at the end.
run_bench() {
    local top=$1 bench=$2 figure=$3
    local log=$dir/$top.log
    local lines value

    echo "compiling $bench"
    if ! iverilog -g2012 -Wall -o "$dir/$top.vvp" -s "$top" "$rtl" "$bench" >"$dir/$top.compile.log" 2>&1; then
        cat "$dir/$top.compile.log" >&2
        echo "error: $bench does not compile" >&2
        return 1
    fi

    echo "running $top"
    if ! vvp -n "$dir/$top.vvp" >"$log" 2>&1; then
        grep -v "^$figure = " "$log" || true
        echo "error: $top stopped with an error" >&2
        return 1
    fi
    grep -v "^$figure = " "$log" || true

    lines=$(grep -c "^$figure = " "$log" || true)
    if [ "$lines" != 1 ]; then
        echo "error: $top printed $lines lines of $figure, expected one" >&2
        return 1
    fi
    value=$(sed -n "s/^$figure = \([0-9][0-9]*\)$/\1/p" "$log")
    if [ -z "$value" ]; then
        echo "error: $top printed an unreadable $figure line" >&2
        return 1
    fi
    printf '%s\n' "$value" >"$dir/$figure"
}

run_bench wake_sequencer_tb benches/wake_sequencer_tb.sv failures
run_bench wake_sequencer_reset benches/wake_sequencer_reset.sv unknown_outputs

# Print the figures
echo "failures = $(cat "$dir/failures")"
echo "unknown_outputs = $(cat "$dir/unknown_outputs")"
