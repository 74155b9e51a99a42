source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval check {
    # routing pitch of each pin layer in nm; tracks sit half a pitch off the origin
    variable pin_grid {metal1 340 metal2 460 metal3 680 metal4 920}

    # layer of the signal pins that each procedure draws; the ring's rail pin
    # is on metal1 and a MiM array's BOT on metal3
    variable pin_layers {
        cue::quad     metal3
        cue::abba     metal3
        cue::mirror   metal3
        cue::array    metal3
        cue::mim      metal4
        cue::resistor metal2
        cue::wrap     metal2
    }
}

# GRID CHECK
# Every pin's centre must lie on its layer's track grid, and the cell's lower-left
# corner must sit at the origin, since a tile is placed by that corner and any
# offset moves every pin off the grid of the block. A pin on a layer without a
# grid fails. With the catalogue's call, every pin must also be on the layer
# that the call's procedure draws it on, since the blocks route to that layer.
# Returns the failures; an empty list is a pass.

proc check::grid {layout netlist {call ""}} {
    variable pin_grid
    confirm $layout $netlist
    if {[llength [dict get $netlist ports]] == 0} {
        error "netlist of [dict get $netlist top] has no port"
    }
    if {$call ne ""} {
        set promised [promised_layers $call [dict get $netlist ports]]
    }

    set failures {}
    set xs {}
    set ys {}
    foreach rect [dict get $layout rects] {
        lassign $rect type x0 y0 x1 y1
        lappend xs $x0
        lappend ys $y0
    }
    set left [tcl::mathfunc::min {*}$xs]
    set bottom [tcl::mathfunc::min {*}$ys]
    if {$left != 0 || $bottom != 0} {
        lappend failures "the cell's lower-left corner is at ([um $left], [um $bottom]) um, not at the origin"
    }

    foreach label [dict get $layout labels] {
        if {![dict get $label port]} {
            continue
        }
        set name [dict get $label name]
        set layer [dict get $label type]
        lassign [dict get $label rect] x0 y0 x1 y1

        # twice the centre, so that a centre between two 5 nm steps stays whole
        set double_x [expr {$x0 + $x1}]
        set double_y [expr {$y0 + $y1}]
        set where "pin $name at ([half_um $double_x], [half_um $double_y]) um"
        if {$call ne "" && [dict exists $promised $name] && $layer ne [dict get $promised $name]} {
            lappend failures "$where is on $layer, and {$call} draws it on [dict get $promised $name]"
        }
        if {![dict exists $pin_grid $layer]} {
            lappend failures "$where is on $layer, which has no track grid"
            continue
        }
        set pitch [dict get $pin_grid $layer]
        set off {}
        if {($double_x - $pitch) % (2 * $pitch) != 0} {
            lappend off x
        }
        if {($double_y - $pitch) % (2 * $pitch) != 0} {
            lappend off y
        }
        if {[llength $off] > 0} {
            lappend failures "$where is off the $layer grid in [join $off { and }] ([um $pitch] um pitch)"
        }
    }
    return $failures
}

# Layer of each port of a catalogue call's cell, as a dict PORT -> layer
proc check::promised_layers {call ports} {
    variable pin_layers
    set command [lindex $call 0]
    if {![dict exists $pin_layers $command]} {
        error "the call {$call} names no procedure with known pin layers"
    }
    set layers [dict create]
    foreach port $ports {
        if {$port in {VSS VDD}} {
            dict set layers $port metal1
        } elseif {$command eq "cue::mim" && $port eq "BOT"} {
            dict set layers $port metal3
        } else {
            dict set layers $port [dict get $pin_layers $command]
        }
    }
    return $layers
}

# A doubled nm figure in um, with a fourth decimal only when it is needed
proc check::half_um {double} {
    set text [format %.4f [expr {$double / 2000.0}]]
    if {[string index $text end] eq "0"} {
        set text [string range $text 0 end-1]
    }
    return $text
}
