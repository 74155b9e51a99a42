source [file join [file dirname [file normalize [info script]]] layout.tcl]

# ORIENTATION CHECK
# A quad's split-drain fingers, found in the layout as two channels on one
# source diffusion. For each finger the half that a field out of the die favours
# must drain into X and the other into Y, and the leaf's DA and DB pins must sit
# on X and Y. uses is the list of {instance cell} of the tile's own layout.
# Returns the failures; an empty list is a pass.

proc check::orientation {layout netlist uses} {
    variable conductors
    confirm $layout $netlist

    # split-drain instances of the netlist
    set splits {}
    set leaves {}
    dict for {name subckt} [dict get $netlist subckts] {
        set ports [dict get $subckt ports]
        if {"DA" in $ports && "DB" in $ports} {
            lappend leaves $name
        }
    }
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
    set halves {}
    set users [dict create]
    foreach channel [dict get $layout channels] {
        set sides [terminals $rects $diffusion [dict get $channel box]]
        lappend halves $sides
        foreach {side piece} $sides {
            dict lappend users $piece [expr {[llength $halves] - 1}]
        }
    }
    set fingers [dict create]
    set index 0
    foreach sides $halves channel [dict get $layout channels] {
        set shared {}
        foreach {side piece} $sides {
            if {[llength [dict get $users $piece]] == 2} {
                lappend shared $side
            }
        }
        if {[llength $shared] != 1} {
            lassign [centre [dict get $channel box]] x y
            error "layout: channel at ([um $x], [um $y]) um shares [llength $shared] diffusion sides, expected its source alone"
        }
        set source [lindex $shared 0]
        dict lappend fingers [dict get $sides $source] [dict create channel $index source $source \
            drain [dict get $sides [opposite $source]]]
        incr index
    }
    if {[dict size $fingers] != $count} {
        error "layout has [dict size $fingers] split-drain fingers, netlist $count"
    }

    set failures {}
    dict for {piece pair} $fingers {
        lassign $pair first second
        set boxes {}
        foreach half $pair {
            lappend boxes [dict get [lindex [dict get $layout channels] [dict get $half channel]] box]
        }
        lassign [centre [lindex $boxes 0]] x0 y0
        lassign [centre [lindex $boxes 1]] x1 y1
        set where "finger at ([um [expr {($x0 + $x1) / 2}]], [um [expr {($y0 + $y1) / 2}]]) um"
        if {[dict get $first source] ne [dict get $second source]} {
            lappend failures "$where: its halves carry current in different directions"
            continue
        }
        lassign [deflection [dict get $first source] $kind] dx dy
        set lead [expr {($x0 - $x1) * $dx + ($y0 - $y1) * $dy}]
        if {$lead == 0} {
            lappend failures "$where: its halves are not side by side across the current"
            continue
        }
        if {$lead < 0} {
            set pair [list $second $first]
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
