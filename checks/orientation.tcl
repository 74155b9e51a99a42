source [file join [file dirname [file normalize [info script]]] dummies.tcl]

# ORIENTATION CHECK
# In a quad, the split-drain fingers face the field as the fingers rule below
# says. In any other tile every unit of a row is placed alike, and every other
# row is the lowest row's mirror image in y, as the row writer places them.
# uses is the list of {instance cell transform box} of the tile's own layout.
# Returns the failures; an empty list is a pass.

proc check::orientation {layout netlist uses} {
    confirm $layout $netlist
    if {[llength [split_leaves $netlist]] > 0} {
        return [fingers $layout $netlist $uses]
    }
    return [unit_placements $layout $netlist $uses]
}

# Subcircuits below the top cell with drains DA and DB
proc check::split_leaves {netlist} {
    set leaves {}
    dict for {name subckt} [dict get $netlist subckts] {
        set ports [dict get $subckt ports]
        if {$name ne [dict get $netlist top] && "DA" in $ports && "DB" in $ports} {
            lappend leaves $name
        }
    }
    return $leaves
}

# UNITS
# Each unit, a device of a group other than the dummies, lies in one placed
# leaf, whose transform is its orientation. Rows are found as in the dummy
# check. Within a row the most common orientation stands, the leftmost on a
# tie, and every other unit fails. Rows of transistors then alternate between
# the lowest row's orientation and its mirror image in y, so that two rows
# share the drain and gate channel between them; rows of MiM units or
# resistors are all placed as the lowest.

namespace eval check {
    variable mirrored_rows {nfet 1 pfet 1 mim 0 res 0}
}

proc check::unit_placements {layout netlist uses} {
    variable mirrored_rows
    lassign [match_groups $layout $netlist] failures sums placed
    if {[llength $failures] > 0} {
        return $failures
    }
    set units {}
    foreach item $placed {
        lassign $item device group
        if {$group eq "DUMMY"} {
            continue
        }
        lassign [centre [dict get $device box]] x y
        set holders {}
        foreach use $uses {
            lassign [lindex $use 3] ux0 uy0 ux1 uy1
            if {$x > $ux0 && $x < $ux1 && $y > $uy0 && $y < $uy1} {
                lappend holders $use
            }
        }
        if {[llength $holders] != 1} {
            error "layout: the unit of $group at ([um $x], [um $y]) um lies in [llength $holders] placed leaves, expected one"
        }
        dict set device transform [lindex $holders 0 2]
        lappend units [list $device $group]
    }
    if {[llength $units] == 0} {
        error "netlist of [dict get $netlist top] holds no unit to orient"
    }

    set rows {}
    foreach run [runs $units row] {
        set most [most_common [lmap item $run {dict get [lindex $item 0] transform}]]
        foreach item $run {
            lassign $item device group
            set transform [dict get $device transform]
            if {$transform ne $most} {
                lassign [centre [dict get $device box]] x y
                lappend failures "the unit of $group at ([um $x], [um $y]) um is placed [orientation_name $transform],\
                    the other units of its row [orientation_name $most]"
            }
        }
        lappend rows [list $run $most]
    }

    lassign [lindex $rows 0] run lowest
    lassign $lowest a b d e
    set mirrored [list $a $b [expr {-$d}] [expr {-$e}]]
    set index 0
    foreach row $rows {
        lassign $row run transform
        set alternate [expr {$index % 2 && [dict get $mirrored_rows [dict get [lindex $run 0 0] kind]]}]
        set expected [expr {$alternate ? $mirrored : $lowest}]
        if {$transform ne $expected} {
            lassign [run_span $run row] low high
            lappend failures "the row at y [um $low] to [um $high] um is placed [orientation_name $transform],\
                expected [orientation_name $expected] ([expr {$alternate ? "the lowest row mirrored in y" : "as the lowest row"}])"
        }
        incr index
    }
    return $failures
}

# The value that a list holds most often, the first of them on a tie
proc check::most_common {values} {
    set counts [dict create]
    foreach value $values {
        dict incr counts $value
    }
    set most ""
    dict for {value count} $counts {
        if {$most eq "" || $count > [dict get $counts $most]} {
            set most $value
        }
    }
    return $most
}

# Name of a transform {a b d e}: MY mirrors x and MX mirrors y, as in LEF
proc check::orientation_name {transform} {
    set names {{1 0 0 1} R0 {-1 0 0 -1} R180 {-1 0 0 1} MY {1 0 0 -1} MX}
    if {[dict exists $names $transform]} {
        return [dict get $names $transform]
    }
    return "with the transform {$transform}"
}

# FINGERS
# A quad's split-drain fingers, found in the layout as two channels on one
# source diffusion. For each finger the half that a field out of the die favours
# must drain into X and the other into Y, and the leaf's DA and DB pins must sit
# on X and Y.

proc check::fingers {layout netlist uses} {
    variable conductors

    # split-drain instances of the netlist
    set splits {}
    set leaves [split_leaves $netlist]
    foreach instance [dict get $netlist instances] {
        set model [dict get $instance model]
        if {$model in $leaves} {
            set ports [dict get $netlist subckts $model ports]
            set nets [dict get $instance nets]
            set da [lindex $nets [lsearch -exact $ports DA]]
            set db [lindex $nets [lsearch -exact $ports DB]]
            if {$da ne "X" || $db ne "Y"} {
                error "netlist: [dict get $instance name] has DA on $da and DB on $db, expected X and Y"
            }
            lappend splits [dict get $instance name]
        }
    }
    set count [llength $splits]
    if {$count == 0} {
        error "netlist of [dict get $netlist top] holds no split-drain finger"
    }
    set placed 0
    foreach use $uses {
        if {[lindex $use 1] in $leaves} {
            incr placed
        }
    }
    if {$placed != $count} {
        error "layout places $placed instances of {$leaves}, netlist $count"
    }

    # one carrier for the whole quad: electrons in nfet, holes in pfet
    set kinds {}
    foreach device [dict get $netlist devices] {
        if {![regexp {^sky130_fd_pr__([np]fet)_} [dict get $device model] -> kind]} {
            error "netlist: no carrier rule for [dict get $device path] ([dict get $device model])"
        }
        if {$kind ni $kinds} {
            lappend kinds $kind
        }
    }
    if {[llength $kinds] != 1} {
        error "netlist: a quad of one device kind expected, got {$kinds}"
    }
    set kind [lindex $kinds 0]
    foreach channel [dict get $layout channels] {
        if {[dict get $channel kind] ne $kind} {
            lassign [centre [dict get $channel box]] x y
            error "layout: channel at ([um $x], [um $y]) um is [dict get $channel kind], netlist $kind"
        }
    }

    # fingers: channels grouped by the diffusion piece they share
    set rects [dict get $layout rects]
    set diffusion [regions $rects [dict get $conductors [dict get {nfet ndiff pfet pdiff} $kind]]]
    lassign [split_fingers $rects $diffusion [dict get $layout channels]] fingers lone
    if {[llength $lone] > 0} {
        lassign [lindex $lone 0] box shared
        lassign [centre $box] x y
        error "layout: channel at ([um $x], [um $y]) um shares $shared diffusion sides, expected its source alone"
    }
    if {[dict size $fingers] != $count} {
        error "layout has [dict size $fingers] split-drain fingers, netlist $count"
    }

    set failures {}
    dict for {piece pair} $fingers {
        lassign [favoured $pair $kind] pair where problem
        if {$problem ne ""} {
            lappend failures "$where: $problem"
            continue
        }
        set nets {}
        foreach half $pair {
            lappend nets [net_ports $layout [dict get $layout nets [dict get $half drain]]]
        }
        if {$nets ne {X Y}} {
            lappend failures "$where: the favoured half drains into {[lindex $nets 0]} and the other into {[lindex $nets 1]}, expected X and Y"
        }
    }

    # the leaf's own drain pins
    foreach {port net} {DA X DB Y} {
        set seen 0
        foreach label [dict get $layout labels] {
            if {![string match *.$port [dict get $label name]]} {
                continue
            }
            incr seen
            set on {}
            foreach root [dict get $label nets] {
                lappend on {*}[net_ports $layout $root]
            }
            if {$on ne $net} {
                lassign [dict get $label rect] lx ly
                lappend failures "pin [dict get $label name] at ([um $lx], [um $ly]) um is on {$on}, expected $net"
            }
        }
        if {$seen != $count} {
            error "layout has $seen $port pins of split-drain leaves, netlist $count fingers"
        }
    }
    return $failures
}

# The two halves of a finger, each a dict with its channel's box and its source
# side, in the order favoured half first: {halves where problem}, where names the
# finger and problem is empty when the halves can be told apart
proc check::favoured {halves kind} {
    lassign $halves first second
    lassign [centre [dict get $first box]] x0 y0
    lassign [centre [dict get $second box]] x1 y1
    set where "finger at ([um [expr {($x0 + $x1) / 2}]], [um [expr {($y0 + $y1) / 2}]]) um"
    if {[dict get $first source] ne [dict get $second source]} {
        return [list $halves $where "its halves carry current in different directions"]
    }
    lassign [deflection [dict get $first source] $kind] dx dy
    set lead [expr {($x0 - $x1) * $dx + ($y0 - $y1) * $dy}]
    if {$lead == 0} {
        return [list $halves $where "its halves are not side by side across the current"]
    }
    if {$lead < 0} {
        set halves [list $second $first]
    }
    return [list $halves $where ""]
}

# Channels grouped into split-drain fingers by the diffusion piece they share:
# {fingers lone}, fingers a dict source piece -> halves, each half a dict of
# its channel's box, source side and drain piece, and lone the {box shared}
# of every channel that shares other than exactly one side with one other
proc check::split_fingers {rects diffusion channels} {
    set halves {}
    set users [dict create]
    foreach channel $channels {
        set sides [terminals $rects $diffusion [dict get $channel box]]
        lappend halves $sides
        foreach {side piece} $sides {
            dict lappend users $piece [expr {[llength $halves] - 1}]
        }
    }
    set fingers [dict create]
    set lone {}
    foreach sides $halves channel $channels {
        set shared {}
        foreach {side piece} $sides {
            if {[llength [dict get $users $piece]] == 2} {
                lappend shared $side
            }
        }
        if {[llength $shared] != 1} {
            lappend lone [list [dict get $channel box] [llength $shared]]
            continue
        }
        set source [lindex $shared 0]
        dict lappend fingers [dict get $sides $source] [dict create box [dict get $channel box] \
            source $source drain [dict get $sides [opposite $source]]]
    }
    return [list $fingers $lone]
}

proc check::opposite {side} {
    return [dict get {left right right left bottom top top bottom} $side]
}

# Side toward which a field out of the die pushes the carriers that run from
# the source side of a channel to its drain side. The Lorentz force on an
# electron is -q v x B, which turns its direction of travel by +90 degrees; a
# hole travelling the same way is pushed to the other side.
proc check::deflection {source {kind nfet}} {
    set travel [dict get {bottom {0 1} top {0 -1} left {1 0} right {-1 0}} $source]
    lassign $travel vx vy
    set sign [dict get {nfet 1 pfet -1} $kind]
    return [list [expr {-$sign * $vy}] [expr {$sign * $vx}]]
}
