#!/usr/bin/env bash
# ==============================================================================
# run.sh : controller through the stock OpenROAD flow, then its figures
# ==============================================================================
set -Eeuo pipefail

# Steps write to logs, so a failure is reported on the script's own stderr.
exec 3>&2
trap 'echo "flow failed, logs in build/flow" >&3' ERR

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# Every run starts clean, so no figure can come from an older layout.
rm -rf "$work"
mkdir -p "$work"

flow() {
  make --no-print-directory --file="$FLOW_HOME/Makefile" --directory="$work" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 "$@"
}

# ---- Synthesis to GDS --------------------------------------------------------
flow finish > "$work/flow.log" 2>&1

# ---- Figures -----------------------------------------------------------------
# make run hands report.tcl the flow's variables (libraries, SDC, folders).
for report in route slow fast; do
  REPORT=$report FIGURES_FILE="$work/figures_$report.txt" \
    flow run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM="report_$report" \
    > "$work/report_$report.log" 2>&1
done

figures=$(cat "$work/figures_route.txt" "$work/figures_slow.txt" "$work/figures_fast.txt")
echo "$figures"
