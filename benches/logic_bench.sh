#!/bin/sh
# ------------------------------------------------------------------------------
# logic_bench.sh  Control logic around the converter model in Icarus
# ------------------------------------------------------------------------------
set -e
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
rm -f "$out/tb_logic_bench.log"
iverilog -g2012 -o "$out/tb_logic_bench" tests/logic/tb_logic_bench.sv \
    model/sar_adc8_model.sv rtl/sar_clock_gate.sv rtl/sar_control.sv
vvp -n "$out/tb_logic_bench" > "$out/tb_logic_bench.log"
cat "$out/tb_logic_bench.log"
grep -q '^failures = 0$' "$out/tb_logic_bench.log"
