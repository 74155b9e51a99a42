namespace eval cue {
    variable mim_gap_nm 720          ;# between unit leaves, plates 1.0 um apart
    variable mim_space_nm 400        ;# metal4 next to a plate, wide-metal spacing
    variable mim_track_nm 600        ;# metal4 tracks and trunks
    variable mim_tab_nm 1000         ;# tab from a plate to its track
    variable mim_ear_nm 800          ;# dummy ear beyond the plate edge
    variable mim_ear_via_nm 460      ;# plate edge to the ear's via3
}

# MIM PLAN
# Units go in point-symmetric pairs about the array centre, so every group's
# centroid is the centre exactly. Pairs are dealt to the groups in proportion,
# in a snake scan of the lower half, and an odd group takes the centre unit.
# The active array sits inside a ring of dummies, at column and row 1.

proc cue::mim_groups {ratios} {
    if {[llength $ratios] == 0} {
        error "cue::mim: empty ratio list"
    }
    if {[llength $ratios] > 26} {
        error "cue::mim: at most 26 groups, got [llength $ratios]"
    }
    set groups {}
    foreach count $ratios {
        if {![string is integer -strict $count] || $count < 1} {
            error "cue::mim: unit counts must be positive integers, got {$ratios}"
        }
        lappend groups [format %c [expr {65 + [llength $groups]}]]
    }
    return $groups
}

# Rows and columns of the most nearly square array of exactly total units
proc cue::mim_shape {total} {
    set rows 1
    for {set r 1} {$r * $r <= $total} {incr r} {
        if {$total % $r == 0} {
            set rows $r
        }
    }
    return [list $rows [expr {$total / $rows}]]
}

proc cue::mim_plan {ratios} {
    set groups [mim_groups $ratios]
    set total [tcl::mathop::+ {*}$ratios]

    # an odd group needs the centre unit, and there is only one
    set odd {}
    foreach group $groups count $ratios {
        if {$count % 2} {
            lappend odd $group
        }
    }
    if {[llength $odd] > 1} {
        error "cue::mim: ratio list {$ratios} cannot be placed about the array centre:\
            groups [join $odd ", "] have odd unit counts, and only one can take the centre unit"
    }
    lassign [mim_shape $total] rows columns

    # lower half in snake order, each cell standing for itself and its image
    set half {}
    for {set j 0} {$j < $rows} {incr j} {
        set line {}
        for {set i 0} {$i < $columns} {incr i} {
            if {2 * ($j * $columns + $i) < $total - 1} {
                lappend line [list $i $j]
            }
        }
        if {$j % 2} {
            set line [lreverse $line]
        }
        lappend half {*}$line
    }

    # pairs to the group furthest behind its share
    set pairs [expr {$total / 2}]
    set assigned [dict create]
    foreach group $groups {
        dict set assigned $group 0
    }
    set kind [dict create]
    set step 0
    foreach cell $half {
        incr step
        set best ""
        set best_lag 0.0
        foreach group $groups count $ratios {
            set share [expr {$count / 2}]
            set lag [expr {double($share) * $step / $pairs - [dict get $assigned $group]}]
            if {$share > [dict get $assigned $group] && ($best eq "" || $lag > $best_lag)} {
                set best $group
                set best_lag $lag
            }
        }
        dict incr assigned $best
        lassign $cell i j
        dict set kind $i,$j $best
        dict set kind [expr {$columns - 1 - $i}],[expr {$rows - 1 - $j}] $best
    }
    if {[llength $odd] == 1} {
        dict set kind [expr {($columns - 1) / 2}],[expr {($rows - 1) / 2}] [lindex $odd 0]
    }

    # full array with the dummy ring, row by row from the bottom
    set cells {}
    for {set row 0} {$row < $rows + 2} {incr row} {
        for {set column 0} {$column < $columns + 2} {incr column} {
            set key [expr {$column - 1}],[expr {$row - 1}]
            lappend cells [list $column $row [expr {[dict exists $kind $key] ? [dict get $kind $key] : "DUMMY"}]]
        }
    }
    return [dict create groups $groups columns [expr {$columns + 2}] rows [expr {$rows + 2}] cells $cells]
}

proc cue::mim_instances {plan} {
    set count [dict create]
    set instances {}
    foreach cell [dict get $plan cells] {
        set kind [lindex $cell 2]
        dict incr count $kind
        set top [expr {$kind eq "DUMMY" ? "BOT" : $kind}]
        lappend instances [list $kind[dict get $count $kind] mim_unit $top BOT]
    }
    return $instances
}

proc cue::mim_netlist {cell plan} {
    return [netlist $cell [concat [dict get $plan groups] BOT VSS] [mim_instances $plan]]
}

# MIM ARRAY
# The bottom plates share one metal3 sheet (BOT). Top plates are joined on
# metal4 through the channels between rows. Each channel holds one track, and
# with two groups the tracks alternate B, A, B, ... from the bottom, so each
# active unit has a track of its own group beside it and tabs into it. A track
# list of odd length would give B one track more than A, so the middle channel
# then holds two. A tracks meet on a trunk left of the array and B tracks on a
# trunk right of it. Dummies tie their top plate to the sheet through a via3 on
# an outward ear.

proc cue::mim_channels {groups rows} {
    set channels [expr {$rows - 1}]
    set doubled [expr {[llength $groups] == 2 && $channels % 2 ? ($channels + 1) / 2 : 0}]
    set slots [dict create]
    set turn 0
    for {set c 1} {$c <= $channels} {incr c} {
        set order {}
        for {set k 0} {$k < ($c == $doubled ? 2 : 1)} {incr k} {
            lappend order [expr {[llength $groups] == 1 ? "A" : [lindex {B A} [expr {$turn % 2}]]}]
            incr turn
        }
        dict set slots $c $order
    }
    return $slots
}

proc cue::mim {name ratios} {
    variable clearance_nm
    variable mim_gap_nm
    variable mim_space_nm
    variable mim_track_nm
    variable mim_tab_nm
    variable mim_ear_nm
    variable mim_ear_via_nm

    set plan [mim_plan $ratios]
    set groups [dict get $plan groups]
    if {[llength $groups] > 2} {
        error "cue::mim: top plates of at most two groups can be routed on metal4, got [llength $groups]"
    }
    begin $name

    # unit and plate
    lassign [leaf_bbox mim_unit] ux0 uy0 ux1 uy1
    lassign [dict get [leaf_ports mim_unit] TOP] layer tx0 ty0 tx1 ty1
    set unit [expr {$ux1 - $ux0}]
    set inset [expr {$tx0 - $ux0}]
    set plate [expr {$ty1 - $ty0}]
    set half_track [expr {$mim_track_nm / 2}]
    set half_tab [expr {$mim_tab_nm / 2}]
    set pitch_x [expr {$unit + $mim_gap_nm}]
    set columns [dict get $plan columns]
    set rows [dict get $plan rows]
    set slots [mim_channels $groups $rows]

    # trunk A on the grid just inside the ring, then the array
    set inner [expr {[ring_thickness] + $clearance_nm}]
    set reach [expr {$mim_ear_nm - $inset + 40}]
    set trunk_a [grid_above metal4 [expr {$inner + $half_track}]]
    set x0 [expr {$trunk_a + $half_track + $mim_space_nm + $reach}]
    set x_last [expr {$x0 + ($columns - 1) * $pitch_x}]

    # row origins and track centres, bottom to top
    set row_y [list [expr {$inner + $reach}]]
    set tracks [dict create]
    for {set c 1} {$c < $rows} {incr c} {
        set y [expr {[lindex $row_y end] + $inset + $plate + $mim_space_nm + $half_track}]
        set centres {}
        foreach group [dict get $slots $c] {
            lappend centres $y
            dict lappend tracks $group $y
            incr y [expr {$mim_track_nm + $mim_space_nm}]
        }
        dict set slots $c [list [dict get $slots $c] $centres]
        lappend row_y [expr {$y - $half_track - $inset}]
    }

    set sx0 [expr {$x0 - $reach}]
    set sy0 [expr {[lindex $row_y 0] - $reach}]
    set sx1 [expr {$x_last + $unit + $reach}]
    set sy1 [expr {[lindex $row_y end] + $unit + $reach}]
    set trunk_b [grid_above metal4 [expr {$sx1 + $mim_space_nm + $half_track}]]
    paint_nm metal3 $sx0 $sy0 $sx1 $sy1

    # units, tabs and dummy ears
    foreach cell [dict get $plan cells] {
        lassign $cell column row kind
        set x [expr {$x0 + $column * $pitch_x}]
        set y [lindex $row_y $row]
        place mim_unit $x $y
        set px0 [expr {$x + $inset}]
        set py0 [expr {$y + $inset}]
        set px1 [expr {$px0 + $plate}]
        set py1 [expr {$py0 + $plate}]
        set cx [expr {($px0 + $px1) / 2}]
        set cy [expr {($py0 + $py1) / 2}]
        if {$kind ne "DUMMY"} {
            lassign [dict get $slots $row] below below_y
            lassign [dict get $slots [expr {$row + 1}]] above above_y
            if {[lindex $below end] eq $kind} {
                set ty [lindex $below_y end]
                paint_nm metal4 [expr {$cx - $half_tab}] [expr {$ty - $half_track}] [expr {$cx + $half_tab}] $py0
            } elseif {[lindex $above 0] eq $kind} {
                set ty [lindex $above_y 0]
                paint_nm metal4 [expr {$cx - $half_tab}] $py1 [expr {$cx + $half_tab}] [expr {$ty + $half_track}]
            } else {
                error "cue::mim: no $kind track next to row $row"
            }
            continue
        }
        if {$row == 0} {
            set ear [list [expr {$cx - $half_tab}] [expr {$py0 - $mim_ear_nm}] [expr {$cx + $half_tab}] $py0]
            set via [list $cx [expr {$py0 - $mim_ear_via_nm}]]
        } elseif {$row == $rows - 1} {
            set ear [list [expr {$cx - $half_tab}] $py1 [expr {$cx + $half_tab}] [expr {$py1 + $mim_ear_nm}]]
            set via [list $cx [expr {$py1 + $mim_ear_via_nm}]]
        } elseif {$column == 0} {
            set ear [list [expr {$px0 - $mim_ear_nm}] [expr {$cy - $half_tab}] $px0 [expr {$cy + $half_tab}]]
            set via [list [expr {$px0 - $mim_ear_via_nm}] $cy]
        } else {
            set ear [list $px1 [expr {$cy - $half_tab}] [expr {$px1 + $mim_ear_nm}] [expr {$cy + $half_tab}]]
            set via [list [expr {$px1 + $mim_ear_via_nm}] $cy]
        }
        paint_nm metal4 {*}$ear
        square via3 {*}$via 320
    }

    # tracks, trunks and pins
    set stop_a [expr {[llength $groups] == 2 ? $trunk_b - $half_track - $mim_space_nm : $sx1}]
    set ends [dict create A [list [expr {$trunk_a - $half_track}] $stop_a] \
        B [list [expr {$trunk_a + $half_track + $mim_space_nm}] [expr {$trunk_b + $half_track}]]]
    set trunk_x [dict create A $trunk_a B $trunk_b]
    foreach group $groups {
        lassign [dict get $ends $group] e0 e1
        set ys [dict get $tracks $group]
        foreach ty $ys {
            paint_nm metal4 $e0 [expr {$ty - $half_track}] $e1 [expr {$ty + $half_track}]
        }
        set pin_y [grid_nearest metal4 [expr {([lindex $ys 0] + [lindex $ys end]) / 2}]]
        set low [expr {min([lindex $ys 0], $pin_y) - $half_track}]
        set high [expr {max([lindex $ys end], $pin_y) + $half_track}]
        set tx [dict get $trunk_x $group]
        paint_nm metal4 [expr {$tx - $half_track}] $low [expr {$tx + $half_track}] $high
        pin $group metal4 $tx $pin_y
    }
    pin BOT metal3 [grid_above metal3 [expr {$sx0 + 340}]] [grid_above metal3 [expr {$sy0 + 340}]]

    set edge [expr {[llength $groups] == 2 ? $trunk_b + $half_track : $sx1}]
    set thickness [ring_thickness]
    ring [list $thickness $thickness [expr {$edge + $clearance_nm}] [expr {$sy1 + $clearance_nm}]] VSS
    finish [mim_netlist $name $plan]
}
