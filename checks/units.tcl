source [file join [file dirname [file normalize [info script]]] dummies.tcl]
source [file join [file dirname [file normalize [info script]]] catalogue.tcl]

namespace eval check {
    # kind, W and L in nm of each unit leaf, as the README's leaf table gives them
    variable unit_sizes {
        nfet_unit      {nfet 4000 4000}
        pfet_unit      {pfet 4000 4000}
        nfet_half_unit {nfet 2000 4000}
        nfet_long_unit {nfet 4000 19000}
        nfet_split     {nfet 2000 4000}
        pfet_split     {pfet 2000 4000}
        mim_unit       {mim 5000 5000}
        res_high_unit  {res 1410 39840}
    }
}

# UNITS CHECK
# A matched tile must be built of identical units, and that is held against
# the catalogue's call, not against the netlist that the same generator wrote.
# Every layout device takes the group whose nets the call names (call_nets),
# and every group must have the count that the call asks for. Then:
#   sizes: every unit has the kind, W and L of the call's unit leaf, with L
#     along the current, from the channel, plate or body itself
#   direction: in a pair, mirror or array, every unit drains into the contact
#     row that faces the channel of its row pair, the upper one in the lowest
#     row and the lower one in the row above, read from the nets of the
#     diffusions on either side of the channel
#   pitch: along every row, neighbouring devices, units and dummies alike,
#     stand at one centre spacing, the least of the row (not in a quad, whose
#     fingers are split, and only along the rows of a MiM array, whose middle
#     channel holds two tracks when the channels are odd in number)
#   dummy turn: every MOS or resistor dummy conducts along the same axis as the
#     unit beside it, so a square channel turned a quarter fails
#   spread: in a pair or mirror row of N places, a group of m units leaves no
#     stretch of N/m places or more from a row end to the centre of its nearest
#     unit, and none of 2N/m or more between the centres of two of its units
#   enclosure: in a MiM array no group's units reach beyond another's on both
#     sides of one axis while lying inside it on the other
# Returns the failures; an empty list is a pass.

proc check::units {layout netlist call} {
    confirm $layout $netlist
    if {$call eq ""} {
        error "the units check needs the catalogue's call"
    }
    set command [lindex $call 0]
    if {$command ni {cue::quad cue::abba cue::mirror cue::array cue::mim cue::resistor}} {
        error "the call {$call} draws no matched units"
    }
    set context [terminal_context $layout]
    lassign [call_groups $layout $context $call] failures placed
    if {[llength $failures] > 0} {
        return $failures
    }
    set failures [unit_counts $placed $call]
    if {[llength $failures] > 0} {
        return $failures
    }
    lappend failures {*}[unit_sizes $layout $context $placed $call]
    if {$command in {cue::abba cue::mirror cue::array}} {
        lappend failures {*}[unit_directions $layout $context $placed $call]
    }
    if {$command ne "cue::quad"} {
        lappend failures {*}[row_pitches $placed]
    }
    if {$command in {cue::abba cue::mirror cue::array cue::resistor}} {
        lappend failures {*}[dummy_turns $layout $context $placed]
    }
    if {$command in {cue::abba cue::mirror}} {
        foreach run [runs $placed row] {
            set sequence {}
            foreach item $run {
                if {[lindex $item 1] ne "DUMMY"} {
                    lappend sequence [lindex $item 1]
                }
            }
            lassign [run_span $run row] low high
            foreach failure [spread_failures $sequence] {
                lappend failures "the row at y [um $low] to [um $high] um holds {$sequence}, and $failure"
            }
        }
    }
    if {$command eq "cue::mim"} {
        lappend failures {*}[enclosure_failures [group_spans $placed]]
    }
    return $failures
}

# GROUPS FROM THE CALL
# Returns {failures placed}, placed being {device group} for every layout
# device, with the dummies under DUMMY. A resistor string's units are every
# body that is not a dummy, since their joints are numbered along the string.

proc check::call_groups {layout context call} {
    set rule [call_nets $call]
    set signatures [dict create]
    dict for {group devices} [dict get $rule groups] {
        foreach device $devices {
            dict set signatures [call_signature $device] $group
        }
    }
    if {[dict exists $rule dummy]} {
        dict set signatures [call_signature [dict get $rule dummy]] DUMMY
    }
    set string [dict exists $rule string]
    set failures {}
    set placed {}
    foreach {device where failed signature} [signed_devices $layout $context] {
        if {$failed} {
            lappend failures "$where: $signature"
        } elseif {[dict exists $signatures $signature]} {
            lappend placed [list $device [dict get $signatures $signature]]
        } elseif {$string && [lindex $signature 0] eq "res"} {
            lappend placed [list $device A]
        } else {
            lappend failures "$where on [describe $signature] is in no group of {$call}"
        }
    }
    return [list $failures $placed]
}

# Layout signature of a device as call_nets gives its terminals
proc check::call_signature {terminals} {
    set words [lassign $terminals kind]
    switch -- $kind {
        nfet - pfet {
            lassign $words gate ends
            return [list $kind $gate [lsort $ends]]
        }
        mim {
            return [list mim {} [lsort $words]]
        }
        res {
            return [list res {} [lsort [lindex $words 0]]]
        }
    }
    error "no signature rule for $kind"
}

# Units of every group and dummies as the call asks; a quad's finger holds two channels
proc check::unit_counts {placed call} {
    set want [call_units $call]
    if {[lindex $call 0] eq "cue::quad"} {
        set want [dict map {group count} $want {expr {2 * $count}}]
    }
    dict set want DUMMY [call_dummies $call]
    set have [dict create]
    foreach item $placed {
        dict incr have [lindex $item 1]
    }
    set failures {}
    foreach group [lsort [dict keys $want]] {
        set count [expr {[dict exists $have $group] ? [dict get $have $group] : 0}]
        if {$count != [dict get $want $group]} {
            set what [expr {$group eq "DUMMY" ? "dummies" : "units of $group"}]
            lappend failures "the layout holds $count $what, and the call {$call} asks for [dict get $want $group]"
        }
    }
    return $failures
}

# SIZES

proc check::call_leaf {call} {
    set words [lassign $call command]
    switch -- $command {
        cue::quad {
            set device [lindex $words 1]
            return [expr {$device eq "" ? "nfet" : $device}]_split
        }
        cue::abba - cue::mirror - cue::array {
            return [lindex $words 0]_unit
        }
        cue::mim {
            return mim_unit
        }
        cue::resistor {
            return res_high_unit
        }
    }
    error "the call {$call} draws no matched units"
}

# Failures of the units whose kind, W or L differ from the call's leaf, one
# line for all the units of a group that share a size
proc check::unit_sizes {layout context placed call} {
    variable unit_sizes
    set leaf [call_leaf $call]
    if {![dict exists $unit_sizes $leaf]} {
        error "no size is known for the unit leaf $leaf of {$call}"
    }
    set want [dict get $unit_sizes $leaf]
    set wrong [dict create]
    foreach item $placed {
        lassign $item device group
        if {$group eq "DUMMY"} {
            continue
        }
        set size [device_size $layout $context $device]
        if {$size ne $want} {
            dict lappend wrong [list $group $size] $device
        }
    }
    set failures {}
    dict for {key devices} $wrong {
        lassign $key group size
        lassign [centre [dict get [lindex $devices 0] box]] x y
        set count [llength $devices]
        set subject [expr {$count == 1 ? "the unit of $group at ([um $x], [um $y]) um is" \
            : "$count units of $group, the first at ([um $x], [um $y]) um, are"}]
        lappend failures "$subject [size_text $size], and $leaf of {$call} is [size_text $want]"
    }
    return $failures
}

# {kind W L} of a device in nm, with L along its current
proc check::device_size {layout context device} {
    lassign [dict get $device box] x0 y0 x1 y1
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    set kind [dict get $device kind]
    if {$kind eq "mim"} {
        return [list mim $width $height]
    }
    if {[current_axis $layout $context $device] eq "vertical"} {
        return [list $kind $width $height]
    }
    return [list $kind $height $width]
}

proc check::size_text {size} {
    lassign $size kind width length
    switch -- $kind {
        mim     { return "a MiM plate of [um $width] x [um $length] um" }
        res     { return "a resistor body of W [um $width] um and L [um $length] um" }
        default { return "an $kind of W [um $width] um and L [um $length] um" }
    }
}

# Whether a transistor's current or a resistor's runs up the layout or across
# it: from the sides of the channel that carry diffusion, or from the sides of
# the body that its contact heads touch
proc check::current_axis {layout context device} {
    set rects [dict get $layout rects]
    set box [dict get $device box]
    switch -- [dict get $device kind] {
        nfet - pfet {
            set sides [lsort [dict keys [terminals $rects [dict get $context [dict get $device kind]] $box]]]
        }
        res {
            lassign $box x0 y0 x1 y1
            set sides {}
            dict for {index root} [dict get $context poly] {
                lassign [lindex $rects $index] type rx0 ry0 rx1 ry1
                if {![touching [list $rx0 $ry0 $rx1 $ry1] $box]} {
                    continue
                }
                foreach {side hit} [list bottom [expr {$ry1 == $y0}] top [expr {$ry0 == $y1}] \
                                         left [expr {$rx1 == $x0}] right [expr {$rx0 == $x1}]] {
                    if {$hit && $side ni $sides} {
                        lappend sides $side
                    }
                }
            }
            set sides [lsort $sides]
        }
        default {
            error "a [dict get $device kind] has no current axis"
        }
    }
    switch -- $sides {
        {bottom top} { return vertical }
        {left right} { return horizontal }
    }
    lassign [centre $box] x y
    error "the [dict get $device kind] at ([um $x], [um $y]) um has terminals on {$sides}, expected two opposite sides"
}

# DIRECTION

# Drain net of a group of a pair, mirror or array
proc check::call_drain {call group} {
    switch -- [lindex $call 0] {
        cue::abba - cue::mirror { return D$group }
        cue::array              { return D }
    }
    error "the call {$call} has no drain rule"
}

proc check::unit_directions {layout context placed call} {
    set rects [dict get $layout rects]
    set nets [dict get $layout nets]
    set failures {}
    set index 0
    foreach run [runs $placed row] {
        set want [expr {$index % 2 ? "bottom" : "top"}]
        set row_name [expr {$index == 0 ? "the lowest row" : "row [expr {$index + 1}] from the bottom"}]
        foreach item $run {
            lassign $item device group
            if {$group eq "DUMMY"} {
                continue
            }
            lassign [centre [dict get $device box]] x y
            set where "the unit of $group at ([um $x], [um $y]) um"
            set sides [terminals $rects [dict get $context [dict get $device kind]] [dict get $device box]]
            if {[lsort [dict keys $sides]] ne {bottom top}} {
                lappend failures "$where conducts across its row, between its [join [lsort [dict keys $sides]] { and }] sides"
                continue
            }
            set drain [call_drain $call $group]
            set found {}
            dict for {side root} $sides {
                if {[net_name $layout [dict get $nets $root]] eq $drain} {
                    lappend found $side
                }
            }
            if {$found ne $want} {
                set upper [dict get {top upper bottom lower} $want]
                set actual [expr {[llength $found] == 1 ? "its [dict get {top upper bottom lower} $found] contact row" : "{$found}"}]
                lappend failures "$where drains into $actual, where the units of $row_name drain into the $upper one"
            }
        }
        incr index
    }
    return $failures
}

# PITCH
# Centres are kept doubled (low + high edge), so that every spacing is a whole
# number of nm and a 5 nm step is seen.

proc check::row_pitches {placed} {
    set failures {}
    foreach run [runs $placed row] {
        set centres [lmap item $run {
            lassign [dict get [lindex $item 0] box] x0 y0 x1 y1
            expr {$x0 + $x1}
        }]
        lassign [run_span $run row] low high
        foreach {index spacing least} [pitch_failures $centres] {
            set names [lmap item [lrange $run $index [expr {$index + 1}]] {
                lassign $item device group
                lassign [centre [dict get $device box]] x y
                expr {$group eq "DUMMY" ? "the dummy at x [um $x]" : "the unit of $group at x [um $x]"}
            }]
            lappend failures [format "in the row at y %s to %s um, %s and %s um stand %s um apart, where the row's pitch is %s um" \
                [um $low] [um $high] {*}$names [um [expr {$spacing / 2.0}]] [um [expr {$least / 2.0}]]]
        }
    }
    return $failures
}

# Neighbours whose spacing is not the least of the row, as {index spacing
# least} of the first of each two, from centres in order
proc check::pitch_failures {centres} {
    if {[llength $centres] < 2} {
        return {}
    }
    set spacings {}
    foreach a [lrange $centres 0 end-1] b [lrange $centres 1 end] {
        lappend spacings [expr {$b - $a}]
    }
    set least [tcl::mathfunc::min {*}$spacings]
    set result {}
    set index 0
    foreach spacing $spacings {
        if {$spacing != $least} {
            lappend result $index $spacing $least
        }
        incr index
    }
    return $result
}

# DUMMY TURN

proc check::dummy_turns {layout context placed} {
    set failures {}
    foreach run [runs $placed row] {
        set last [expr {[llength $run] - 1}]
        for {set index 0} {$index <= $last} {incr index} {
            lassign [lindex $run $index] dummy group
            if {$group ne "DUMMY"} {
                continue
            }
            set axis [current_axis $layout $context $dummy]
            foreach beside [list [expr {$index - 1}] [expr {$index + 1}]] {
                if {$beside < 0 || $beside > $last} {
                    continue
                }
                lassign [lindex $run $beside] unit unit_group
                if {$unit_group eq "DUMMY"} {
                    continue
                }
                set unit_axis [current_axis $layout $context $unit]
                if {$axis ne $unit_axis} {
                    lassign [centre [dict get $dummy box]] x y
                    lappend failures "the dummy at ([um $x], [um $y]) um conducts [axis_text $axis],\
                        the unit of $unit_group beside it [axis_text $unit_axis]"
                }
            }
        }
    }
    return $failures
}

proc check::axis_text {axis} {
    return [dict get {vertical "up the row's height" horizontal "along the row"} $axis]
}

# SPREAD
# Places are counted in units, so a centre stands half a place in from the
# edge of its unit. A group of m in N places must leave no stretch of N/m
# from either end to its first centre, and none of 2N/m between two of its
# centres; everything is multiplied by 2m to stay whole.

proc check::spread_failures {sequence} {
    set total [llength $sequence]
    set failures {}
    foreach group [lsort -unique $sequence] {
        set places [lsearch -all -exact $sequence $group]
        set count [llength $places]
        set limit [expr {2 * $total}]
        set share [format %.3g [expr {double($total) / $count}]]
        set text "group $group's $count [expr {$count == 1 ? "unit" : "units"}] in $total places"
        foreach {end stretch} [list left [expr {2 * [lindex $places 0] + 1}] \
                                    right [expr {2 * ($total - 1 - [lindex $places end]) + 1}]] {
            if {$stretch * $count >= $limit} {
                lappend failures "$text leave [format %.3g [expr {$stretch / 2.0}]] places from the $end end to the nearest, where they must leave less than $share"
            }
        }
        foreach a [lrange $places 0 end-1] b [lrange $places 1 end] {
            if {($b - $a) * $count >= $limit} {
                lappend failures "$text leave [expr {$b - $a}] places between places [expr {$a + 1}] and [expr {$b + 1}], where they must leave less than [format %.3g [expr {2.0 * $total / $count}]]"
            }
        }
    }
    return $failures
}

# ENCLOSURE

# {group {x0 y0 x1 y1}} of the doubled unit centres of every group but the dummies
proc check::group_spans {placed} {
    set spans [dict create]
    foreach item $placed {
        lassign $item device group
        if {$group eq "DUMMY"} {
            continue
        }
        lassign [dict get $device box] x0 y0 x1 y1
        set x [expr {$x0 + $x1}]
        set y [expr {$y0 + $y1}]
        if {![dict exists $spans $group]} {
            dict set spans $group [list $x $y $x $y]
        }
        lassign [dict get $spans $group] sx0 sy0 sx1 sy1
        dict set spans $group [list [expr {min($sx0, $x)}] [expr {min($sy0, $y)}] [expr {max($sx1, $x)}] [expr {max($sy1, $y)}]]
    }
    return $spans
}

# Failures of every group whose span holds another's inside it and reaches
# beyond it on both sides in x or in y
proc check::enclosure_failures {spans} {
    set failures {}
    foreach outer [lsort [dict keys $spans]] {
        lassign [dict get $spans $outer] ox0 oy0 ox1 oy1
        foreach inner [lsort [dict keys $spans]] {
            if {$inner eq $outer} {
                continue
            }
            lassign [dict get $spans $inner] ix0 iy0 ix1 iy1
            set inside [expr {$ix0 >= $ox0 && $iy0 >= $oy0 && $ix1 <= $ox1 && $iy1 <= $oy1}]
            set around [expr {($ox0 < $ix0 && $ox1 > $ix1) || ($oy0 < $iy0 && $oy1 > $iy1)}]
            if {$inside && $around} {
                lappend failures "the units of $outer enclose those of $inner: [span_text $outer $ox0 $oy0 $ox1 $oy1], [span_text $inner $ix0 $iy0 $ix1 $iy1]"
            }
        }
    }
    return $failures
}

proc check::span_text {group x0 y0 x1 y1} {
    set half [lmap value [list $x0 $x1 $y0 $y1] {um [expr {$value / 2.0}]}]
    return [format "%s's centres span x %s to %s um and y %s to %s um" $group {*}$half]
}
