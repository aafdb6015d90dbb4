# Control logic flow settings

export DESIGN_NAME = spradel_ctrl
export DESIGN_NICKNAME = spradel_ctrl
export PLATFORM = sky130hd

# Place the netlist that the transistor benches simulate
export VERILOG_FILES = $(CTRL_ROOT)/rtl/spradel_ctrl.sv
export SYNTH_NETLIST_FILES = $(CTRL_ROOT)/build/netlist/spradel_ctrl.v
export SDC_FILE = $(CTRL_ROOT)/flow/spradel_ctrl.sdc
export CTRL_SDC = $(SDC_FILE)

# Repair at the slow and fast corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_ROOT)/flow/post_cts.tcl

# Floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5
