namespace eval cue {
    variable resistor_space_nm 590   ;# between unit bodies, under the 1.24 um that still merges their RPM
}

# RESISTOR PLAN
# Units stand side by side, heads down and up, with a dummy at each end. The
# string runs from R0 on the first unit's lower head and joins the units by
# turns at their upper and lower heads, so R1 is on an upper head for an odd
# count and on a lower one for an even count. Each entry is
# {column instance lower_net upper_net}.

proc cue::resistor_plan {units} {
    if {![string is integer -strict $units] || $units < 1} {
        error "cue::resistor: units must be a positive integer, got '$units'"
    }
    set plan [list [list 0 DUMMY1 VSS VSS]]
    for {set i 1} {$i <= $units} {incr i} {
        set before [expr {$i == 1 ? "R0" : "N[expr {$i - 1}]"}]
        set after [expr {$i == $units ? "R1" : "N$i"}]
        if {$i % 2} {
            lappend plan [list $i A$i $before $after]
        } else {
            lappend plan [list $i A$i $after $before]
        }
    }
    lappend plan [list [expr {$units + 1}] DUMMY2 VSS VSS]
    return $plan
}

proc cue::resistor_instances {units} {
    set instances {}
    foreach column [resistor_plan $units] {
        lassign $column index name lower upper
        lappend instances [list $name res_high_unit $lower $upper VSS]
    }
    return $instances
}

proc cue::resistor_netlist {cell units} {
    return [netlist $cell {R0 R1 VSS} [resistor_instances $units]]
}

# Plain label that names a net without making it a port
proc cue::net_label {name layer x0 y0 x1 y1} {
    box_nm $x0 $y0 $x1 $y1
    label $name c $layer
}

# RESISTOR
# Series string of res_high_unit in a ptap ring on VSS. The dummies' heads are
# strapped in metal1 to the ring sides beside them.

proc cue::resistor {name units} {
    variable clearance_nm
    variable resistor_space_nm
    set plan [resistor_plan $units]
    begin $name

    # Reload the leaf before each string. Magic 8.3 writes the leaf's RPM
    # (bloat-all xhrpoly xpc) only the first time a session writes the leaf to
    # GDS, so a later string would get bodies without the implant.
    flush res_high_unit

    lassign [leaf_bbox res_high_unit] bx0 by0 bx1 by1
    set width [expr {$bx1 - $bx0}]
    set height [expr {$by1 - $by0}]
    set pitch [expr {$width + $resistor_space_nm}]
    set thickness [ring_thickness]
    set origin [expr {$thickness + $clearance_nm}]

    # units and the head pads of every column
    set heads [dict create]
    foreach column $plan {
        lassign $column index instance lower upper
        set x [expr {$origin + $index * $pitch}]
        place res_high_unit $x $origin
        dict set heads $index lower [placed_port res_high_unit $x $origin R0 R0]
        dict set heads $index upper [placed_port res_high_unit $x $origin R0 R1]
    }

    # turns between neighbouring units, labelled with their nets
    foreach left [lrange $plan 1 end-2] right [lrange $plan 2 end-1] {
        set index [lindex $left 0]
        foreach side {lower upper} position {2 3} {
            set net [lindex $left $position]
            if {$net ne [lindex $right $position]} {
                continue
            }
            lassign [dict get $heads $index $side] layer x0 y0
            lassign [dict get $heads [expr {$index + 1}] $side] layer x1 y1 x2 y2
            paint_nm metal1 $x0 $y0 $x2 $y2
            net_label $net metal1 $x0 $y0 $x2 $y2
        }
    }

    # ring, then dummy heads strapped out to its left and right sides
    set last [expr {$units + 1}]
    set right [expr {$origin + $last * $pitch + $width + $clearance_nm}]
    set top [expr {$origin + $height + $clearance_nm}]
    set ring_plan [ring [list $thickness $thickness $right $top] VSS]
    lassign [dict get $ring_plan inner] ix0 iy0 ix1 iy1
    set half [expr {$thickness / 2}]
    foreach side {lower upper} {
        lassign [dict get $heads 0 $side] layer x0 y0 x1 y1
        paint_nm metal1 $half $y0 $x1 $y1
        lassign [dict get $heads $last $side] layer x0 y0 x1 y1
        paint_nm metal1 $x0 $y0 [expr {$ix1 + $half}] $y1
    }

    # ends of the string as metal2 pins on their heads
    foreach column [lrange $plan 1 end-1] {
        lassign $column index instance lower upper
        foreach side {lower upper} net [list $lower $upper] {
            if {$net ni {R0 R1}} {
                continue
            }
            port_pin $net [dict get $heads $index $side]
        }
    }
    finish [resistor_netlist $name $units]
}
