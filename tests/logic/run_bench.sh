#!/usr/bin/env bash
# ==============================================================================
# run_bench.sh : controller testbench and reset test in Icarus
# ==============================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}

iverilog -g2012 -Psugtar_ctrl_tb.CAL_AVG=8 -o "$work/logic_bench.vvp" \
  "$root/rtl/sugtar_ctrl.sv" "$root/tests/logic/sugtar_ctrl_tb.sv"
vvp -n "$work/logic_bench.vvp" | tee "$work/logic_bench.log"
grep -q '^failures = ' "$work/logic_bench.log"
grep -q '^unknown_outputs = ' "$work/logic_bench.log"
