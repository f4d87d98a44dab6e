#!/usr/bin/env bash
# rom_ctrl through the stock ORFS flow on ihp-sg13g2, into a work folder of its own
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
[ $# -eq 1 ] || { echo "usage: scripts/flow.sh WORK_DIR"; exit 2; }
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in yosys openroad klayout; do
  command -v $tool >/dev/null || { echo "flow: $tool is not installed"; exit 1; }
done

mkdir -p "$1"
work=$(cd "$1" && pwd)
flow_home=$(cd "$FLOW_HOME" && pwd)
case "$work/" in
  "$flow_home"/*) echo "flow: the work folder must lie outside FLOW_HOME"; exit 2 ;;
esac
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
results=$work/results/ihp-sg13g2/rom_ctrl/base

# stock flow, synthesis to the final report, then the platform's KLayout rules on the merged GDS
# Make runs from the work folder, because the extraction writes a scratch file into the current
# folder. Two other jobs share the machine, so OpenROAD gets three threads.
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
cd "$work"
if ! make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    FLOW_VARIANT=base NUM_CORES=3 finish drc > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "flow: the ORFS flow failed, see $work/flow.log"
  exit 1
fi

# timing of the routed result, one corner per session
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  KOUSA_CORNER=$corner KOUSA_LIB=$liberty KOUSA_RESULTS=$results KOUSA_SDC=$root/flow/constraint.sdc \
    openroad -no_splash -no_init -threads 3 -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 || \
    { tail -n 20 "$work/sta_$corner.log"; echo "flow: timing at the $corner corner failed"; exit 1; }
done

python3 "$root/scripts/flow_report.py" "$work"
