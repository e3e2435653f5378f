#!/bin/sh
# ------------------------------------------------------------------------------
# run.sh  SAR control through the stock OpenROAD flow
# ------------------------------------------------------------------------------
set -e

root=$(pwd)
work="${SIGNOFF_DIR:-build/flow}"
mkdir -p "$work"
work=$(cd "$work" && pwd)

for tool in openroad yosys python3; do
  command -v "$tool" > /dev/null || { echo "ERROR: $tool is not installed"; exit 1; }
done
test -n "$FLOW_HOME" && test -f "$FLOW_HOME/Makefile" || { echo "ERROR: no flow in FLOW_HOME"; exit 1; }

# The comparator's bounds are taken from their rows, so each number is
# written once.
python3 - "$root/signoff/sar_adc8.toml" > "$work/sar_control.sdc" <<'PYTHON'
import sys
import tomllib

with open(sys.argv[1], "rb") as handle:
    rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
print(f"set comparator_decision_ns {float(rows['comparator_decision']['max'])}")
print(f"set comparator_hold_ns     {float(rows['comparator_hold']['min'])}")
PYTHON
cat "$root/flow/sar_control.sdc" >> "$work/sar_control.sdc"

# A fresh run each time, on two threads
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
export FLOW_SDC="$work/sar_control.sdc"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log"
  echo "ERROR: the flow failed, see $work/flow.log"
  exit 1
fi

python3 "$root/flow/figures.py" "$work/reports/sky130hd/sar_control/base" \
    "$work/logs/sky130hd/sar_control/base"
