# MATCHED ROWS
# Units in rows, a dummy at each end of every row. Even rows are placed R0 and
# odd rows MX, so that drains and gates of a row pair share the channel between
# them and sources share the channel beyond. Every column carries one group, so
# a stub that reaches a channel from above and one from below are on the same
# net. With two rows the source tracks join on the left. Groups with sources
# of their own take one row, and a track each in the channel below it. Pins
# sit on the lowest track of each net.

proc cue::rows {name device plan nets rail} {
    variable clearance_nm
    if {[llength $plan] < 1 || [llength $plan] > 2} {
        error "cue::rows: one or two rows, got [llength $plan]"
    }
    set sources [rows_sources $nets]
    if {[llength $sources] > 1 && [llength $plan] > 1} {
        error "cue::rows: sources of their own need one row, got [llength $plan]"
    }
    if {$rail eq "S" && $sources ne "S"} {
        error "cue::rows: a well on S needs one source S, got {$sources}"
    }
    set tap [tap_of $device]
    set unit ${device}_unit
    set dummy ${device}_dummy
    begin $name

    lassign [leaf_bbox $unit] bx0 by0 bx1 by1
    set width [expr {$bx1 - $bx0}]
    set height [expr {$by1 - $by0}]
    set pitch [expr {$width + 700}]
    set offset [stub_offsets $unit]
    set columns [expr {[llength [lindex $plan 0]] + 2}]
    set row_count [llength $plan]

    # drain and gate nets in track order
    set shared [rows_signals $nets]

    # channels and rows, bottom to top
    set thickness [ring_thickness $tap]
    set ring_inner [expr {[ring_edge $tap] + $thickness}]
    set ring_left [expr {[ring_edge $tap] + $thickness / 2}]
    set step [pitch metal3]
    set inner [expr {$ring_inner + $clearance_nm}]
    set tracks [dict create]
    set row_y {}
    set y [grid_above metal3 [expr {$inner + 200}]]
    foreach net $sources {
        dict lappend tracks $net $y
        set top $y
        incr y $step
    }
    for {set row 0} {$row < $row_count} {incr row} {
        if {$row % 2 == 0} {
            set base [expr {$top + 520}]
            lappend row_y $base
            set y [grid_above metal3 [expr {$base + $height + 400}]]
            foreach net $shared {
                dict lappend tracks $net $y
                set top $y
                incr y $step
            }
        } else {
            set base [expr {$top + 640}]
            lappend row_y $base
            set top [grid_above metal3 [expr {$base + $height + 280}]]
            dict lappend tracks [lindex $sources 0] $top
        }
    }

    # columns, left to right
    set join_s [expr {$inner + 190}]
    set pin_x [grid_above metal3 [expr {$join_s + 500}]]
    set first [expr {$pin_x + 500}]
    set right [expr {$first + ($columns - 1) * $pitch + $width}]

    # the ring grows to whole segments, so the right-hand straps aim at its real edge
    set ring_box [list $ring_inner $ring_inner [expr {$right + $clearance_nm}] \
        [expr {$top + 170 + $clearance_nm}]]
    set ring_right [expr {[lindex [dict get [ring_plan $ring_box $tap] inner] 2] + $thickness / 2}]

    # units and dummies
    for {set row 0} {$row < $row_count} {incr row} {
        set y [lindex $row_y $row]
        set flip_y [expr {$row % 2}]
        set sequence [concat DUMMY [lindex $plan $row] DUMMY]
        for {set column 0} {$column < $columns} {incr column} {
            set group [lindex $sequence $column]
            set x [expr {$first + $column * $pitch}]
            if {$group eq "DUMMY"} {
                set orient [expr {$flip_y ? "MX" : "R0"}]
                place $dummy $x $y $orient
                lassign [placed_port $dummy $x $y $orient R] layer px0 py0 px1 py1
                set strap_y [expr {($py0 + $py1) / 2}]
                set ring_x [expr {$column > 0 ? $ring_right : $ring_left}]
                paint_nm metal1 [expr {min($px0, $ring_x)}] [expr {$strap_y - 150}] \
                    [expr {max($px1, $ring_x)}] [expr {$strap_y + 150}]
                continue
            }
            set orient [expr {$flip_y ? "MX" : "R0"}]
            place $unit $x $y $orient
            lassign [dict get $nets $group] drain gate source
            foreach {port net} [list D $drain G $gate S $source] {
                set rect [placed_port $unit $x $y $orient $port]
                lassign $rect layer px0 py0 px1 py1
                set sx [expr {$x + [dict get $offset $port]}]
                set sy [expr {($py0 + $py1) / 2}]
                if {![inside $rect $sx $sy]} {
                    error "cue::rows: stub for $port misses its pad in row $row, column $column"
                }
                set ty [lindex [dict get $tracks $net] [expr {$net in $sources ? $row : 0}]]
                via1 $sx $sy
                stub $sx $sy $ty
                via2 $sx $ty
            }
        }
    }

    # tracks, source join and pins
    set unit_right [expr {$first + ($columns - 2) * $pitch + [dict get $offset S] + 200}]
    foreach net $shared {
        set ty [lindex [dict get $tracks $net] 0]
        track $ty $pin_x $unit_right
        pin $net metal3 $pin_x $ty
    }
    set source_left [expr {$rail eq "S" ? $ring_left : $join_s}]
    foreach net $sources {
        set ys [dict get $tracks $net]
        foreach ty $ys {
            track $ty $source_left $unit_right
        }
        if {[llength $ys] > 1} {
            foreach ty $ys {
                via2 $join_s $ty
            }
            stub $join_s [lindex $ys 0] [lindex $ys end]
        }
        pin $net metal3 $pin_x [lindex $ys 0]
    }

    # ring; a well on S is joined to the lowest source track
    if {$rail eq "S"} {
        ring $ring_box S $tap 0
        via1 $ring_left [lindex [dict get $tracks S] 0]
        via2 $ring_left [lindex [dict get $tracks S] 0]
    } else {
        ring $ring_box $rail $tap
    }
    finish [netlist $name [rows_ports $nets $rail] [rows_instances $device $plan $nets $rail]]
}

# x of the stubs to G, D and S from a unit's left edge, at the centres of its pads
proc cue::stub_offsets {unit} {
    lassign [leaf_bbox $unit] bx0
    set offset [dict create]
    foreach port {G D S} {
        lassign [dict get [leaf_ports $unit] $port] layer px0 py0 px1 py1
        dict set offset $port [expr {($px0 + $px1) / 2 - $bx0}]
    }
    return $offset
}

# COMMON-CENTROID PAIR

proc cue::abba {device units {well ""}} {
    set rail [well_rail $device $well]
    rows abba_${device}_$units $device [abba_plan $units] [pair_nets] $rail
}

# INTERDIGITATED MIRROR
# cue::mirror device ratios ?well? ?-rows 1|2? ?-sources shared|split?

proc cue::mirror {device ratios args} {
    lassign [row_options cue::mirror $args] well rows sources
    set rail [well_rail $device $well]
    set plan [mirror_plan $ratios $rows]
    rows mirror_${device}_[join $ratios _] $device $plan [mirror_nets $plan $sources] $rail
}

# UNIT ARRAY
# One device of many units, as the second stage's M6.
# cue::array device units ?well? ?-rows 1|2?

proc cue::array {device units args} {
    lassign [row_options cue::array $args] well rows sources
    if {$sources ne "shared"} {
        error "cue::array: one group has one source"
    }
    set rail [well_rail $device $well]
    rows array_${device}_$units $device [array_plan $units $rows] [array_nets] $rail
}

# well, rows and sources from ?well? ?-rows N? ?-sources shared|split?
proc cue::row_options {caller words} {
    set well ""
    if {[llength $words] % 2} {
        set words [lassign $words well]
        if {[string match -* $well]} {
            error "$caller: option '$well' has no value"
        }
    }
    set options [dict create -rows 1 -sources shared]
    foreach {option value} $words {
        if {![dict exists $options $option]} {
            error "$caller: unknown option '$option', expected -rows or -sources"
        }
        dict set options $option $value
    }
    return [list $well [dict get $options -rows] [dict get $options -sources]]
}
