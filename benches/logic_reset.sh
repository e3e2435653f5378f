#!/bin/sh
# ------------------------------------------------------------------------------
# logic_reset.sh  Icarus reset test of the control logic
# ------------------------------------------------------------------------------
set -e
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
iverilog -g2012 -o "$out/tb_reset" tests/logic/tb_reset.sv rtl/sar_clock_gate.sv rtl/sar_control.sv
vvp -n "$out/tb_reset" | tee "$out/tb_reset.log"
grep -q '^unknown_outputs = 0$' "$out/tb_reset.log"
