source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval check {
    # tap conductor that a ring of each device kind is drawn in
    variable ring_taps {nfet ptap pfet ntap mim ptap res ptap}
}

# RING CHECK
# Every device must lie inside a closed tap ring whose net carries exactly one
# pin, the rail of the devices' bodies: the body node of the netlist's MOS, VSS
# for MiM capacitors and resistors. A pfet channel must also sit in n-well on
# that rail. Returns the failures; an empty list is a pass.

proc check::ring {layout netlist} {
    variable conductors
    variable ring_taps
    confirm $layout $netlist

    set rails {}
    set taps {}
    foreach device [dict get $netlist devices] {
        set kind [device_kind [dict get $device model]]
        set nodes [dict get $device nodes]
        switch -- $kind {
            nfet - pfet { set body [lindex $nodes 3] }
            mim         { set body VSS }
            res         { set body [expr {[llength $nodes] > 2 ? [lindex $nodes 2] : "VSS"}] }
        }
        if {$kind in {mim res} && $body ne "VSS"} {
            error "netlist: body of [dict get $device path] is on $body, expected VSS"
        }
        if {$body ni $rails} {
            lappend rails $body
        }
        set tap [dict get $ring_taps $kind]
        if {$tap ni $taps} {
            lappend taps $tap
        }
    }
    if {[llength $rails] != 1 || [llength $taps] != 1} {
        error "bodies on {$rails} in {$taps} rings, expected one rail in one kind of ring"
    }
    set rail [lindex $rails 0]
    set tap [lindex $taps 0]
    if {$rail ni [dict get $netlist ports]} {
        error "netlist: the ring's rail $rail is not a port of [dict get $netlist top]"
    }

    # tap pieces, each one touching set of rects
    set rects [dict get $layout rects]
    set pieces [dict create]
    dict for {index root} [regions $rects [dict get $conductors $tap]] {
        dict lappend pieces $root [lrange [lindex $rects $index] 1 4]
    }

    # rail pins of the pieces that close round each device
    set points {}
    foreach device [dict get $layout devices] {
        lappend points [centre [dict get $device box]]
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
    foreach point $points found $rings device [dict get $layout devices] {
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
        if {[dict get $device kind] eq "pfet"} {
            set wells [well_ports $layout [dict get $device box]]
            if {$wells eq "none"} {
                lappend failures "$where is not covered by n-well"
            } elseif {$wells ne [list $rail]} {
                lappend failures "$where: its n-well is on {$wells}, not on $rail"
            }
        }
    }
    return $failures
}

# Pins on the n-well under a box, or "none" when the well leaves part of it bare.
# Magic saves a flat plane as tiles that do not overlap, so the overlaps add up
# to the covered area.
proc check::well_ports {layout box} {
    lassign $box x0 y0 x1 y1
    set covered 0
    set ports {}
    set index 0
    foreach rect [dict get $layout rects] {
        lassign $rect type rx0 ry0 rx1 ry1
        if {$type eq "nwell"} {
            set dx [expr {min($x1, $rx1) - max($x0, $rx0)}]
            set dy [expr {min($y1, $ry1) - max($y0, $ry0)}]
            if {$dx > 0 && $dy > 0} {
                incr covered [expr {$dx * $dy}]
                lappend ports {*}[net_ports $layout [dict get $layout nets $index]]
            }
        }
        incr index
    }
    if {$covered < ($x1 - $x0) * ($y1 - $y0)} {
        return none
    }
    return [lsort -unique $ports]
}
