#!/usr/bin/env bash
# Sequencer testbench in Icarus, run in $SIGNOFF_DIR
set -euo pipefail
root=$(pwd)
cd "${SIGNOFF_DIR:?}"

iverilog -g2012 -Wall -Wno-timescale -o seq.vvp "$root/rtl/sultrio_seq.sv" "$root/tb/sultrio_seq_tb.sv"
vvp -n seq.vvp > seq.log
cat seq.log

# a run that stops short prints no figures
grep -Eq '^failures = [0-9]+$' seq.log
grep -Eq '^unknown_outputs = [0-9]+$' seq.log
