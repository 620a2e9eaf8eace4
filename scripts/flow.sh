#!/usr/bin/env bash
# Kahlift ctrl through the stock OpenROAD flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
cores=${FLOW_CORES:-2}
config=$root/flow/ctrl/config.mk

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the flow, the kit and OpenROAD
[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] ||
    fail "FLOW_HOME does not hold OpenROAD-flow-scripts (FLOW_HOME=${FLOW_HOME:-unset})"
[[ -n "${PDK_ROOT:-}" && -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ]] ||
    fail "no sky130_fd_sc_hd library under PDK_ROOT=${PDK_ROOT:-unset}"
openroad=${OPENROAD_EXE:-$(command -v openroad || true)}
[[ -n "$openroad" && -x "$openroad" ]] || fail "openroad is not installed"

orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES="$cores")

# Start from an empty work folder
[[ "$work" != / && "$work" != "$root" ]] || fail "will not empty $work"
rm -rf "$work"
mkdir -p "$work"

# Run synthesis through the final report
# ORFS writes only under WORK_HOME, so FLOW_HOME stays read-only.
echo "flow: running ORFS on $cores cores, log in $work/flow.log" >&2
start=$SECONDS
if ! "${orfs[@]}" > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    fail "ORFS failed, see $work/flow.log"
fi
echo "flow: ORFS finished in $((SECONDS - start)) s" >&2

# Check that no cell was left off the supplies
if grep -l "ODB-0383" "$work"/logs/sky130hd/ctrl/base/*.log >&2; then
    fail "global_connect skipped a dont_touch cell, so its supply pins are open"
fi

# Time the routed block at each corner alone
results=$work/results/sky130hd/ctrl/base
reports=$work/reports/sky130hd/ctrl/base
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
    [[ -f "$liberty" ]] || fail "no Liberty file for the $corner corner ($liberty)"
    echo "flow: timing the $corner corner with $(basename "$liberty")" >&2
    if ! CTRL_CORNER=$corner CTRL_LIBERTY=$liberty CTRL_RESULTS=$results CTRL_SDC=$root/flow/ctrl/constraint.sdc \
        "$openroad" -no_init -no_splash -exit -threads 1 "$root/flow/ctrl/corner.tcl" \
        > "$reports/corner_$corner.log" 2>&1; then
        tail -n 20 "$reports/corner_$corner.log" >&2
        fail "timing at the $corner corner failed, see $reports/corner_$corner.log"
    fi
    mv "$reports/corner_$corner.log" "$reports/corner_$corner.rpt"
done

# Write the routed netlist with supply pins, fill and tap cells
# 6_final.v leaves out the supplies and every cell without a signal pin, but
# the transistor netlist must hold each cell that the layout holds.
echo "flow: writing the routed netlist with supplies" >&2
if ! CTRL_RESULTS=$results "$openroad" -no_init -no_splash -exit -threads 1 "$root/flow/ctrl/netlist.tcl" \
    > "$work/logs/sky130hd/ctrl/base/6_netlist.log" 2>&1; then
    tail -n 20 "$work/logs/sky130hd/ctrl/base/6_netlist.log" >&2
    fail "writing the netlist with supplies failed"
fi

touch "$work/flow.stamp"
echo "flow: done in $((SECONDS - start)) s" >&2
