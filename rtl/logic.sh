#!/bin/sh
# =============================================================================
# logic.sh                  sequencer bench and reset test in Icarus
# =============================================================================
set -u

root=$(pwd)
work=${SIGNOFF_DIR:-}
if [ -z "$work" ] || [ ! -d "$work" ]; then
    echo "logic.sh: SIGNOFF_DIR is not a folder" >&2
    exit 2
fi
for tool in iverilog vvp; do
    command -v $tool > /dev/null || { echo "logic.sh: $tool not found" >&2; exit 2; }
done
cd "$work" || exit 2

# run BENCH FIGURE, prints the one FIGURE line of the bench
run() {
    bench=$1
    figure=$2
    if ! iverilog -g2012 -Wall -o "$bench.vvp" "$root/rtl/maglo_seq.sv" "$root/rtl/tb/$bench.sv" > "$bench.compile.log" 2>&1; then
        cat "$bench.compile.log" >&2
        echo "logic.sh: $bench does not compile" >&2
        return 1
    fi
    vvp -n "$bench.vvp" > "$bench.log" 2>&1
    status=$?
    grep -v "^$figure = " "$bench.log" >&2
    if [ $status -ne 0 ]; then
        echo "logic.sh: $bench exited with $status" >&2
        return 1
    fi
    found=$(grep -c -E "^$figure = [0-9]+$" "$bench.log")
    if [ "$found" -ne 1 ]; then
        echo "logic.sh: $bench printed $found lines '$figure = N'" >&2
        return 1
    fi
    grep -E "^$figure = [0-9]+$" "$bench.log"
}

run maglo_seq_tb failures || exit 1
run maglo_seq_reset_tb unknown_outputs || exit 1
