# First integrator layout
source [file join [file dirname [info script]] draw.tcl]
set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]

cellname create integ1
load integ1

# Switch sizes: per finger width, fingers and nfet to pfet pitch
array set finger {wide,nfet 5.5 wide,pfet 11 narrow,nfet 4 narrow,pfet 4}
array set fingers {wide 4 narrow 2}
array set pair {wide 5.0 narrow 4.0}
array set pitch {wide 10.4 narrow 8.4}

# Switches in row order: name, size, A, B, EN, ENB
set switches {
    XSINP wide VINP BOTP P1 P1B
    XSINN wide VINN BOTN P1 P1B
    XDPP wide VREFP BOTP SELP SELPB
    XDPN wide VREFN BOTN SELP SELPB
    XDNP wide VREFN BOTP SELN SELNB
    XDNN wide VREFP BOTN SELN SELNB
    XDZP wide VCM BOTP SELZ SELZB
    XDZN wide VCM BOTN SELZ SELZB
    XSCMP narrow VCM TOPP P1E P1EB
    XSCMN narrow VCM TOPN P1E P1EB
    XSSUMP narrow SUMP TOPP P2E P2EB
    XSSUMN narrow SUMN TOPN P2E P2EB
    XRSTP narrow VCM SUMP RST RSTB
    XRSTN narrow VCM SUMN RST RSTB
    XRSTO narrow OUTP OUTN RST RSTB
}

# Rails, buses below the row and tracks above it
set left -36.0
set vss_y -9.0
set vdd_y 9.0
set bus_y {}
set y -11.0
foreach net {VINP VINN VREFP VREFN VCM} {
    dict set bus_y $net $y
    set y [expr {$y - 1.6}]
}
set y [expr {$y - 0.4}]
foreach net {P1 P1B SELP SELPB SELN SELNB SELZ SELZB P1E P1EB P2E P2EB RST RSTB} {
    dict set bus_y $net $y
    set y [expr {$y - 1.0}]
}
# The switches reach the lower band of tracks and the capacitor lines the upper one, so the
# two sets of verticals never meet. Each net's two tracks are tied at the left end.
set track_y {}
set array_y {}
set y 12.0
foreach net {BOTP BOTN TOPP TOPN SUMP SUMN OUTP OUTN} {
    dict set track_y $net $y
    dict set array_y $net [expr {$y + 13.5}]
    set y [expr {$y + 1.5}]
}

# Capacitor array: columns and rows of 1 pF units, a ring of dummies around 4 x 5
# Cs1 takes the centre column and Ci1 the others, so both share one centroid.
set unit 22.36
set column_pitch 30.8
set row_pitch 25.0
set row0 75.0
set array {
    {CiP CiN CsP CiN CiP}
    {CiN CiP CsN CiP CiN}
    {CiP CiN CsN CiN CiP}
    {CiN CiP CsP CiP CiN}
}
array set top_net {CiP SUMP CiN SUMN CsP TOPP CsN TOPN}
array set bottom_net {CiP OUTP CiN OUTN CsP BOTP CsN BOTN}

# Lines in the channel right of column c: bottom nets on m3, top nets of column c+1 on m4
# The near line of each pair is reached by a plain stub, the far one by a stub on the
# layer below (m3 plates) or above (m4 plates) that crosses the near line.
set m3_near 13.2
set m3_far 15.2
set m4_far 14.2
set m4_near 17.6

# Switch placement
set x 0.0
set drops {}
foreach {name size a b en enb} $switches {
    set nx $x
    set px [expr {$x + $pair($size)}]
    set nf $fingers($size)
    foreach type {nfet pfet} cx [list $nx $px] {
        set w $finger($size,$type)
        set ring [expr {$type eq "nfet" ? "viagb" : "viagt"}]
        place $name$type sky130_fd_pr__${type}_01v8 $cx 0 w $w l 0.15 nf $nf guard 1 $ring 100
        set offset [expr {$type eq "nfet" ? 0.275 : 0.32}]
        set gate_top [expr {$w / 2.0 + $offset}]
        set gate_bottom [expr {-$gate_top}]
        set stripe_left [expr {$cx - $nf / 2.0 * 0.48}]
        set stripe_right [expr {$cx + $nf / 2.0 * 0.48}]

        # join the gates on the outer side of the pair
        if {$type eq "nfet"} {
            set joiner [expr {$stripe_left - 0.6}]
            set inner [expr {$stripe_right - 0.24}]
        } else {
            set joiner [expr {$stripe_right + 0.6}]
            set inner [expr {$stripe_left + 0.24}]
        }
        wire m1 0.23 $joiner $gate_top $inner $gate_top
        wire m1 0.23 $joiner $gate_bottom $inner $gate_bottom
        wire m1 0.23 $joiner $gate_bottom $joiner $gate_top

        # take the gate down to its bus
        set gate [expr {$type eq "nfet" ? $en : $enb}]
        via m1 m2 $joiner $gate_bottom
        set target [dict get $bus_y $gate]
        wire m2 0.3 $joiner $gate_bottom $joiner $target
        via m2 m3 $joiner $target

        # tie the ring to its rail
        if {$type eq "nfet"} {
            set ring_y [expr {-$w / 2.0 - 0.8}]
            wire m1 0.6 $cx $ring_y $cx $vss_y
        } else {
            set ring_y [expr {$w / 2.0 + 0.845}]
            wire m1 0.6 $cx $ring_y $cx $vdd_y
        }

        # join the stripes, A below and B above the centre
        for {set s 0} {$s <= $nf} {incr s} {
            stripe_via [expr {$stripe_left + $s * 0.48}] [expr {$s % 2 ? 1.0 : -1.0}]
        }
    }
    set bar_left [expr {$nx - $nf / 2.0 * 0.48 - 0.13}]
    set bar_right [expr {$px + $nf / 2.0 * 0.48 + 0.13}]
    wire m2 0.32 $bar_left -1.0 $bar_right -1.0
    wire m2 0.32 $bar_left 1.0 $bar_right 1.0
    lappend drops $name [expr {($nx + $px) / 2.0}] $a $b
    set x [expr {$x + $pitch($size)}]
}
set row_right $x

# Drop A to its bus below, or both ends up to the tracks
foreach {name mid a b} $drops {
    if {[dict exists $bus_y $a]} {
        via m2 m4 $mid -1.0
        set target [dict get $bus_y $a]
        wire m4 0.5 $mid -1.0 $mid $target
        via m3 m4 $mid $target
        set b_x $mid
    } else {
        set a_x [expr {$mid - 0.7}]
        set b_x [expr {$mid + 0.7}]
        via m2 m4 $a_x -1.0
        set target [dict get $track_y $a]
        wire m4 0.5 $a_x -1.0 $a_x $target
        via m2 m4 $a_x $target
    }
    via m2 m4 $b_x 1.0
    set target [dict get $track_y $b]
    wire m4 0.5 $b_x 1.0 $b_x $target
    via m2 m4 $b_x $target
}

# Rails, buses and tracks
set right [expr {$row_right + 2.0}]
wire m1 1.2 $left $vss_y $right $vss_y
wire m1 1.2 $left $vdd_y $right $vdd_y
dict for {net y} $bus_y {
    wire m3 [expr {[string match V* $net] ? 1.0 : 0.5}] $left $y $right $y
}
set track_left -33.0
set track_right [expr {4 * $column_pitch + $m3_far + 1.0}]
set tie_x -22.0
dict for {net y} $track_y {
    set upper [dict get $array_y $net]
    wire m2 0.8 $track_left $y $right $y
    wire m2 0.8 $tie_x $upper $track_right $upper
    via m2 m3 $tie_x $y
    wire m3 0.6 $tie_x $y $tie_x $upper
    via m2 m3 $tie_x $upper
    set tie_x [expr {$tie_x - 1.2}]
}

# Capacitor units
set top_reach {}
for {set c -1} {$c <= 5} {incr c} {
    for {set r -1} {$r <= 4} {incr r} {
        set cx [expr {$c * $column_pitch}]
        set cy [expr {$row0 + $r * $row_pitch}]
        place C_${c}_${r} sky130_fd_pr__cap_mim_m3_1 $cx $cy w $unit l $unit
        if {$c < 0 || $c > 4 || $r < 0 || $r > 3} {
            # short the dummy's plates and take it to the dummy grid
            rect m4 [expr {$cx + 10.0}] [expr {$cy - 10.9}] [expr {$cx + 11.8}] [expr {$cy + 10.9}]
            via m4 m5 $cx $cy
            continue
        }
        set kind [lindex $array $r $c]
        set top $top_net($kind)
        set bottom $bottom_net($kind)

        # top plate to the channel on the left
        # The P nets take the near lines left of the centre and the N nets right of it, so both
        # halves see the same mix of stubs. In the Cs1 column the top and bottom plates alternate.
        set positive [expr {[string index $top end] eq "P"}]
        set near_top [expr {$c == 2 ? $positive : ($positive != ($c > 2))}]
        set near_bottom [expr {$c == 2 ? !$positive : $near_top}]
        if {$near_top} {
            set line [expr {$cx - $column_pitch + $m4_near}]
            wire m4 1.0 [expr {$line - 0.3}] $cy [expr {$cx - 11.5}] $cy
        } else {
            set line [expr {$cx - $column_pitch + $m4_far}]
            via m4 m5 [expr {$cx - 10.2}] $cy
            wire m5 1.6 $line $cy [expr {$cx - 10.2}] $cy
            via m4 m5 $line $cy
        }
        dict lappend top_reach [list m4 $line $top] $cy

        # bottom plate to the channel on the right
        if {$near_bottom} {
            set line [expr {$cx + $m3_near}]
            wire m3 1.0 [expr {$cx + 12.0}] $cy [expr {$line + 0.3}] $cy
        } else {
            set line [expr {$cx + $m3_far}]
            via m2 m3 [expr {$cx + 11.0}] $cy
            wire m2 0.8 [expr {$cx + 11.0}] $cy $line $cy
            via m2 m3 $line $cy
        }
        dict lappend top_reach [list m3 $line $bottom] $cy
    }
}

# Vertical lines from the highest unit of each net down to its track
dict for {key ys} $top_reach {
    lassign $key layer x net
    set y_track [dict get $array_y $net]
    wire $layer 0.6 $x $y_track $x [tcl::mathfunc::max {*}$ys]
    via m2 $layer $x $y_track
}

# Dummy grid on m5, tied to VSS at the lower left
set grid_left [expr {-$column_pitch}]
set grid_right [expr {5 * $column_pitch}]
set grid_bottom [expr {$row0 - $row_pitch}]
set grid_top [expr {$row0 + 4 * $row_pitch}]
wire m5 1.6 $grid_left $grid_bottom $grid_right $grid_bottom
wire m5 1.6 $grid_left $grid_top $grid_right $grid_top
wire m5 1.6 $grid_left $grid_bottom $grid_left $grid_top
wire m5 1.6 $grid_right $grid_bottom $grid_right $grid_top
wire m5 1.6 $grid_left $vss_y $grid_left $grid_bottom
rect m1 [expr {$grid_left - 1.2}] [expr {$vss_y - 0.6}] $left [expr {$vss_y + 0.6}]
via m1 m5 $grid_left $vss_y

# Ports
pin VSS m1 $left $vss_y
pin VDD m1 $left $vdd_y
dict for {net y} $bus_y { pin $net m3 $left $y }
foreach net {SUMP SUMN OUTP OUTN} { pin $net m2 $track_left [dict get $track_y $net] }
foreach net {TOPP TOPN BOTP BOTN} { name_net $net m2 $track_left [dict get $track_y $net] }
set spare_y [expr {[dict get $bus_y RSTB] - 2.0}]
foreach net {P2 P2B} {
    rect m3 $left [expr {$spare_y - 0.25}] [expr {$left + 1.0}] [expr {$spare_y + 0.25}]
    pin $net m3 [expr {$left + 0.5}] $spare_y
    set spare_y [expr {$spare_y - 1.0}]
}

# Write the cell
select top cell
file mkdir $out
cd $out
writeall force integ1
gds write integ1.gds
quit -noprompt
