#!/bin/sh
# =============================================================================
# run.sh                    Maglo logic top through the stock flow
# =============================================================================
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="${SIGNOFF_DIR:-$root/build/flow}/orfs"
design="$work/results/ihp-sg13g2/maglo_ctrl/base"
reports="$work/reports/ihp-sg13g2/maglo_ctrl/base"
logs="$work/logs/ihp-sg13g2/maglo_ctrl/base"

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

flow() {
    make -C "$FLOW_HOME" --no-print-directory \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES="${NUM_CORES:-2}" \
        "$@"
}

# Tools
for tool in make yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME holds no flow"

# Flow
# Every run starts from an empty work folder, because the flow's make does
# not see changes to its own configuration.
rm -rf "$work"
mkdir -p "$work"
flow finish > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; fail "flow failed"; }

# Slack at each corner
for corner in slow fast; do
    variable="$(echo "$corner" | tr a-z A-Z)_LIB_FILES"
    liberty=$(flow -s "print-$variable" | sed -n "s/^$variable: *//p")
    [ -n "$liberty" ] || fail "the flow names no $variable"
    FLOW_RESULTS="$design" FLOW_LIBERTY="$liberty" \
        openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1 \
        || { tail -n 20 "$work/slack_$corner.log" >&2; fail "$corner slack failed"; }
done

# Layout
FLOW_RESULTS="$design" \
    openroad -no_init -no_splash -exit "$root/flow/layout.tcl" > "$work/layout.log" 2>&1 \
    || { tail -n 20 "$work/layout.log" >&2; fail "layout check failed"; }

# Figures
# Power is the final report's at 10 MHz, with the flow's default switching
# activity on the inputs, since no simulation feeds it.
python3 "$root/flow/report.py" \
    --slack slow="$work/slack_slow.log" \
    --slack fast="$work/slack_fast.log" \
    --route-report "$reports/5_route_drc.rpt" \
    --route-log "$logs/5_2_route.log" \
    --layout "$work/layout.log" \
    --power "$reports/6_finish.rpt"
