source [file join [file dirname [file normalize [info script]]] centroid.tcl]

# DUMMY CHECK
# A dummy must stand at each end of every row of devices, so that every unit
# of a row has a like neighbour on each side. A row is a run of devices whose
# boxes overlap in y, ordered by their centres in x. A MiM array is ringed by
# its dummies, so every column, a run of boxes that overlap in x, must end in
# dummies too. A dummy must also be the same shape as a unit beside it in its
# row or column, in width, height and area of its channel, plate or body, or
# the unit next to it sees other surroundings than the units inside. Groups
# come from the netlist's instance names as in the centroid check. Returns the
# failures; an empty list is a pass.

proc check::dummies {layout netlist} {
    confirm $layout $netlist
    lassign [match_groups $layout $netlist] failures sums placed
    if {[llength $failures] > 0} {
        return $failures
    }
    if {![dict exists $sums DUMMY]} {
        return [list "the layout has no dummies"]
    }
    set kinds [lsort -unique [lmap item $placed {dict get [lindex $item 0] kind}]]
    set lines {row}
    if {$kinds eq "mim"} {
        lappend lines column
    }
    foreach line $lines {
        foreach run [runs $placed $line] {
            lassign [run_span $run $line] low high
            set across [expr {$line eq "row" ? "y" : "x"}]
            set where "the $line at $across [um $low] to [um $high] um"
            foreach {end item} [list [expr {$line eq "row" ? "left" : "bottom"}] [lindex $run 0] \
                                     [expr {$line eq "row" ? "right" : "top"}] [lindex $run end]] {
                lassign $item device group
                if {$group ne "DUMMY"} {
                    lassign [centre [dict get $device box]] x y
                    lappend failures "$where ends at the $end in a unit of $group at ([um $x], [um $y]) um, not a dummy"
                }
            }
            lappend failures {*}[dummy_shapes $run]
        }
    }
    return $failures
}

# Failures of every dummy of a run whose shape differs from a unit beside it
proc check::dummy_shapes {run} {
    set failures {}
    set last [expr {[llength $run] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        lassign [lindex $run $index] dummy group
        if {$group ne "DUMMY"} {
            continue
        }
        foreach beside [list [expr {$index - 1}] [expr {$index + 1}]] {
            if {$beside < 0 || $beside > $last} {
                continue
            }
            lassign [lindex $run $beside] unit unit_group
            if {$unit_group eq "DUMMY" || [shape $dummy] eq [shape $unit]} {
                continue
            }
            lassign [centre [dict get $dummy box]] x y
            set part [dict get {nfet channel pfet channel mim "top plate" res body} [dict get $dummy kind]]
            lappend failures "the dummy at ([um $x], [um $y]) um has a $part of [shape_text $dummy],\
                the unit of $unit_group beside it [shape_text $unit]"
        }
    }
    return $failures
}

# {width height area} of a device in nm and nm^2
proc check::shape {device} {
    lassign [dict get $device box] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}] [dict get $device area]]
}

proc check::shape_text {device} {
    lassign [shape $device] width height area
    set text "[um $width] x [um $height] um"
    if {$area != $width * $height} {
        append text " ([format %.4f [expr {$area / 1.0e6}]] um^2)"
    }
    return $text
}

# Placed devices {device group} in runs along a row or a column: devices whose
# spans across the line overlap belong to one run, ordered along it by centre
proc check::runs {placed line} {
    lassign [expr {$line eq "row" ? {1 3 0 2} : {0 2 1 3}}] low high along_low along_high
    set order [lsort -command [list check::by_span $low] $placed]
    set runs {}
    set run {}
    set reach ""
    foreach item $order {
        set box [dict get [lindex $item 0] box]
        if {$reach ne "" && [lindex $box $low] >= $reach} {
            lappend runs $run
            set run {}
            set reach ""
        }
        lappend run $item
        set reach [expr {$reach eq "" ? [lindex $box $high] : max($reach, [lindex $box $high])}]
    }
    if {[llength $run] > 0} {
        lappend runs $run
    }
    return [lmap run $runs {lsort -command [list check::by_middle $along_low $along_high] $run}]
}

proc check::by_span {low a b} {
    return [expr {[lindex [dict get [lindex $a 0] box] $low] - [lindex [dict get [lindex $b 0] box] $low]}]
}

proc check::by_middle {low high a b} {
    set box_a [dict get [lindex $a 0] box]
    set box_b [dict get [lindex $b 0] box]
    return [expr {([lindex $box_a $low] + [lindex $box_a $high]) - ([lindex $box_b $low] + [lindex $box_b $high])}]
}

# Lowest and highest edge of a run across its line
proc check::run_span {run line} {
    lassign [expr {$line eq "row" ? {1 3} : {0 2}}] low high
    set lows [lmap item $run {lindex [dict get [lindex $item 0] box] $low}]
    set highs [lmap item $run {lindex [dict get [lindex $item 0] box] $high}]
    return [list [tcl::mathfunc::min {*}$lows] [tcl::mathfunc::max {*}$highs]]
}
