#!/bin/sh
set -e
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
iverilog -g2012 -o "$out/reset_tb.vvp" rtl/weiro_ctrl.sv rtl/tb/weiro_ctrl_reset_tb.sv
vvp -n "$out/reset_tb.vvp" > "$out/reset_tb.log"
figures='^(unknown_outputs|wake_cycles|reset_wake_failures) = [0-9]+$'
grep -E "$figures" "$out/reset_tb.log"
test "$(grep -cE "$figures" "$out/reset_tb.log")" -eq 3
