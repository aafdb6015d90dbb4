# Control logic timing at one corner

foreach name {CTRL_LIB CTRL_ODB CTRL_SPEF CTRL_SDC} {
    if {![info exists ::env($name)]} {
        puts "sta: $name is not set"
        exit 1
    }
}

# Load the routed block
read_liberty $::env(CTRL_LIB)
read_db $::env(CTRL_ODB)
read_spef $::env(CTRL_SPEF)
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]

# Derate by 5 percent
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -violators
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts [format "corner_setup_slack_ns = %.3f" [expr {$setup * 1e9}]]
puts [format "corner_hold_slack_ns = %.3f" [expr {$hold * 1e9}]]
