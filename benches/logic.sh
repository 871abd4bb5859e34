#!/bin/sh
set -e
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
iverilog -g2012 -o "$out/reset_tb.vvp" rtl/weiro_ctrl.sv rtl/tb/weiro_ctrl_reset_tb.sv
vvp -n "$out/reset_tb.vvp" > "$out/reset_tb.log"
grep -E '^(unknown_outputs|wake_cycles) = [0-9]+$' "$out/reset_tb.log"
test "$(grep -cE '^(unknown_outputs|wake_cycles) = [0-9]+$' "$out/reset_tb.log")" -eq 2
