#!/usr/bin/env bash
# Control logic place and route
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

# Check the tools and the mapped netlist
for tool in openroad yosys make; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool $tool"; exit 1; }
done
: "${FLOW_HOME:?flow: FLOW_HOME is not set}"
: "${PDK_ROOT:?flow: PDK_ROOT is not set}"
[ -f build/netlist/spradel_ctrl.v ] || { echo "flow: build/netlist/spradel_ctrl.v is missing, run make ctrl"; exit 1; }

work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"
results=$work/results/sky130hd/spradel_ctrl/base
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Run the stock flow
# WORK_HOME keeps every result under build/flow, so nothing is written into FLOW_HOME.
echo "flow: stock OpenROAD flow, sky130hd, in build/flow"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     CTRL_ROOT="$root" NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "flow: the stock flow failed, see build/flow/flow.log"
  exit 1
fi
echo "flow: routed in $(( $(date +%s) - start )) s"

# Count the detailed router violations
metrics=$work/logs/sky130hd/spradel_ctrl/base/5_2_route.json
[ -f "$results/6_final.odb" ] || { echo "flow: no final database"; exit 1; }
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' "$metrics") \
  || { echo "flow: no violation count in $metrics"; exit 1; }

# Time both corners
for corner in slow fast; do
  case $corner in
    slow) lib=$kit_lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  echo "flow: timing at $corner ($(basename "$lib"))"
  CTRL_LIB=$lib CTRL_ODB=$results/6_final.odb CTRL_SPEF=$results/6_final.spef \
    CTRL_SDC=$root/flow/spradel_ctrl.sdc \
    openroad -no_init -no_splash -exit flow/sta.tcl > "$work/sta_$corner.log" 2>&1 \
    || { tail -n 20 "$work/sta_$corner.log"; echo "flow: timing failed at $corner"; exit 1; }
  grep -q '^corner_setup_slack_ns = ' "$work/sta_$corner.log" \
    && grep -q '^corner_hold_slack_ns = ' "$work/sta_$corner.log" \
    || { echo "flow: no slack in build/flow/sta_$corner.log"; exit 1; }
  sed -n 's/^corner_\(setup\|hold\)_slack_ns = /\1 /p' "$work/sta_$corner.log" | sed "s/^/flow: $corner /"
done

# Report the worst of both corners
worst() {
  sed -n "s/^corner_$1_slack_ns = //p" "$work"/sta_slow.log "$work"/sta_fast.log | sort -g | head -n 1
}
setup=$(worst setup)
hold=$(worst hold)
echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
