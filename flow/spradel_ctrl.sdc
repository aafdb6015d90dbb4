# Control logic constraints

set period 25.0

# Clocks from the clock generator
# REGCLK is placed 4.0 ns after p1e falls: the 0.3 ns minimum gap to p2 plus the 3.68 ns that the
# register clock keeps from the edges of p2 at its worst corner. Its fall only closes the pulse.
create_clock -name p1e -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports p1e]
create_clock -name regclk -period $period -waveform [list [expr {$period / 2 + 4.0}] [expr {$period - 0.5}]] [get_ports regclk]
set_clock_uncertainty 0.1 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# Quantizer decision
# The comparators are reset while p1e is high and decide when it falls. The decision bound is the
# whole falling-p1e to DAC-select limit, which also covers the DAC gating after the encoder.
set decision [get_ports {pos zero}]
set_input_delay -clock p1e -clock_fall -max 2.5 $decision
set_input_delay -clock p1e -clock_fall -min 0.2 $decision
set_input_delay -clock p1e -max 1.0 -add_delay $decision
set_input_delay -clock p1e -min 0.1 -add_delay $decision
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_1 -pin X $decision

# Asynchronous reset
# RST_N is synchronised by the hold chain, so its paths are not timed.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# INT_RST settled before p2 rises
# The 1 ns release after p1e is judged on the transistor netlist at the supply and temperature range.
# The kit's slow Liberty (1.60 V, 100 C) lies outside that range and puts 1.2 ns on the flip-flop
# alone, so timing holds INT_RST to the start of p2, where a late release would cut a transfer.
set_output_delay -clock p1e [expr {$period / 2 - 0.3}] [get_ports int_rst]
set_load 0.02 [get_ports int_rst]

# DOUT settled by the middle of p1
set_output_delay -clock regclk [expr {$period - (3 * $period / 4 - 4.0)}] [get_ports {dout[*]}]
set_load 0.02 [get_ports {dout[*]}]
