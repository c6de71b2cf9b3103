#!/usr/bin/env bash
set -euo pipefail

work=${1:?usage: scripts/flow.sh WORK_FOLDER}
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the folder holding sky130A}"
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root"
      WORK_HOME="$work" NUM_CORES="${NUM_CORES:-$(nproc)}")

# Yosys's abc hangs when TMPDIR is a long path, so every run gets a short one of its own
scratch=$(mktemp -d /tmp/flow.XXXXXX)
trap 'rm -rf "$scratch"' EXIT

# STOCK FLOW
# A fresh start, so that no report is left from an earlier run
rm -rf "$work"/{logs,objects,reports,results}
TMPDIR=$scratch "${orfs[@]}" finish

results=$work/results/sky130hd/pumrange_control/base
reports=$work/reports/sky130hd/pumrange_control/base

# ANTENNAS OF THE FINAL LAYOUT
RESULTS_DIR=$results REPORTS_DIR=$reports openroad -no_init -exit "$root/flow/antenna_report.tcl" \
  > "$reports/antenna_final.log" 2>&1

# TIMING ONE CORNER AT A TIME
for corner in slow fast; do
  liberty=$("${orfs[@]}" -s "print-${corner^^}_LIB_FILES" | sed -n "s/^${corner^^}_LIB_FILES: //p")
  [ -f "$liberty" ] || { echo "flow: no Liberty file for the $corner corner" >&2; exit 1; }
  CORNER_LIBERTY=$liberty RESULTS_DIR=$results PROJECT_ROOT=$root \
    sta -no_splash -exit "$root/flow/corner_timing.tcl" > "$reports/timing_$corner.rpt"
done
