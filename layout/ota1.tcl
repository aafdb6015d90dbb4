# OTA1 layout
source [file join [file dirname [info script]] draw.tcl]
set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
set devices [read_subckt [file join [file dirname [info script]] .. netlist ota1.spice] ota1]

cellname create ota1
load ota1

# Slot order of a matched pair
# Each device takes four slots, and the order shares one centroid and mirrors P onto N.
proc centroid {a b} {
    return [list $a $b $b $a $b $a $a $b]
}

# Terminal of a device, by its place in the instance line
proc terminal {device index} {
    return [lindex [dict get $::devices $device nets] $index]
}

proc size {device key} {
    return [expr {double([magic::spice2float [dict get $::devices $device $key]])}]
}

# Fingers of a device, its m
proc fingers {device} {
    if {![dict exists $::devices $device m]} { error "$device states no fingers (m)" }
    return [expr {int([dict get $::devices $device m])}]
}

# Snap a coordinate to the 5 nm grid
proc on_grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

# Nearest place to a point that keeps a given distance from every point of a list
proc clear_of {x taken distance} {
    for {set step 0} {$step < 400} {incr step} {
        foreach candidate [list [expr {$x + $step * 0.05}] [expr {$x - $step * 0.05}]] {
            set clear 1
            foreach other $taken {
                if {abs($candidate - $other) < $distance} { set clear 0 }
            }
            if {$clear} { return [on_grid $candidate] }
        }
    }
    error "no place near $x clear of $taken"
}

# Core rows from top to bottom: slot order, finger width range, bars top to bottom, gate buses
# The schematic states every core device as its fingers (w per finger, m fingers). The range keeps
# each finger in the model's width bin of the bias replica's device that the row mirrors. Every
# stripe net of a row must have a bar there, and every gate net a bus.
set rows [list \
    tops  {XMPP XMPN XMPN XMPP} {5 7} {VDD TOPP TOPN} {VBP} \
    pcasc [centroid XMCPP XMCPN] {7 100} {TOPP TOPN OUTP OUTN} {VBPC} \
    ncasc [centroid XMCNP XMCNN] {7 100} {OUTP OUTN FOLDP FOLDN} {VBNC} \
    sinks {XMSFP XMSFN XMSFN XMSFP XMSCP XMSCN XMSCN XMSCP XMSCN XMSCP XMSCP XMSCN XMSFN XMSFP XMSFP XMSFN} \
        {7 100} {FOLDP FOLDN VSS} {VBN CONTROL} \
    pair  [centroid XMIP XMIN] {7 100} {FOLDP FOLDN TAIL} {INP INN} \
    tail  {XMT} {5 7} {TAIL VDD} {VBP} \
]
set supplies {VDD VSS}
set wide_nets {VDD VSS TAIL}
set pairs {{TOPP TOPN} {OUTP OUTN} {FOLDP FOLDN} {TAIL}}

# Split every row into fingers and banks
# A bank is one generator instance. Neighbouring slots share a source stripe, and a bank ends
# where the next slot's source is another net. Where source and body are one net, a dummy
# finger with every terminal on that net closes each end of the row.
foreach {row slots range bars buses} $rows {
    set first [lindex $slots 0]
    set model [dict get $devices $first model]
    set w [size $first w]
    set l [size $first l]
    set count [dict create]
    foreach device $slots {
        dict incr count $device
        if {[dict get $devices $device model] ne $model || [size $device w] != $w || [size $device l] != $l
                || [fingers $device] != [fingers $first]} {
            error "row $row mixes sizes or models: $first and $device"
        }
    }
    set k [dict get $count $first]
    dict for {device n} $count {
        if {$n != $k} { error "row $row gives $device $n slots and $first $k" }
    }

    # fingers per device, a multiple of twice the slot count, so each slot holds whole pairs
    lassign $range narrowest widest
    set step [expr {2 * $k}]
    set fingers [fingers $first]
    set finger_w $w
    if {$fingers % $step != 0} { error "row $row: $first has $fingers fingers, not a multiple of $step" }
    if {$w < $narrowest || $w >= $widest} { error "row $row: fingers of $w um are outside $narrowest to $widest um" }
    set slot_fingers [expr {$fingers / $k}]
    set dummies 1
    foreach device [dict keys $count] {
        if {[terminal $device 2] ne [terminal $device 3]} { set dummies 0 }
    }

    set banks {}
    set owner {}
    set stripes {}
    set last_source ""
    foreach device $slots {
        lassign [dict get $devices $device nets] drain gate source body
        if {$stripes ne {} && $source ne $last_source} {
            lappend banks [list $owner $stripes]
            set owner {}
            set stripes {}
        }
        if {$stripes eq {}} { lappend stripes $source }
        for {set i 1} {$i <= $slot_fingers} {incr i} {
            lappend owner $device
            lappend stripes [expr {$i % 2 ? $drain : $source}]
        }
        set last_source $source
    }
    lappend banks [list $owner $stripes]
    if {$dummies} {
        lassign [lindex $banks 0] owner stripes
        lset banks 0 [list [linsert $owner 0 dummy] [linsert $stripes 0 [lindex $stripes 0]]]
        lassign [lindex $banks end] owner stripes
        lset banks end [list [linsert $owner end dummy] [linsert $stripes end [lindex $stripes end]]]
    }
    foreach bank $banks {
        foreach net [lindex $bank 1] {
            if {$net ni $bars} { error "row $row has no bar for $net" }
        }
    }

    # device geometry from the generator, relative to its origin
    set pitch [expr {$l + 0.29}]
    if {[string match *pfet* $model]} {
        array set shape [list low [expr {-$finger_w / 2 - 0.18}] gate [expr {$finger_w / 2 + 0.14}] ring [expr {$finger_w / 2 + 0.655}]]
    } else {
        array set shape [list low [expr {-$finger_w / 2 - 0.155}] gate [expr {$finger_w / 2 + 0.12}] ring [expr {$finger_w / 2 + 0.63}]]
    }
    set length [expr {([llength $banks] - 1) * 1.3}]
    foreach bank $banks {
        set length [expr {$length + [llength [lindex $bank 0]] * $pitch}]
    }
    dict set layout $row [dict create model $model w $finger_w l $l pitch $pitch banks $banks \
        bars $bars buses $buses length $length low $shape(low) high [expr {$shape(low) + $finger_w}] \
        gate $shape(gate) ring $shape(ring) body [terminal $first 3]]
    puts "row $row: $model, [dict size $count] devices of $fingers fingers $finger_w/$l um, [llength $banks] banks, [format %.2f $length] um long"
}

# Rows from the top down, each with the band of its gate buses above its guard ring
set edge 0.0
dict for {row data} $layout {
    set band [expr {max(0.9 * ([llength [dict get $data buses]] + 1), 2.0)}]
    set ring_top [expr {$edge - $band}]
    set y [on_grid [expr {$ring_top - [dict get $data ring]}]]
    dict set layout $row y $y
    set bus_y {}
    set i 0
    foreach net [dict get $data buses] {
        dict set bus_y $net [on_grid [expr {$y + [dict get $data ring] + 0.9 * ($i + 1)}]]
        incr i
    }
    dict set layout $row bus_y $bus_y
    set edge [expr {$y - [dict get $data ring]}]
}
set core_bottom $edge

# Bars on m2 across the stripes, evenly spread over the finger width
dict for {row data} $layout {
    set bars [dict get $data bars]
    set widths {}
    foreach net $bars {
        lappend widths [expr {$net in $wide_nets ? 1.0 : 0.6}]
    }
    set top [expr {[dict get $data y] + [dict get $data high] - 0.1}]
    set bottom [expr {[dict get $data y] + [dict get $data low] + 0.1}]
    set free [expr {$top - $bottom - [tcl::mathop::+ {*}$widths]}]
    set gap [expr {[llength $bars] > 1 ? $free / ([llength $bars] - 1) : 0}]
    if {$gap < 0.3} { error "row $row is too narrow for its bars" }
    set bar_y {}
    foreach net $bars width $widths {
        dict set bar_y $net [list [on_grid [expr {$top - $width / 2}]] $width]
        set top [expr {$top - $width - $gap}]
    }
    dict set layout $row bar_y $bar_y
}

# Width of the core and the supply spines either side
set half 0.0
dict for {row data} $layout {
    set half [expr {max($half, [dict get $data length] / 2 + 0.65)}]
}
set spine_gap 2.5
array set spine [list VSS [on_grid [expr {$half + 2.0}]] VDD [on_grid [expr {$half + 2.0 + $spine_gap}]]]
set pin_x [on_grid [expr {-$spine(VDD) - 3.0}]]
set vbp_x [on_grid [expr {-$spine(VDD) - 1.6}]]

# Banks, stripes and gates
dict for {row data} $layout {
    set y [dict get $data y]
    set pitch [dict get $data pitch]
    set finger_w [dict get $data w]
    set l [dict get $data l]
    set gate_y [expr {$y + [dict get $data gate]}]
    set bar_y [dict get $data bar_y]
    set bus_y [dict get $data bus_y]
    set cursor [expr {-[dict get $data length] / 2}]
    set index 0
    set stubs {}
    set row_left ""
    foreach bank [dict get $data banks] {
        lassign $bank owner stripes
        set nf [llength $owner]
        set cx [on_grid [expr {$cursor + $nf * $pitch / 2}]]
        set cursor [expr {$cursor + $nf * $pitch + 1.3}]
        place ${row}$index [dict get $data model] $cx $y w $finger_w l $l nf $nf guard 1 topc 1 botc 0 viagb 100
        incr index
        set left [expr {$cx - $nf * $pitch / 2}]
        if {$row_left eq ""} { set row_left $left }
        set row_right [expr {$cx + $nf * $pitch / 2}]

        # stripes down to their bars
        set s 0
        foreach net $stripes {
            set x [on_grid [expr {$left + $s * $pitch}]]
            lassign [dict get $bar_y $net] bar width
            if {$width < 0.9} {
                stripe_via $x $bar
            } else {
                stripe_via $x [expr {$bar - 0.25}]
                stripe_via $x [expr {$bar + 0.25}]
            }
            incr s
        }

        # gates of each run of one device joined on m1, dummies tied to their outer stripe
        set f 0
        while {$f < $nf} {
            set device [lindex $owner $f]
            set end $f
            while {$end + 1 < $nf && [lindex $owner [expr {$end + 1}]] eq $device} { incr end }
            set pad [expr {($l - 0.04) / 2}]
            set x1 [expr {$left + ($f + 0.5) * $pitch - $pad}]
            set x2 [expr {$left + ($end + 0.5) * $pitch + $pad}]
            if {$device eq "dummy"} {
                set top [expr {$gate_y + 0.115}]
                set bottom [expr {$y + [dict get $data high] - 0.3}]
                if {$f == 0} {
                    rect m1 [expr {$left - 0.115}] $bottom [expr {$left + 0.4}] $top
                } else {
                    rect m1 [expr {$row_right - 0.4}] $bottom [expr {$row_right + 0.115}] $top
                }
            } else {
                wire m1 0.23 $x1 $gate_y $x2 $gate_y
                set run [expr {$end - $f + 1}]
                set count [expr {max(1, round($run / 6.0))}]
                for {set j 0} {$j < $count} {incr j} {
                    set finger [expr {$f + int(($j + 0.5) * $run / $count)}]
                    set x [on_grid [expr {$left + ($finger + 0.5) * $pitch}]]
                    set net [terminal $device 1]
                    set target [dict get $bus_y $net]
                    wire m1 0.26 $x $gate_y $x $target
                    via m1 m2 $x $target
                    dict lappend stubs $net $x
                }
            }
            set f [expr {$end + 1}]
        }
    }
    dict set layout $row left $row_left
    dict set layout $row right $row_right
    dict set layout $row stubs $stubs
}

# Bars, each across its whole row
dict for {row data} $layout {
    dict for {net place} [dict get $data bar_y] {
        lassign $place bar width
        wire m2 $width [expr {[dict get $data left] - 0.13}] $bar [expr {[dict get $data right] + 0.13}] $bar
    }
}

# Guard rings joined along their bottom side, and tied to the spine of their net
# The input pair's ring is its body, TAIL, and meets the TAIL bar beside each end of the row.
dict for {row data} $layout {
    set ring_y [expr {[dict get $data y] - [dict get $data ring]}]
    set ring_left [expr {[dict get $data left] - 0.65}]
    set ring_right [expr {[dict get $data right] + 0.65}]
    set body [dict get $data body]
    if {$body in $supplies} {
        wire m1 0.3 [expr {-$spine($body)}] $ring_y $spine($body) $ring_y
        via m1 m3 [expr {-$spine($body)}] $ring_y
        via m1 m3 $spine($body) $ring_y
    } else {
        lassign [dict get $data bar_y $body] bar width
        set tie [expr {$ring_right + 1.0}]
        wire m1 0.3 [expr {-$tie}] $ring_y $tie $ring_y
        foreach x [list [expr {-$tie}] $tie] {
            wire m1 0.5 $x $ring_y $x $bar
            via m1 m2 $x $bar
            wire m2 $width $x $bar [expr {$x < 0 ? [dict get $data left] : [dict get $data right]}] $bar
        }
    }
}

# Supply bars out to the spines
dict for {row data} $layout {
    dict for {net place} [dict get $data bar_y] {
        if {$net ni $supplies} { continue }
        lassign $place bar width
        wire m2 $width [expr {-$spine($net) - 0.85}] $bar [expr {$spine($net) + 0.85}] $bar
        foreach x [list [expr {-$spine($net)}] $spine($net)] {
            foreach offset {-0.6 0 0.6} {
                via m2 m3 [expr {$x + $offset}] $bar
            }
        }
    }
}
set core_top [expr {0.5}]
foreach net $supplies {
    foreach side {-1 1} {
        wire m3 2.0 [expr {$side * $spine($net)}] [expr {$core_bottom - 1.0}] [expr {$side * $spine($net)}] $core_top
    }
}

# Verticals on m3 between the bars of one net in neighbouring rows
# A P net and its N partner take mirrored places, P on the right of the centre at every other place.
set group 0
foreach pair $pairs {
    set rows_of {}
    dict for {row data} $layout {
        if {[lindex $pair 0] in [dict get $data bars]} { lappend rows_of $row }
    }
    set reach 1e9
    foreach row $rows_of {
        set reach [expr {min($reach, [dict get $layout $row length] / 2 - 1.0)}]
    }
    set count [expr {max(2, int($reach / 6.0))}]
    set width [expr {[lindex $pair 0] in $wide_nets ? 1.0 : 0.6}]
    for {set i 0} {$i < $count} {incr i} {
        set d [on_grid [expr {($i + 0.5 + 0.25 * ($group % 2)) * $reach / $count}]]
        set sign [expr {$i % 2 ? -1 : 1}]
        if {[llength $pair] == 1} {
            set places [list [lindex $pair 0] $d [lindex $pair 0] [expr {-$d}]]
        } else {
            set places [list [lindex $pair 0] [expr {$sign * $d}] [lindex $pair 1] [expr {-$sign * $d}]]
        }
        foreach {net x} $places {
            set ys {}
            foreach row $rows_of {
                set bar [lindex [dict get $layout $row bar_y $net] 0]
                lappend ys $bar
                via m2 m3 $x $bar
            }
            wire m3 $width $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
        }
    }
    incr group
}

# Gate buses, out to the pins on the left
set pinned {}
dict for {row data} $layout {
    dict for {net y} [dict get $data bus_y] {
        set xs [dict get $data stubs $net]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        set left [expr {$net eq "CONTROL" ? [tcl::mathfunc::min {*}$xs] - 0.25 : $pin_x}]
        wire m2 0.5 $left $y $right $y
        if {$net eq "CONTROL"} {
            name_net CONTROL m2 [expr {$left + 0.2}] $y
        } elseif {$net ni $pinned} {
            pin $net m2 $pin_x $y
            lappend pinned $net
        }
        if {$net eq "VBP"} {
            via m2 m3 $vbp_x $y
            lappend vbp_ys $y
        }
    }
}
wire m3 0.5 $vbp_x [tcl::mathfunc::min {*}$vbp_ys] $vbp_x [tcl::mathfunc::max {*}$vbp_ys]
foreach net $supplies {
    pin $net m3 [expr {-$spine($net)}] [expr {$core_top - 0.3}]
}

# Switched-capacitor CMFB beside the core, the P half above the clock band and the N half below
# Each half stacks, away from the band: VSS rail, switch row, VDD rail, tracks and capacitors.
# Switch ends rise to the tracks on m3, capacitor plates come down to them on m4, and the
# channel between the core and the CMFB joins the halves and the core on m4.
set halves {
    1 {XMS3 XMS4 XMS1 XMS2} {XCCP XCSP} {VCMO VBN OUTP CONTROL PLATEOUTP PLATECONTROLP}
    -1 {XMS7 XMS8 XMS5 XMS6} {XCCN XCSN} {VCMO VBN OUTN CONTROL PLATEOUTN PLATECONTROLN}
}
set clocks {P1 P1B P2 P2B}
# Links left to right: a core net that reaches the channel on m2 passes the links to its left,
# where only tracks of the far half begin.
set links {OUTN OUTP CONTROL VBN VCMO}
set sinks_buses [dict get $layout sinks bus_y]
set y_mid [on_grid [expr {([dict get $sinks_buses VBN] + [dict get $sinks_buses CONTROL]) / 2}]]
set x [expr {$spine(VDD) + 2.0}]
foreach net $links {
    set link_x($net) [on_grid $x]
    set x [expr {$x + 1.2}]
}
set cmfb_left [expr {$x + 2.3}]
set switch_pitch 7.0
set pair_gap 3.2
set cap_gap 4.5
set cmfb_right 0.0
foreach {side switches capacitors tracks} $halves {
    set right [expr {$cmfb_left + [llength $switches] * $switch_pitch}]
    set cx [expr {$cmfb_left + 6.0}]
    foreach name $capacitors {
        set cx [expr {$cx + [size $name w] + $cap_gap}]
    }
    set cmfb_right [expr {max($cmfb_right, $right, $cx)}]
}

# clock band
set band_y {}
set i 0
foreach net $clocks {
    dict set band_y $net [on_grid [expr {$y_mid + 1.5 - $i}]]
    incr i
}
dict for {net y} $band_y {
    wire m3 0.5 $cmfb_left $y $cmfb_right $y
    pin $net m3 $cmfb_right $y
}

set link_ys {}
foreach {side switches capacitors tracks} $halves {
    set ring_max 0.0
    foreach name $switches {
        set ring_max [expr {max($ring_max, [size ${name}P w] / 2 + 0.655)}]
    }
    set vss_y [expr {$y_mid + $side * 3.0}]
    set row_y [on_grid [expr {$vss_y + $side * (1.1 + $ring_max)}]]
    set vdd_y [on_grid [expr {$row_y + $side * ($ring_max + 1.1)}]]
    set track_y {}
    set y [expr {$vdd_y + $side * 1.6}]
    foreach net $tracks {
        dict set track_y $net [on_grid $y]
        set y [expr {$y + $side * 1.0}]
    }
    set far_track [expr {$y - $side * 1.0}]

    # rails out to the spines
    wire m1 1.0 $spine(VSS) $vss_y $cmfb_right $vss_y
    via m1 m3 $spine(VSS) $vss_y
    wire m1 1.0 $spine(VDD) $vdd_y $cmfb_right $vdd_y
    via m1 m3 $spine(VDD) $vdd_y

    # transmission gates, nfet on the left and pfet on the right
    set nx [expr {$cmfb_left + 2.0}]
    set risers {}
    foreach name $switches {
        lassign [dict get $devices ${name}N nets] b gate_n a
        lassign [dict get $devices ${name}P nets] b_p gate_p a_p
        if {[lsort [list $a $b]] ne [lsort [list $a_p $b_p]]} { error "$name: its nfet and pfet join other nets" }
        set px [expr {$nx + $pair_gap}]
        set w [size ${name}N w]
        set l [size ${name}N l]
        if {[size ${name}P w] != $w || [size ${name}P l] != $l} { error "$name: its nfet and pfet differ in size" }
        set n_ring [expr {$side > 0 ? "viagb" : "viagt"}]
        set p_ring [expr {$side > 0 ? "viagt" : "viagb"}]
        place ${name}N sky130_fd_pr__nfet_01v8 $nx $row_y w $w l $l nf 1 guard 1 topc 1 botc 0 $n_ring 100
        place ${name}P sky130_fd_pr__pfet_01v8 $px $row_y w $w l $l nf 1 guard 1 topc 1 botc 0 $p_ring 100
        set half_pitch [expr {($l + 0.29) / 2}]

        # rings to their rails
        wire m1 0.6 $nx [expr {$row_y - $side * ($w / 2 + 0.63)}] $nx $vss_y
        wire m1 0.6 $px [expr {$row_y + $side * ($w / 2 + 0.655)}] $px $vdd_y

        # gates out to the side and along to the clock band
        foreach x [list $nx $px] joiner [list [expr {$nx - 1.5}] [expr {$px + 1.5}]] net [list $gate_n $gate_p] \
                offset {0.12 0.14} {
            set gate_y [expr {$row_y + $w / 2 + $offset}]
            wire m1 0.23 $x $gate_y $joiner $gate_y
            via m1 m2 $joiner $gate_y
            set target [dict get $band_y $net]
            wire m2 0.3 $joiner $gate_y $joiner $target
            via m2 m3 $joiner $target
        }

        # ends joined on m2, A on the left stripes and B on the right
        set low [expr {$row_y - $w / 2 - 0.155 + 0.16}]
        set high [expr {$row_y + $w / 2 - 0.18 - 0.16}]
        foreach x [list $nx $px] {
            stripe_via [expr {$x - $half_pitch}] $low
            stripe_via [expr {$x + $half_pitch}] $high
        }
        wire m2 0.32 [expr {$nx - $half_pitch - 0.13}] $low [expr {$px - $half_pitch + 0.13}] $low
        wire m2 0.32 [expr {$nx + $half_pitch - 0.13}] $high [expr {$px + $half_pitch + 0.13}] $high

        # ends up to their tracks
        foreach net [list $a $b] x [list [expr {$nx + 0.9}] [expr {$nx + 2.3}]] y [list $low $high] {
            set target [dict get $track_y $net]
            via m2 m3 $x $y
            wire m3 0.5 $x $y $x $target
            via m2 m3 $x $target
            lappend risers $x
        }
        set nx [expr {$nx + $switch_pitch}]
    }

    # capacitors beyond the tracks, plates down to their tracks on m4
    set cx [expr {$cmfb_left + 6.0}]
    foreach name $capacitors {
        lassign [dict get $devices $name nets] top bottom
        set w [size $name w]
        set l [size $name l]
        set cy [on_grid [expr {$far_track + $side * ($l / 2 + 2.5)}]]
        place $name sky130_fd_pr__cap_mim_m3_1 $cx $cy w $w l $l
        set top_x [on_grid [expr {$cx - 0.73}]]
        set strip_x [on_grid [expr {$cx + $w / 2 + 0.67}]]
        # The via onto the track also has an m3 pad, so it moves clear of the switch risers.
        foreach net [list $top $bottom] x [list $top_x $strip_x] width {1.0 0.48} {
            set target [dict get $track_y $net]
            set jog_y [expr {$far_track + $side * 1.2}]
            set free [clear_of $x $risers 0.8]
            wire m4 $width $x $cy $x $jog_y
            wire m4 0.5 $x $jog_y $free $jog_y
            wire m4 0.5 $free $jog_y $free $target
            via m2 m4 $free $target
        }
        set cx [expr {$cx + $w + $cap_gap}]
    }

    # tracks across the half, from the channel where they have a link
    dict for {net y} $track_y {
        set start [expr {[info exists link_x($net)] ? $link_x($net) : $cmfb_left}]
        wire m2 0.5 $start $y [expr {$cmfb_right - 2.0}] $y
        if {[info exists link_x($net)]} {
            via m2 m4 $link_x($net) $y
            dict lappend link_ys $net $y
        }
    }
}

# Core nets out to the channel
dict for {net y} $sinks_buses {
    wire m2 0.5 [tcl::mathfunc::max {*}[dict get $layout sinks stubs $net]] $y $link_x($net) $y
    via m2 m4 $link_x($net) $y
    dict lappend link_ys $net $y
}
foreach net {OUTP OUTN} {
    lassign [dict get $layout ncasc bar_y $net] y width
    wire m2 $width [dict get $layout ncasc right] $y $link_x($net) $y
    via m2 m4 $link_x($net) $y
    dict lappend link_ys $net $y
}
dict for {net ys} $link_ys {
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    wire m4 0.6 $link_x($net) $low $link_x($net) $high
    if {$net in {OUTP OUTN VCMO}} {
        pin $net m4 $link_x($net) [expr {($low + $high) / 2}]
    }
}

# Write the cell
select top cell
file mkdir $out
cd $out
writeall force ota1
gds write ota1.gds
quit -noprompt
