# Drawing helpers for the layout scripts

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Paint a wire of a given width between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x2 + $half}] $y2
    } elseif {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y2 + $half}]
    } else {
        error "wire on $layer from ($x1, $y1) to ($x2, $y2) is not straight"
    }
}

# Cut, and pads on the two layers it joins, for each step between li and m5
set ::via_steps {
    li m1 viali 0.17 0.29
    m1 m2 via1 0.26 0.50
    m2 m3 via2 0.28 0.50
    m3 m4 via3 0.32 0.50
    m4 m5 via4 1.18 2.00
}

# Stack vias from one layer up to another, centred on a point
proc via {from to x y} {
    set active 0
    foreach {lower upper cut size pad} $::via_steps {
        if {$lower eq $from} { set active 1 }
        if {!$active} { continue }
        set half [expr {$pad / 2.0}]
        rect $lower [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        rect $upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        set half [expr {$size / 2.0}]
        rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$upper eq $to} { return }
    }
    error "no via path from $from to $to"
}

# Label a port on metal at a point
proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# Name an inner net on metal, so the extracted netlist keeps the schematic's node name
proc name_net {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3 0 0 0 c $layer
}

# Drop a via1 onto a 0.23 um source or drain stripe
# The pad keeps the stripe's width across and adds 0.03 um along it, as via.5a asks.
proc stripe_via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Place a device generator of the kit with its own origin on a point
# gencell puts the lower left of the cell's fixed box on the cursor box, so the
# instance is moved by that box's offset afterwards.
proc place {name device x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bounds [box values]
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    set dx [expr {round($x * 200) + [lindex $fixed 0]}]
    set dy [expr {round($y * 200) + [lindex $fixed 1]}]
    move to [expr {[lindex $bounds 0] + $dx}]i [expr {[lindex $bounds 1] + $dy}]i
    select clear
}

# Read the devices of one subcircuit from a SPICE file
# Returns a dict from instance name to its nets, model and parameters (w, l, ...).
proc read_subckt {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set devices [dict create]
    set inside 0
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq [string tolower $cell]}]
            continue
        }
        if {$first eq ".ends"} { set inside 0 }
        if {!$inside || ![string match x* $first]} { continue }
        set nets {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        dict set devices [lindex $words 0] [dict create nets [lrange $nets 0 end-1] model $model {*}$parameters]
    }
    if {[dict size $devices] == 0} {
        error "no devices of $cell in $path"
    }
    return $devices
}
