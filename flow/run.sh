#!/usr/bin/env bash
# Stock flow of sultrio_seq in build/flow, then its derated slack at each corner alone
set -euo pipefail

# variables given to our own make must not reach the flow's
unset MAKEFLAGS MFLAGS MAKELEVEL

root=$(pwd)
work=$root/build/flow
design=sky130hd/sultrio_seq/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# synthesis to the final report, with no GDS streamed
# The flow prints tens of thousands of lines, so they go to a log, whose end is shown on failure.
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    SULTRIO_ROOT="$root" NUM_CORES="${NUM_CORES:-$(nproc)}" \
    "$work/logs/$design/6_report.log" "$work/results/$design/6_final.sdc" > "$work/flow.log" 2>&1; then
    tail -n 60 "$work/flow.log"
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi

for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) liberty=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    RESULTS="$work/results/$design" LIBERTY="$liberty" \
        openroad -exit -no_init "$root/flow/timing.tcl" > "$work/timing_$corner.log"
done

# the figures are read only against the sources that made them
sha256sum rtl/sultrio_seq.sv flow/config.mk flow/sultrio_seq.sdc flow/timing.tcl > "$work/sources.sha256"
echo "flow took $(( $(date +%s) - start )) s"
