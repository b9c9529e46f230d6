#!/bin/sh
# Logic flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow="make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work"
results=$work/results/asap7/pll_logic/base
reports=$work/reports/asap7/pll_logic/base

# start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"

echo "running the flow in $work"
$flow finish

# Time each corner alone with its own Liberty, the routed netlist, the extracted
# parasitics and the SDC, because the flow reports the worst over its two corners.
for corner in slow:SLOW_LIB_FILES fast:FAST_LIB_FILES typical:TC_NLDM_LIB_FILES; do
  name=${corner%%:*}
  libs=$($flow -s print-${corner#*:} | sed "s/^${corner#*:}: //")
  echo "timing the $name corner"
  CORNER_NAME=$name CORNER_LIB_FILES=$libs FLOW_NETLIST=$results/6_final.v \
    FLOW_SPEF=$results/6_final.spef FLOW_SDC=$root/flow/constraints.sdc \
    sta -no_splash -exit "$root/flow/corner.tcl" > "$reports/corner_$name.rpt" 2>&1
done
echo "flow finished"
