source [file join [file dirname [file normalize [info script]]] ring.tcl]

namespace eval check {
    # arguments that each catalogue procedure takes, least and most
    variable call_shapes {
        cue::quad     {1 2}
        cue::abba     {2 3}
        cue::mirror   {2 7}
        cue::array    {2 5}
        cue::mim      {2 2}
        cue::resistor {2 2}
        cue::wrap     {1 1}
    }

    # own checks that a cell of each procedure must be judged by
    variable call_checks {
        cue::quad     {ring orientation grid centroid units}
        cue::abba     {ring orientation grid centroid dummies units}
        cue::mirror   {ring orientation grid centroid dummies units}
        cue::array    {ring orientation grid centroid dummies units}
        cue::mim      {ring grid centroid dummies units}
        cue::resistor {ring orientation grid centroid dummies units}
        cue::wrap     {ring grid}
    }

    # ports of the leaves that a ring wrapper may hold, by leaf, as device
    # terminals: {drain source} and gate, or {R R} and R for a dummy
    variable wrap_leaves {
        nfet_unit  {nfet {{D S}}}
        nfet_split {nfet {{DA S} {DB S}}}
        nfet_dummy {nfet {{R R}} R}
        pfet_unit  {pfet {{D S}}}
        pfet_split {pfet {{DA S} {DB S}}}
        pfet_dummy {pfet {{R R}} R}
        nfet_half_unit  {nfet {{D S}}}
        nfet_half_dummy {nfet {{R R}} R}
        nfet_long_unit  {nfet {{D S}}}
        nfet_long_dummy {nfet {{R R}} R}
        pfet_narrow     {pfet {{D S}}}
    }

    # kit device of each family of row leaves that a pair, mirror or array takes
    variable row_devices {nfet nfet pfet pfet nfet_half nfet nfet_long nfet}
}

# CATALOGUE CALLS
# What a catalogue call asks of the netlist of the cell it draws, from the
# call's own arguments and the tile rules of the README, never from the
# generated netlist.

# The units, as a dict GROUP -> count, with the groups A, B, C ... in the order
# of the call's ratios, or * for the one leaf of a ring wrapper. A quad's count
# is its fingers per quadrant, and A holds two quadrants. A call that names no
# known procedure, or a count that is not a whole number above zero, is
# refused.
proc check::call_units {call} {
    variable call_shapes
    set words [lassign $call command]
    if {![dict exists $call_shapes $command]} {
        error "catalogue: no unit count for the call {$call}"
    }
    lassign [dict get $call_shapes $command] least most
    if {[llength $words] < $least || [llength $words] > $most} {
        error "catalogue: the call {$call} has [llength $words] arguments, $command takes $least to $most"
    }
    switch -- $command {
        cue::quad     { set counts [lrepeat 2 [lindex $words 0]] }
        cue::abba     { set counts [lrepeat 2 [lindex $words 1]] }
        cue::mirror   { set counts [lindex $words 1] }
        cue::array    { set counts [list [lindex $words 1]] }
        cue::mim      { set counts [lindex $words 1] }
        cue::resistor { set counts [list [lindex $words 1]] }
        cue::wrap     { return [dict create * 1] }
    }
    if {[llength $counts] == 0 || [llength $counts] > 26} {
        error "catalogue: the call {$call} gives [llength $counts] groups"
    }
    set units [dict create]
    set letter 65
    foreach count $counts {
        if {![regexp {^[1-9][0-9]*$} $count]} {
            error "catalogue: the call {$call} gives the count '$count'"
        }
        if {$command eq "cue::quad"} {
            set count [expr {2 * $count}]
        }
        dict set units [format %c $letter] $count
        incr letter
    }
    return $units
}

# The dummies: two for every row of a pair, a mirror or an array, one at each
# end. A pair takes two rows when its A B B A groups divide evenly and one row
# otherwise, and a mirror or an array the rows its call gives (one by default).
# A resistor string has one dummy at each end. A MiM array is the most nearly
# square one of exactly its units, inside a ring of dummies one unit wide. A
# quad and a ring wrapper have none.
proc check::call_dummies {call} {
    set units [call_units $call]
    set words [lassign $call command]
    switch -- $command {
        cue::abba {
            set side [dict get $units A]
            if {$side % 2} {
                error "catalogue: the call {$call} gives an odd count a side, and a pair is built of A B B A groups"
            }
            return [expr {($side / 2) % 2 ? 2 : 4}]
        }
        cue::mirror - cue::array {
            lassign [call_options $call] well rows
            return [expr {2 * $rows}]
        }
        cue::resistor {
            return 2
        }
        cue::mim {
            set total 0
            dict for {group count} $units {
                incr total $count
            }
            set rows 1
            for {set r 1} {$r * $r <= $total} {incr r} {
                if {$total % $r == 0} {
                    set rows $r
                }
            }
            set columns [expr {$total / $rows}]
            return [expr {($rows + 2) * ($columns + 2) - $total}]
        }
    }
    return 0
}

# The options of a mirror or an array, ?well? ?-rows 1|2? ?-sources shared|split?,
# as {well rows sources}; a value out of those, an unknown option, or split
# sources in an array or with a well on S, is refused
proc check::call_options {call} {
    set words [lrange $call 3 end]
    set well ""
    if {[llength $words] % 2} {
        set words [lassign $words well]
        if {[string match -* $well]} {
            error "catalogue: the call {$call} gives the option '$well' no value"
        }
    }
    set options [dict create -rows 1 -sources shared]
    foreach {option value} $words {
        if {![dict exists $options $option]} {
            error "catalogue: the call {$call} gives the option '$option', expected -rows or -sources"
        }
        dict set options $option $value
    }
    set rows [dict get $options -rows]
    set sources [dict get $options -sources]
    if {$rows ni {1 2}} {
        error "catalogue: the call {$call} asks for $rows rows, a mirror or array takes one or two"
    }
    if {$sources ni {shared split}} {
        error "catalogue: the call {$call} gives the sources '$sources', expected shared or split"
    }
    if {$sources eq "split" && ([lindex $call 0] eq "cue::array" || $well eq "S")} {
        error "catalogue: the call {$call} splits sources that must be one net S"
    }
    return [list $well $rows $sources]
}

# Body rail of the call's device, one of those its ring may sit on
# (ring_rails): VSS for an nfet, VDD or S for a pfet well, the first by default
proc check::call_rail {call device well} {
    variable ring_rails
    if {$device ni {nfet pfet}} {
        error "catalogue: the call {$call} names the device '$device', expected nfet or pfet"
    }
    set allowed [dict get $ring_rails $device]
    if {$well eq ""} {
        return [lindex $allowed 0]
    }
    if {$well ni $allowed} {
        error "catalogue: the call {$call} puts the body of its $device on '$well'"
    }
    return $well
}

# The nets of every unit of each group and of every dummy, as a dict with
#   groups: GROUP -> the sorted device terminals of one unit (net_terminals)
#   dummy:  the terminals of each dummy device
#   string: 1 where the units are held as one series string instead
# The port names are those of the README's tile tables: a pair's A on DA and
# GA, B on DB and GB; a mirror's group X on DX and the shared gate G; a quad's
# two halves on X and Y with A's source SA and B's SB; MiM group X from its own
# top plate X to BOT; a resistor string from R0 to R1. Every source is S, and
# every dummy of a MOS tile has all its terminals on the rail. A MiM dummy's
# plates are both on BOT; a resistor dummy is on VSS at both heads.
proc check::call_nets {call} {
    variable wrap_leaves
    variable row_devices
    set units [call_units $call]
    set words [lassign $call command]
    set groups [dict create]
    set rule [dict create]
    switch -- $command {
        cue::quad {
            lassign $words fingers device
            set device [expr {$device eq "" ? "nfet" : $device}]
            set rail [call_rail $call $device ""]
            foreach {group source} {A SA B SB} {
                dict set groups $group [lsort [list [list $device G [lsort [list X $source]] $rail] \
                    [list $device G [lsort [list Y $source]] $rail]]]
            }
        }
        cue::abba - cue::mirror - cue::array {
            set family [lindex $words 0]
            if {![dict exists $row_devices $family]} {
                error "catalogue: the call {$call} names the device '$family', expected one of [join [dict keys $row_devices] {, }]"
            }
            set device [dict get $row_devices $family]
            set well [lindex $words 2]
            set sources shared
            if {$command ne "cue::abba"} {
                lassign [call_options $call] well rows sources
            }
            set rail [call_rail $call $device $well]
            dict for {group count} $units {
                set gate [expr {$command eq "cue::abba" ? "G$group" : "G"}]
                set drain [expr {$command eq "cue::array" ? "D" : "D$group"}]
                set source [expr {$sources eq "split" ? "S$group" : "S"}]
                dict set groups $group [list [list $device $gate [lsort [list $drain $source]] $rail]]
            }
            dict set rule dummy [list $device $rail [list $rail $rail] $rail]
        }
        cue::mim {
            dict for {group count} $units {
                dict set groups $group [list [list mim $group BOT]]
            }
            dict set rule dummy [list mim BOT BOT]
        }
        cue::resistor {
            dict set rule string 1
            dict set rule dummy [list res {VSS VSS} VSS]
        }
        cue::wrap {
            set leaf [lindex $words 0]
            if {![dict exists $wrap_leaves $leaf]} {
                error "catalogue: the call {$call} names no leaf that a ring wrapper holds"
            }
            lassign [dict get $wrap_leaves $leaf] device ends gate
            set gate [expr {$gate eq "" ? "G" : $gate}]
            set rail [call_rail $call $device ""]
            dict set groups * [lsort [lmap pair $ends {list $device $gate [lsort $pair] $rail}]]
        }
    }
    dict set rule groups $groups
    return $rule
}

# Terminals of a netlist device: a MOS by kind, gate, its two diffusions in
# either order, and body; a MiM capacitor by its top plate, then its bottom
# plate; a resistor by its two ends in either order and its body
proc check::net_terminals {device} {
    set kind [device_kind [dict get $device model]]
    set nodes [dict get $device nodes]
    switch -- $kind {
        nfet - pfet {
            lassign $nodes drain gate source body
            return [list $kind $gate [lsort [list $drain $source]] $body]
        }
        mim {
            return [list mim {*}[lrange $nodes 0 1]]
        }
        res {
            return [list res [lsort [lrange $nodes 0 1]] [expr {[llength $nodes] > 2 ? [lindex $nodes 2] : "VSS"}]]
        }
    }
}

proc check::terminals_text {terminals} {
    set words [lassign $terminals kind]
    switch -- $kind {
        nfet - pfet {
            lassign $words gate ends body
            return "$kind on gate $gate, diffusions {$ends}, body $body"
        }
        mim {
            lassign $words top bottom
            return "MiM from $top to $bottom"
        }
        res {
            lassign $words ends body
            return "resistor across {$ends}, body $body"
        }
    }
    return "{$terminals}"
}

proc check::unit_text {devices} {
    return [join [lmap device $devices {terminals_text $device}] "; "]
}

# Units of the netlist's top cell by group, dummies under DUMMY; an instance
# named neither X<group><n> nor XDUMMY<n> counts under *
proc check::netlist_units {netlist} {
    set units [dict create]
    foreach instance [dict get $netlist instances] {
        dict incr units [instance_group [dict get $instance name]]
    }
    return $units
}

# Group of a top-level instance from its name: X<GROUP><n> is a unit of GROUP,
# XDUMMY<n> a dummy (DUMMY), and any other name is *
proc check::instance_group {name} {
    if {[regexp {^XDUMMY\d+$} $name]} {
        return DUMMY
    }
    return [expr {[regexp {^X([A-Z])\d+$} $name -> group] ? $group : "*"}]
}

proc check::units_text {units} {
    set parts {}
    foreach group [lsort [dict keys $units]] {
        set count [dict get $units $group]
        if {$group eq "*"} {
            lappend parts "$count [expr {$count == 1 ? "leaf" : "leaves"}]"
        } elseif {$group ne "DUMMY"} {
            lappend parts "$group $count"
        }
    }
    return [expr {[llength $parts] ? [join $parts {, }] : "no unit"}]
}

# The netlist must hold the units and the dummies that the catalogue's call
# asks for
proc check::confirm_units {netlist call} {
    set want [call_units $call]
    set have [netlist_units $netlist]
    set dummies [expr {[dict exists $have DUMMY] ? [dict get $have DUMMY] : 0}]
    dict unset have DUMMY
    if {[lsort -stride 2 $want] ne [lsort -stride 2 $have]} {
        error "the catalogue's call {$call} asks for [units_text $want], the netlist holds [units_text $have]"
    }
    set asked [call_dummies $call]
    if {$dummies != $asked} {
        error "the catalogue's call {$call} asks for $asked [expr {$asked == 1 ? "dummy" : "dummies"}], the netlist holds $dummies"
    }
}

# Every unit of a group must sit on the nets that the catalogue's call names
# for that group, and every dummy on the rail (call_nets); units held as a
# string must form one (confirm_string). Failures that share a group and
# terminals are told once.
proc check::confirm_nets {netlist call} {
    set rule [call_nets $call]
    set units [dict create]
    foreach device [dict get $netlist devices] {
        set instance [lindex [split [dict get $device path] /] 0]
        dict lappend units $instance [net_terminals $device]
    }
    set wrong [dict create]
    set string {}
    dict for {instance devices} $units {
        set group [instance_group $instance]
        set devices [lsort $devices]
        if {$group eq "DUMMY"} {
            set want [dict get $rule dummy]
            foreach device $devices {
                if {$device ne $want} {
                    dict lappend wrong [list "a dummy" $device [terminals_text $want]] $instance
                }
            }
        } elseif {[dict exists $rule string]} {
            lappend string $instance $devices
        } elseif {![dict exists $rule groups $group]} {
            dict lappend wrong [list "no group" $devices ""] $instance
        } elseif {$devices ne [dict get $rule groups $group]} {
            dict lappend wrong [list "group $group" $devices [unit_text [dict get $rule groups $group]]] $instance
        }
    }
    set failures {}
    dict for {key instances} $wrong {
        lassign $key what devices want
        set verb [expr {[llength $instances] == 1 ? "is" : "are"}]
        if {$what eq "no group"} {
            lappend failures "[join $instances {, }] $verb in no group of {$call}"
        } elseif {$what eq "a dummy"} {
            lappend failures "[join $instances {, }] $verb [terminals_text $devices], where a dummy of {$call} is $want"
        } else {
            lappend failures "[join $instances {, }] $verb [unit_text $devices], where $what of {$call} is $want"
        }
    }
    if {[dict exists $rule string]} {
        if {[catch {confirm_string $string} message]} {
            lappend failures "the units of {$call} $message"
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures "; and "]
    }
}

# Units given as {instance devices ...}, each one resistor on VSS, must join
# end to end into one string from R0 to R1
proc check::confirm_string {units} {
    set ends [dict create]
    set degree [dict create]
    foreach {instance devices} $units {
        if {[llength $devices] != 1 || [lindex $devices 0 0] ne "res" || [lindex $devices 0 2] ne "VSS"} {
            error "are not one string: $instance is [unit_text $devices], expected one resistor on VSS"
        }
        set pair [lindex $devices 0 1]
        if {[lindex $pair 0] eq [lindex $pair 1]} {
            error "are not one string: $instance has both ends on [lindex $pair 0]"
        }
        dict set ends $instance $pair
        foreach node $pair {
            dict incr degree $node
        }
    }
    foreach node [lsort [dict keys $degree]] {
        set want [expr {$node in {R0 R1} ? 1 : 2}]
        if {[dict get $degree $node] != $want} {
            set count [dict get $degree $node]
            error "are not one string: $node joins $count unit [expr {$count == 1 ? "end" : "ends"}], expected $want"
        }
    }
    foreach node {R0 R1} {
        if {![dict exists $degree $node]} {
            error "are not one string: no unit ends on $node"
        }
    }
    set node R0
    set left $ends
    while {$node ne "R1"} {
        set next ""
        dict for {instance pair} $left {
            if {$node in $pair} {
                set next $instance
                break
            }
        }
        if {$next eq ""} {
            error "are not one string: the string from R0 stops at $node"
        }
        set pair [dict get $left $next]
        set node [lindex $pair [expr {[lindex $pair 0] eq $node}]]
        dict unset left $next
    }
    if {[dict size $left] > 0} {
        error "are not one string: [join [lsort [dict keys $left]] {, }] [expr {[dict size $left] == 1 ? "is" : "are"}] off the string from R0 to R1"
    }
}

# The checks that the catalogue names for a cell must include those that its
# procedure asks for; returns the failures
proc check::confirm_checks {call checks} {
    variable call_checks
    set command [lindex $call 0]
    if {![dict exists $call_checks $command]} {
        return [list "the catalogue's call {$call} names no known procedure"]
    }
    set want [dict get $call_checks $command]
    set missing {}
    foreach name $want {
        if {$name ni $checks} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        return [list "the catalogue names [expr {[llength $checks] ? "the checks {$checks}" : "no check"}] for it, and a $command cell takes {$want}"]
    }
    return {}
}

# SIGN-OFF LISTS
# Every catalogue cell must be in the sign-off's cell list, so that drc, lvs,
# pex and lef judge it, and every cell that the sign-off lists or names must be
# one of the catalogue's. The cells come from checks/signoff_cells.py, which
# reads the configuration and its includes. Returns the failures.
proc check::confirm_signoff {cells config} {
    variable root
    if {[catch {exec python3 [file join $root checks signoff_cells.py] $config $root 2>@1} output]} {
        return [list "cannot read the sign-off's cells: [string trim $output]"]
    }
    set listed {}
    set failures {}
    foreach line [split [string trim $output] \n] {
        if {$line eq "" && [string trim $output] eq ""} {
            continue
        } elseif {[regexp {^list (\S+)$} $line -> cell]} {
            if {$cell in $listed} {
                lappend failures "[file tail $config] lists $cell twice"
            }
            lappend listed $cell
        } elseif {[regexp {^name (\S+) (.+)$} $line -> cell where]} {
            if {$cell ni $cells} {
                lappend failures "[file tail $config] names $cell in $where, and the catalogue holds no such cell"
            }
        } else {
            lappend failures "cannot read the sign-off's cells: '$line'"
        }
    }
    foreach cell $cells {
        if {$cell ni $listed} {
            lappend failures "[file tail $config] does not list $cell, so drc, lvs, pex and lef never judge it"
        }
    }
    foreach cell [lsort -unique $listed] {
        if {$cell ni $cells} {
            lappend failures "[file tail $config] lists $cell, and the catalogue holds no such cell"
        }
    }
    return $failures
}
