source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval check {
    # tap conductor that a ring of each device kind is drawn in
    variable ring_taps {nfet ptap pfet ntap mim ptap res ptap}

    # rails that the ring of each device kind may be on: an nfet tile sits on
    # VSS, a pfet well on VDD or on the tile's own source net S, never on a low
    # net that would forward-bias the sources
    variable ring_rails {nfet {VSS} pfet {VDD S} mim {VSS} res {VSS}}

    # what runs along a ring, with the largest gap allowed between neighbours
    # along a side, and between a corner and the first one, in nm: a tap
    # contact on every 0.34 um contact pitch, an mcon on every other one, and
    # an unbroken metal1 strap
    variable ring_cuts {
        tap   {340 {psubdiffcont nsubdiffcont} "tap contacts"}
        mcon  {680 {viali} "mcon"}
        strap {0 {metal1 viali} "metal1 strap"}
    }
}

# RING CHECK
# Every device must lie inside a closed tap ring whose net carries exactly one
# pin, the rail of the devices' bodies: the body node of the netlist's MOS, VSS
# for MiM capacitors and resistors. That rail must be one that the device kind
# may sit on (ring_rails). A pfet channel must also sit in n-well on that rail.
# Along every side of each ring the tap contacts, the mcon that tie them to
# metal1 and the metal1 strap may leave no gap wider than their limit
# (ring_cuts), so that the ring ties the substrate or well all round and not
# through one side. Returns the
# failures; an empty list is a pass.

proc check::ring {layout netlist} {
    variable conductors
    variable ring_taps
    variable ring_rails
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
        set allowed [dict get $ring_rails $kind]
        if {$body ni $allowed} {
            error "netlist: body of [dict get $device path] is on $body, expected [join $allowed { or }]"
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
    set members [dict create]
    dict for {index root} [regions $rects [dict get $conductors $tap]] {
        dict lappend pieces $root [lrange [lindex $rects $index] 1 4]
        dict lappend members $root $index
    }

    # rail pins of the pieces that close round each device
    set points {}
    foreach device [dict get $layout devices] {
        lappend points [centre [dict get $device box]]
    }
    set rings [lrepeat [llength $points] {}]
    set held [dict create]
    dict for {root boxes} $pieces {
        set ports [net_ports $layout [dict get $layout nets $root]]
        set index 0
        foreach inside [encloses $boxes $points] {
            if {$inside} {
                lset rings $index [linsert [lindex $rings $index] end $ports]
                dict lappend held $root [dict get [lindex [dict get $layout devices] $index] box]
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

    # cuts along each ring that holds a device
    dict for {root boxes} $held {
        lappend failures {*}[ring_gaps $layout $tap [dict get $members $root] [bounds $boxes]]
    }
    return $failures
}

proc check::bounds {boxes} {
    set xs {}
    set ys {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# CUTS ALONG A RING
# The ring's hole is found by looking out from the middle of the held devices
# to the nearest tap in each direction. A rect of the ring belongs to each side
# whose band, beyond the hole, it reaches into, so a corner piece, a corner cut
# or a strap that runs round a corner belongs to two sides. Each side runs from
# one end of its tap to the other, and the cuts' extents along it leave gaps;
# the widest must not pass the limit. A tap contact counts when it lies in the
# ring's tap, an mcon or a piece of strap when it shares area with the ring's
# tap and is on the ring's net. Returns one failure for each side and kind of
# cut whose widest gap is too wide.

proc check::ring_gaps {layout tap indices held} {
    variable ring_cuts
    set rects [dict get $layout rects]
    set nets [dict get $layout nets]
    set net [dict get $nets [lindex $indices 0]]
    set boxes [lmap index $indices {lrange [lindex $rects $index] 1 4}]
    set spatial [spatial_index $boxes]
    lassign [hole $boxes [centre $held]] hx0 hy0 hx1 hy1

    # each side's ends along the side; the rect that gave the hole its edge on a
    # side lies on that side, so no side is empty
    set ends [dict create]
    foreach side {bottom top left right} {
        set low {}
        set high {}
        foreach box $boxes {
            if {[on_side $side $box $hx0 $hy0 $hx1 $hy1]} {
                lassign [along $side $box] from to
                lappend low $from
                lappend high $to
            }
        }
        dict set ends $side [list [tcl::mathfunc::min {*}$low] [tcl::mathfunc::max {*}$high]]
    }

    set failures {}
    dict for {cut rule} $ring_cuts {
        lassign $rule limit types noun
        set found {}
        if {$cut eq "tap"} {
            foreach index $indices {
                if {[lindex $rects $index 0] in $types} {
                    lappend found [lrange [lindex $rects $index] 1 4]
                }
            }
        } else {
            foreach index [indices $rects $types] {
                set box [lrange [lindex $rects $index] 1 4]
                if {[dict get $nets $index] != $net} {
                    continue
                }
                foreach position [near $spatial $box] {
                    if {[shares_area $box [lindex $boxes $position]]} {
                        lappend found $box
                        break
                    }
                }
            }
        }

        dict for {side span} $ends {
            set spans {}
            foreach box $found {
                if {[on_side $side $box $hx0 $hy0 $hx1 $hy1]} {
                    lappend spans [along $side $box]
                }
            }
            set axis [expr {$side in {bottom top} ? "x" : "y"}]
            lassign [widest_gap $spans {*}$span] gap from to
            if {$gap > $limit} {
                if {[llength $spans] == 0} {
                    lappend failures "the $tap ring's $side side has no $noun"
                } else {
                    lappend failures [format "the %s ring's %s side leaves %s um without %s, %s from %s to %s um, limit %s um" \
                        $tap $side [um $gap] $noun $axis [um $from] [um $to] [um $limit]]
                }
            }
        }
    }
    return $failures
}

# Inner edges of a ring round a point: the nearest rect edge that crosses the
# point's row or column in each direction. A rect spans a row from its lower
# edge up to its upper one, so of two that abut on the row one counts.
proc check::hole {boxes point} {
    lassign $point px py
    set left {}
    set right {}
    set bottom {}
    set top {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        if {$y0 <= $py && $py < $y1} {
            if {$x1 <= $px} { lappend left $x1 }
            if {$x0 >= $px} { lappend right $x0 }
        }
        if {$x0 <= $px && $px < $x1} {
            if {$y1 <= $py} { lappend bottom $y1 }
            if {$y0 >= $py} { lappend top $y0 }
        }
    }
    foreach side {left right bottom top} {
        if {[llength [set $side]] == 0} {
            error "no ring edge $side of ([um $px], [um $py]) um"
        }
    }
    return [list [tcl::mathfunc::max {*}$left] [tcl::mathfunc::max {*}$bottom] \
        [tcl::mathfunc::min {*}$right] [tcl::mathfunc::min {*}$top]]
}

proc check::on_side {side box hx0 hy0 hx1 hy1} {
    lassign $box x0 y0 x1 y1
    switch -- $side {
        bottom { return [expr {$y0 < $hy0}] }
        top    { return [expr {$y1 > $hy1}] }
        left   { return [expr {$x0 < $hx0}] }
        right  { return [expr {$x1 > $hx1}] }
    }
}

proc check::along {side box} {
    lassign $box x0 y0 x1 y1
    return [expr {$side in {bottom top} ? [list $x0 $x1] : [list $y0 $y1]}]
}

# Widest stretch of the line from start to end that none of the spans covers,
# as {gap from to}; the first of equal stretches is given
proc check::widest_gap {spans start end} {
    set best [list 0 $start $start]
    set reach $start
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span from to
        if {$from - $reach > [lindex $best 0]} {
            set best [list [expr {$from - $reach}] $reach $from]
        }
        set reach [expr {max($reach, $to)}]
    }
    if {$end - $reach > [lindex $best 0]} {
        set best [list [expr {$end - $reach}] $reach $end]
    }
    return $best
}

# Pins on the n-well under a box, or "none" when the well leaves part of it bare.
# Magic saves a flat plane as tiles that do not overlap, so the overlaps add up
# to the covered area.
proc check::well_ports {layout box} {
    return [well_names $layout $box [list net_ports $layout]]
}

# The same with each net root named by a command prefix
proc check::well_names {layout box namer} {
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
                lappend ports {*}[{*}$namer [dict get $layout nets $index]]
            }
        }
        incr index
    }
    if {$covered < ($x1 - $x0) * ($y1 - $y0)} {
        return none
    }
    return [lsort -unique $ports]
}
