#!/bin/sh
# heskim sequencer flow

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# Check the tools and the kit
: "${FLOW_HOME:?flow: FLOW_HOME is not set}"
: "${PDK_ROOT:?flow: PDK_ROOT is not set}"
for tool in make yosys openroad klayout; do
    command -v "$tool" > /dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for view in ss_100C_1v60 ff_n40C_1v95; do
    [ -f "$liberty/sky130_fd_sc_hd__$view.lib" ] || { echo "flow: no $view Liberty in $liberty" >&2; exit 1; }
done

# Run the stock flow from a clean folder
rm -rf "$work"
mkdir -p "$work"
echo "flow: rtl/sequencer.sv through ORFS on sky130hd, log in build/flow/make.log"
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=1 > "$work/make.log" 2>&1; then
    tail -n 20 "$work/make.log" >&2
    echo "flow: the flow failed" >&2
    exit 1
fi

export FLOW_RESULTS="$work/results/sky130hd/sequencer/base"
export FLOW_LOGS="$work/logs/sky130hd/sequencer/base"
export FLOW_SDC="$root/flow/sequencer.sdc"

# Time each corner on its own
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
    name=${corner%%:*}
    view=${corner#*:}
    echo "flow: $name corner, $view"
    FLOW_CORNER=$name FLOW_LIBERTY="$liberty/sky130_fd_sc_hd__$view.lib" \
        openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/slack_$name.log" 2>&1 \
        || { cat "$work/slack_$name.log" >&2; echo "flow: timing failed at the $name corner" >&2; exit 1; }
    figures=$(grep -cE '^(setup|hold)_slack_ns = ' "$work/slack_$name.log" || true)
    [ "$figures" -eq 2 ] || { echo "flow: no slack figures at the $name corner" >&2; exit 1; }
    grep -E '^(setup|hold)_slack_ns = ' "$work/slack_$name.log"
done

# Count violations
openroad -no_init -no_splash -exit "$root/flow/violations.tcl" > "$work/violations.log" 2>&1 \
    || { cat "$work/violations.log" >&2; echo "flow: the violation count failed" >&2; exit 1; }
grep -qE '^violations = [0-9]+$' "$work/violations.log" \
    || { echo "flow: no violation count in build/flow/violations.log" >&2; exit 1; }
grep -E '^(flow: |violations = )' "$work/violations.log"
