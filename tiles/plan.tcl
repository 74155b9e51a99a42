namespace eval cue {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable leaf_dir [file join $root leaf]
    variable mag_cache

    # row devices: the kit device under each family of unit and dummy leaves
    variable row_devices {nfet nfet pfet pfet nfet_half nfet nfet_long nfet}

    # leaves that a ring wrapper may hold
    variable wrap_leaves {
        nfet_unit nfet_split nfet_dummy pfet_unit pfet_split pfet_dummy
        nfet_half_unit nfet_half_dummy nfet_long_unit nfet_long_dummy pfet_narrow
    }
}

# LEAF FILES

proc cue::leaf_file {leaf ext} {
    variable leaf_dir
    set path [file join $leaf_dir $leaf.$ext]
    if {![file readable $path]} {
        error "cue: leaf $leaf has no readable $ext file ($path)"
    }
    return $path
}

proc cue::read_mag {leaf} {
    return [mag_lines [leaf_file $leaf mag] "leaf $leaf"]
}

# Lines of a .mag file, read once; what names the cell in a message
proc cue::mag_lines {path what} {
    variable mag_cache
    if {[info exists mag_cache($path)]} {
        return $mag_cache($path)
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    if {[lindex $lines 0] ne "magic" || [string first "<< end >>" $text] < 0} {
        error "cue: $what is not a complete .mag file"
    }
    set mag_cache($path) $lines
    return $lines
}

# Scale of a .mag file in nm per unit; leaves are saved at magscale 1 2.
proc cue::mag_scale {lines} {
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> num den]} {
            return [expr {10 * $num / $den}]
        }
    }
    return 10
}

# Port rectangles of a leaf, in nm: dict NAME -> {layer x0 y0 x1 y1}
proc cue::leaf_ports {leaf} {
    return [mag_ports [read_mag $leaf] "leaf $leaf"]
}

# Bounding box of a leaf and its subcells, in nm
proc cue::leaf_bbox {leaf} {
    return [mag_bbox [read_mag $leaf] "leaf $leaf"]
}

# Port rectangles of the lines of a .mag file, in nm; what names the cell in a
# message
proc cue::mag_ports {lines what} {
    set scale [mag_scale $lines]
    set ports [dict create]
    set previous ""
    foreach line $lines {
        if {[regexp {^port \d+} $line] && $previous ne ""} {
            lassign $previous layer x0 y0 x1 y1 name
            dict set ports $name [list $layer \
                [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} \
                $line -> layer x0 y0 x1 y1 name]} {
            set previous [list $layer $x0 $y0 $x1 $y1 $name]
        } else {
            set previous ""
        }
    }
    if {[dict size $ports] == 0} {
        error "cue: $what has no ports"
    }
    return $ports
}

# Bounding box of the lines of a .mag file and its subcells, in nm. The
# checkpaint halo that Magic saves round a cell with subcells is not part of it.
proc cue::mag_bbox {lines what} {
    set scale [mag_scale $lines]
    set xs {}
    set ys {}
    set section ""
    set transform {}
    foreach line $lines {
        regexp {^<< (\S+) >>$} $line -> section
        regexp {^transform (.*)$} $line -> transform
        if {$section ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            lappend xs $x0 $x1
            lappend ys $y0 $y1
        } elseif {[regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            lassign $transform a b c d e f
            foreach {x y} [list $x0 $y0 $x1 $y1] {
                lappend xs [expr {$a * $x + $b * $y + $c}]
                lappend ys [expr {$d * $x + $e * $y + $f}]
            }
        }
    }
    if {[llength $xs] == 0} {
        error "cue: $what has no geometry"
    }
    set xs [lsort -integer $xs]
    set ys [lsort -integer $ys]
    return [list [expr {[lindex $xs 0] * $scale}] [expr {[lindex $ys 0] * $scale}] \
                 [expr {[lindex $xs end] * $scale}] [expr {[lindex $ys end] * $scale}]]
}

# RING PLAN

proc cue::ring_thickness {{tap ptap}} {
    lassign [leaf_bbox ${tap}_segment] x0 y0 x1 y1
    return [expr {$y1 - $y0}]
}

# The ring's inner edge sits on the box's lower-left corner and grows to the upper
# right to a whole number of straight segments on each side.

proc cue::ring_plan {bbox {tap ptap}} {
    if {[llength $bbox] != 4} {
        error "cue::ring: bounding box must be {llx lly urx ury}, got {$bbox}"
    }
    foreach value $bbox {
        if {![string is integer -strict $value]} {
            error "cue::ring: bounding box coordinates must be integers in nm, got {$bbox}"
        }
    }
    lassign $bbox llx lly urx ury
    if {$urx <= $llx || $ury <= $lly} {
        error "cue::ring: empty or inverted bounding box {$bbox}"
    }
    lassign [leaf_bbox ${tap}_segment] sx0 sy0 sx1 sy1
    set pitch [expr {$sx1 - $sx0}]
    set thickness [ring_thickness $tap]
    lassign [leaf_bbox ${tap}_corner] cx0 cy0 cx1 cy1
    if {$cx1 - $cx0 != $thickness || $cy1 - $cy0 != $thickness} {
        error "cue::ring: ${tap}_corner must be a $thickness nm square"
    }
    set columns [expr {($urx - $llx + $pitch - 1) / $pitch}]
    set rows [expr {($ury - $lly + $pitch - 1) / $pitch}]
    set inner [list $llx $lly [expr {$llx + $columns * $pitch}] [expr {$lly + $rows * $pitch}]]
    lassign $inner ix0 iy0 ix1 iy1
    set outer [list [expr {$ix0 - $thickness}] [expr {$iy0 - $thickness}] \
                    [expr {$ix1 + $thickness}] [expr {$iy1 + $thickness}]]
    return [dict create inner $inner outer $outer pitch $pitch thickness $thickness \
                columns $columns rows $rows]
}

# QUAD PLAN
# Fingers per quadrant side by side; A (M3) on the lower-left and upper-right
# quadrants, B (M4) on the other two. The upper row is turned by 180 degrees so
# that both rows face their drains into the middle channel. Holes are deflected
# to the other side from electrons, so PMOS fingers are mirrored in x to keep
# the DA half on the side that the carriers move toward.

proc cue::quad_plan {fingers {device nfet}} {
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "cue::quad: fingers per quadrant must be a positive integer, got '$fingers'"
    }
    if {$device ni {nfet pfet}} {
        error "cue::quad: device must be nfet or pfet, got '$device'"
    }
    lassign [expr {$device eq "pfet" ? {MY MX} : {R0 R180}}] lower upper
    set plan {}
    for {set column 0} {$column < 2 * $fingers} {incr column} {
        set left [expr {$column < $fingers}]
        lappend plan [list $column 0 [expr {$left ? "A" : "B"}] $lower]
        lappend plan [list $column 1 [expr {$left ? "B" : "A"}] $upper]
    }
    return $plan
}

# NETLISTS

proc cue::leaf_twin {leaf} {
    set handle [open [leaf_file $leaf spice]]
    set text [string trimright [read $handle]]
    close $handle
    if {![regexp "^\\.subckt $leaf\\M" $text] || ![regexp {\.ends$} $text]} {
        error "cue: twin of $leaf is not a single .subckt $leaf ... .ends"
    }
    return $text
}

# instances: list of {name leaf net net ...} in the leaf's port order
proc cue::netlist {cell ports instances} {
    set body {}
    set leaves {}
    foreach instance $instances {
        set nets [lassign $instance name leaf]
        set twin [leaf_twin $leaf]
        set leaf_ports [lrange [lindex [split $twin \n] 0] 2 end]
        if {[llength $nets] != [llength $leaf_ports]} {
            error "cue: $name has [llength $nets] nets for the [llength $leaf_ports] ports of $leaf"
        }
        lappend body "X$name [join $nets] $leaf"
        if {$leaf ni $leaves} {
            lappend leaves $leaf
        }
    }
    set text "* $cell\n.subckt $cell [join $ports]\n[join $body \n]\n.ends\n"
    foreach leaf $leaves {
        append text \n [leaf_twin $leaf] \n
    }
    return $text
}

proc cue::quad_instances {fingers {device nfet}} {
    set rail [well_rail $device ""]
    set instances {}
    set count [dict create A 0 B 0]
    foreach finger [quad_plan $fingers $device] {
        lassign $finger column row kind
        dict incr count $kind
        lappend instances [list $kind[dict get $count $kind] ${device}_split X Y G S$kind $rail]
    }
    return $instances
}

proc cue::quad_netlist {cell fingers {device nfet}} {
    return [netlist $cell [list X Y G SA SB [well_rail $device ""]] [quad_instances $fingers $device]]
}

# The leaf's ports come out as they are, its body on the rail of its device
proc cue::wrap_netlist {cell leaf} {
    variable wrap_leaves
    if {$leaf ni $wrap_leaves} {
        error "cue::wrap: no ring wrapper for leaf '$leaf'"
    }
    set rail [well_rail [lindex [split $leaf _] 0] ""]
    set ports [lrange [lindex [split [leaf_twin $leaf] \n] 0] 2 end-1]
    return [netlist $cell [concat $ports $rail] [list [concat 1 $leaf $ports $rail]]]
}

proc cue::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# MATCHED ROWS
# A plan is a list of rows, each a list of group letters from left to right.
# Every row holds the same sequence, so a column carries one group in every
# row; dummies are added at the ends when the rows are drawn.

# Two rows where the A B B A groups divide evenly, else one. More rows would
# put the middle of a PMOS pair beyond 15 um of its ntap ring (LU.3).
proc cue::abba_plan {units} {
    if {![string is integer -strict $units] || $units < 2 || $units % 2} {
        error "cue::abba: units per side must be an even count of at least 2, got '$units'"
    }
    set groups [expr {$units / 2}]
    set rows [expr {$groups % 2 ? 1 : 2}]
    return [lrepeat $rows [concat {*}[lrepeat [expr {$groups / $rows}] {A B B A}]]]
}

# Groups A, B, C ... in ratio order. Half of each count is spread evenly over
# the left half and mirrored onto the right; a group with an odd count takes
# the middle place, so at most one count may be odd. Two rows hold the same
# sequence of half of every count.
proc cue::mirror_plan {ratios {rows 1}} {
    if {[llength $ratios] < 2 || [llength $ratios] > 26} {
        error "cue::mirror: a ratio list needs 2 to 26 entries, got {$ratios}"
    }
    return [row_plan cue::mirror $ratios $rows]
}

# One group, as a mirror of a single count
proc cue::array_plan {units {rows 1}} {
    return [row_plan cue::array [list $units] $rows]
}

proc cue::row_plan {caller counts rows} {
    foreach count $counts {
        if {![string is integer -strict $count] || $count < 1} {
            error "$caller: counts must be positive integers, got {$counts}"
        }
    }
    if {$rows ni {1 2}} {
        error "$caller: one or two rows, got '$rows'"
    }
    if {$rows == 2} {
        foreach count $counts {
            if {$count % 2} {
                error "$caller: two rows take half of every count, and {$counts} holds an odd one"
            }
        }
        set counts [lmap count $counts {expr {$count / 2}}]
    }
    return [lrepeat $rows [row_sequence $caller $counts]]
}

proc cue::row_sequence {caller counts} {
    set groups {}
    set middle {}
    set half {}
    set index 0
    foreach count $counts {
        set group [format %c [expr {65 + $index}]]
        incr index
        lappend groups $group
        dict set half $group [expr {$count / 2}]
        if {$count % 2} {
            lappend middle $group
        }
    }
    if {[llength $middle] > 1} {
        error "$caller: a symmetric row allows one odd count, got {$counts} in a row"
    }

    set total 0
    dict for {group count} $half {
        incr total $count
    }
    set placed [dict map {group count} $half {set count 0}]
    set left {}
    for {set step 1} {$step <= $total} {incr step} {
        set best ""
        foreach group $groups {
            set want [expr {double([dict get $half $group]) * $step / $total}]
            set lack [expr {$want - [dict get $placed $group]}]
            if {[dict get $placed $group] < [dict get $half $group] && ($best eq "" || $lack > $best_lack + 1e-9)} {
                set best $group
                set best_lack $lack
            }
        }
        lappend left $best
        dict incr placed $best
    }
    return [concat $left $middle [lreverse $left]]
}

proc cue::plan_counts {plan} {
    set counts [dict create]
    foreach row $plan {
        foreach group $row {
            dict incr counts $group
        }
    }
    return $counts
}

# instances of a plan: units by group in plan order, then the two dummies of each row
proc cue::rows_instances {device plan nets rail} {
    set instances {}
    set count [dict create]
    foreach row $plan {
        foreach group $row {
            dict incr count $group
            lassign [dict get $nets $group] drain gate source
            lappend instances [list $group[dict get $count $group] ${device}_unit $drain $gate $source $rail]
        }
    }
    set dummies [expr {2 * [llength $plan]}]
    for {set i 1} {$i <= $dummies} {incr i} {
        lappend instances [list DUMMY$i ${device}_dummy $rail $rail]
    }
    return $instances
}

# Body rail of a row tile. An nfet tile sits on VSS. A pfet well may be on
# VDD or on the tiles' own source net S, never on a low net that would
# forward-bias the sources.
proc cue::well_rail {device well} {
    switch -- [row_device $device] {
        nfet {
            if {$well ni {"" VSS}} {
                error "cue: an nfet tile sits on VSS, got well '$well'"
            }
            return VSS
        }
        pfet {
            if {$well eq ""} {
                return VDD
            }
            if {$well ni {VDD S}} {
                error "cue: a pfet well must be on VDD or S, got '$well'"
            }
            return $well
        }
    }
}

# kit device of a family of row leaves
proc cue::row_device {device} {
    variable row_devices
    if {![dict exists $row_devices $device]} {
        error "cue: device must be one of [join [dict keys $row_devices] {, }], got '$device'"
    }
    return [dict get $row_devices $device]
}

# drain, gate and source of every group
proc cue::pair_nets {} {
    return {A {DA GA S} B {DB GB S}}
}

proc cue::mirror_nets {plan {sources shared}} {
    if {$sources ni {shared split}} {
        error "cue::mirror: sources are shared or split, got '$sources'"
    }
    set nets [dict create]
    foreach group [lsort [dict keys [plan_counts $plan]]] {
        dict set nets $group [list D$group G [expr {$sources eq "split" ? "S$group" : "S"}]]
    }
    return $nets
}

proc cue::array_nets {} {
    return {A {D G S}}
}

proc cue::rows_sources {nets} {
    return [lsort -unique [lmap {group entry} $nets {lindex $entry 2}]]
}

# drains by group, then the gates that differ
proc cue::rows_signals {nets} {
    set signals {}
    foreach group [lsort [dict keys $nets]] {
        lappend signals [lindex [dict get $nets $group] 0]
    }
    foreach group [lsort [dict keys $nets]] {
        set gate [lindex [dict get $nets $group] 1]
        if {$gate ni $signals} {
            lappend signals $gate
        }
    }
    return $signals
}

proc cue::rows_ports {nets rail} {
    set ports [concat [rows_signals $nets] [rows_sources $nets]]
    if {$rail ne "S"} {
        lappend ports $rail
    }
    return $ports
}
