source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval check {
    # tap conductor that a ring of each device kind is drawn in
    variable ring_taps {nfet ptap}
}

# RING CHECK
# Every channel must lie inside a closed tap ring whose net carries exactly one
# pin, the rail that the netlist puts on the devices' bodies. Returns the
# failures; an empty list is a pass.

proc check::ring {layout netlist} {
    variable conductors
    variable ring_taps
    confirm $layout $netlist

    set rails {}
    set kinds {}
    foreach device [dict get $netlist devices] {
        set model [dict get $device model]
        if {![regexp {^sky130_fd_pr__([np]fet)_} $model -> kind] || ![dict exists $ring_taps $kind]} {
            error "no ring rule for [dict get $device path] ($model)"
        }
        set body [lindex [dict get $device nodes] 3]
        if {$body ni $rails} {
            lappend rails $body
        }
        if {$kind ni $kinds} {
            lappend kinds $kind
        }
    }
    if {[llength $rails] != 1 || [llength $kinds] != 1} {
        error "bodies on {$rails} for {$kinds}, expected one rail for one kind of device"
    }
    set rail [lindex $rails 0]
    set tap [dict get $ring_taps [lindex $kinds 0]]

    # tap pieces, each one touching set of rects
    set rects [dict get $layout rects]
    set pieces [dict create]
    dict for {index root} [regions $rects [dict get $conductors $tap]] {
        dict lappend pieces $root [lrange [lindex $rects $index] 1 4]
    }

    # rail pins of the pieces that close round each channel
    set points {}
    foreach channel [dict get $layout channels] {
        lappend points [centre [dict get $channel box]]
    }
    set rings [lrepeat [llength $points] {}]
    dict for {root boxes} $pieces {
        set ports [net_ports $layout [dict get $layout nets $root]]
        set index 0
        foreach inside [encloses $boxes $points] {
            if {$inside} {
                lset rings $index [linsert [lindex $rings $index] end $ports]
            }
            incr index
        }
    }

    set failures {}
    foreach point $points found $rings {
        set where "device at ([um [lindex $point 0]], [um [lindex $point 1]]) um"
        if {[llength $found] == 0} {
            lappend failures "$where lies in no closed $tap ring"
        } elseif {[list $rail] ni $found} {
            set seen [lindex $found 0]
            if {[llength $seen] == 0} {
                lappend failures "$where: its ring reaches no pin, so it is not contacted to $rail"
            } else {
                lappend failures "$where: its ring is on {$seen}, not on $rail"
            }
        }
    }
    return $failures
}
