#!/usr/bin/env bash
# Control logic testbench and reset test
set -euo pipefail
cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

command -v iverilog >/dev/null && command -v vvp >/dev/null || { echo "logic: missing iverilog"; exit 1; }
[ -f build/netlist/spradel_ctrl.v ] || { echo "logic: build/netlist/spradel_ctrl.v is missing, run make ctrl"; exit 1; }

# Run one compiled test and take its figure
run() {
  local name=$1 figure=$2
  vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 || { cat "$work/$name.log"; echo "logic: $name failed"; exit 1; }
  grep '^progress' "$work/$name.log" | sed "s/^/$name: /" >&2
  sed -n "s/^$figure = \([0-9][0-9]*\)$/\1/p" "$work/$name.log" | grep . || { echo "logic: no $figure in $name" >&2; exit 1; }
}

# Compare the RTL with the reference model
iverilog -g2012 -o "$work/model.vvp" tb/spradel_ctrl_tb.sv rtl/spradel_ctrl.sv
failures=$(run model failures)

# Check the reset on the RTL and on the mapped cells
iverilog -g2012 -o "$work/reset_rtl.vvp" tb/spradel_ctrl_reset_tb.sv rtl/spradel_ctrl.sv
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -o "$work/reset_gates.vvp" tb/spradel_ctrl_reset_tb.sv \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" build/netlist/spradel_ctrl.v
rtl_unknowns=$(run reset_rtl reset_unknowns)
gate_unknowns=$(run reset_gates reset_unknowns)
echo "reset: $rtl_unknowns unknown in the RTL, $gate_unknowns in the mapped cells"

echo "failures = $failures"
echo "reset_unknowns = $(( rtl_unknowns + gate_unknowns ))"
