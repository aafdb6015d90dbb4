# Control logic synthesis

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/netlist/spradel_ctrl.v

# Keep to plain cells
# Tie, tristate, clock, delay, probe and low-power cells need their own handling in the netlist and
# the flow, so the mapper may not pick them.
set avoid {*lpflow* *probe* *conb* *einv* *ebuf* *clkbuf* *clkinv* *clkdly* *dlygate* *dlymetal*
           *dlxtn* *dlrtn* *sdf* *edf* *fa_* *fah* *ha_* *maj3* *tap* *fill* *decap* *diode*}
set dont_use {}
foreach pattern $avoid {
    lappend dont_use -dont_use $pattern
}

# Elaborate
read_liberty -lib $liberty
read_slang rtl/spradel_ctrl.sv
synth -top spradel_ctrl -flatten

# Map flops and gates
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# Check the mapped design
check -assert
stat -liberty $liberty

# Write the mapped netlist
file mkdir [file dirname $output]
write_verilog -noattr -noexpr -nohex -nodec $output
