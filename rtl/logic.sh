#!/bin/sh
# =============================================================================
# logic.sh                  logic benches and reset tests in Icarus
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

sequencer="$root/rtl/maglo_seq.sv"
retention="$root/rtl/maglo_ret.sv"
top="$root/rtl/maglo_ctrl.sv"

# simulate BENCH SOURCE..., leaves BENCH.log and copies all but its figures
simulate() {
    bench=$1
    shift
    if ! iverilog -g2012 -Wall -o "$bench.vvp" "$@" "$root/rtl/tb/$bench.sv" > "$bench.compile.log" 2>&1; then
        cat "$bench.compile.log" >&2
        echo "logic.sh: $bench does not compile" >&2
        return 1
    fi
    vvp -n "$bench.vvp" > "$bench.log" 2>&1
    status=$?
    grep -v -E "^(failures|unknown_outputs) = " "$bench.log" >&2
    if [ $status -ne 0 ]; then
        echo "logic.sh: $bench exited with $status" >&2
        return 1
    fi
}

# figure BENCH NAME, the number on the bench's one line 'NAME = N'
figure() {
    found=$(grep -c -E "^$2 = [0-9]+$" "$1.log")
    if [ "$found" -ne 1 ]; then
        echo "logic.sh: $1 printed $found lines '$2 = N'" >&2
        return 1
    fi
    sed -n -E "s/^$2 = ([0-9]+)$/\1/p" "$1.log"
}

# sequencer
simulate maglo_seq_tb "$sequencer" || exit 1
failures=$(figure maglo_seq_tb failures) || exit 1
echo "failures = $failures"

simulate maglo_seq_reset_tb "$sequencer" || exit 1
unknown=$(figure maglo_seq_reset_tb unknown_outputs) || exit 1
echo "unknown_outputs = $unknown"

# retention controller through the logic top
simulate maglo_ret_tb "$sequencer" "$retention" "$top" || exit 1
bench_failures=$(figure maglo_ret_tb failures) || exit 1
bench_unknown=$(figure maglo_ret_tb unknown_outputs) || exit 1

simulate maglo_ctrl_reset_tb "$sequencer" "$retention" "$top" || exit 1
reset_failures=$(figure maglo_ctrl_reset_tb failures) || exit 1
reset_unknown=$(figure maglo_ctrl_reset_tb unknown_outputs) || exit 1

echo "ret_failures = $((bench_failures + bench_unknown + reset_failures + reset_unknown))"
