source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval check {
    # Conductors of the sky130A Magic types. A contact type belongs to both of
    # the layers it joins, so it links their groups. As in Magic, a channel joins
    # the poly round it, the MiM top plate reaches metal4 through its contact and
    # the n-well joins the ntap it holds.
    variable conductors {
        ndiff  {ndiff ndiffc}
        pdiff  {pdiff pdiffc}
        ptap   {psubdiff psubdiffcont}
        ntap   {nsubdiff nsubdiffcont}
        nwell  {nwell nsubdiff nsubdiffcont}
        poly   {poly polycont xpolycontact nmos pmos}
        li     {locali ndiffc pdiffc psubdiffcont nsubdiffcont polycont xpolycontact viali}
        metal1 {metal1 viali via1}
        metal2 {metal2 via1 via2}
        metal3 {metal3 via2 via3}
        mimcap {mimcap mimcapcontact}
        metal4 {metal4 via3 mimcapcontact}
    }

    # device kinds and the types that make up one device's body
    variable device_types {
        nfet {nmos}
        pfet {pmos}
        mim  {mimcap mimcapcontact}
        res  {ppolyres}
    }
}

# FLAT LAYOUT
# Reads a flat .mag as Magic saves it: rects by type and labels, in nm.

proc check::parse_mag {text} {
    set lines [split [string trimright $text] \n]
    if {[lindex $lines 0] ne "magic" || [lindex $lines end] ne "<< end >>"} {
        error "layout: not a complete .mag file"
    }
    set scale 10
    set section ""
    set rects {}
    set labels {}
    set number 1
    foreach line [lrange $lines 1 end-1] {
        incr number
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        if {[regexp {^(tech|timestamp) } $line] || ($section eq "properties" && [string match "string *" $line])} {
            continue
        }
        if {[regexp {^magscale (\d+) (\d+)$} $line -> num den]} {
            set scale [expr {10.0 * $num / $den}]
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1] && $section ni {"" labels properties}} {
            if {$section ne "checkpaint"} {
                lappend rects [list $section $x0 $y0 $x1 $y1]
            }
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) -?\d+ (\S+)$} $line -> type x0 y0 x1 y1 name] && $section eq "labels"} {
            lappend labels [dict create type $type rect [list $x0 $y0 $x1 $y1] name $name port 0]
        } elseif {[regexp {^port \d+ } $line] && [llength $labels] > 0} {
            lset labels end [dict replace [lindex $labels end] port 1]
        } else {
            error "layout line $number: cannot read '$line'"
        }
    }

    # everything from here on is in nm
    set nm_rects {}
    foreach rect $rects {
        lassign $rect type x0 y0 x1 y1
        lappend nm_rects [list $type {*}[to_nm $scale $x0 $y0 $x1 $y1]]
    }
    set nm_labels {}
    foreach label $labels {
        dict set label rect [to_nm $scale {*}[dict get $label rect]]
        lappend nm_labels $label
    }
    return [dict create rects $nm_rects labels $nm_labels]
}

proc check::to_nm {scale args} {
    set result {}
    foreach value $args {
        lappend result [expr {round($value * $scale)}]
    }
    return $result
}

proc check::um {value} {
    return [format %.3f [expr {$value / 1000.0}]]
}

# RECTANGLES
# Two rects of one conductor connect when they share area or a length of edge;
# a shared corner alone does not connect, as in Magic.

proc check::touching {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set dy [expr {min($ay1, $by1) - max($ay0, $by0)}]
    return [expr {$dx >= 0 && $dy >= 0 && ($dx > 0 || $dy > 0)}]
}

proc check::find {parents index} {
    upvar $parents parent
    while {$parent($index) != $index} {
        set parent($index) $parent($parent($index))
        set index $parent($index)
    }
    return $index
}

# Joins the touching rects among the given indices of a rect list
proc check::join_touching {parents rects indices} {
    upvar $parents parent
    set keyed [lmap index $indices {list [lindex $rects $index 1] $index}]
    set order [lmap pair [lsort -integer -index 0 $keyed] {lindex $pair 1}]
    set count [llength $order]
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $order $i]
        set box_a [lrange [lindex $rects $a] 1 4]
        set right [lindex $box_a 2]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $order $j]
            set box_b [lrange [lindex $rects $b] 1 4]
            if {[lindex $box_b 0] > $right} {
                break
            }
            if {[touching $box_a $box_b]} {
                set parent([find parent $a]) [find parent $b]
            }
        }
    }
}

# Indices of the rects of the given types
proc check::indices {rects types} {
    set result {}
    set index 0
    foreach rect $rects {
        if {[lindex $rect 0] in $types} {
            lappend result $index
        }
        incr index
    }
    return $result
}

# Component root of each rect of the given types, with touching rects of those
# types joined
proc check::regions {rects types} {
    set indices [indices $rects $types]
    foreach index $indices {
        set parent($index) $index
    }
    join_touching parent $rects $indices
    set result [dict create]
    foreach index $indices {
        dict set result $index [find parent $index]
    }
    return $result
}

# SPATIAL INDEX
# Each box is filed under every square of a 2 um grid that it reaches, its
# edges included, so that the boxes filed near a box hold every box that
# touches or overlaps it. Coordinates are whole nm, and Tcl's integer division
# rounds down, also below zero.

namespace eval check {
    variable square_nm 2000
}

# Keys of the squares that a box reaches
proc check::squares {box} {
    variable square_nm
    lassign $box x0 y0 x1 y1
    set keys {}
    for {set i [expr {$x0 / $square_nm}]} {$i <= $x1 / $square_nm} {incr i} {
        for {set j [expr {$y0 / $square_nm}]} {$j <= $y1 / $square_nm} {incr j} {
            lappend keys $i,$j
        }
    }
    return $keys
}

proc check::spatial_index {boxes} {
    set index [dict create]
    set number 0
    foreach box $boxes {
        foreach key [squares $box] {
            dict lappend index $key $number
        }
        incr number
    }
    return $index
}

# Positions, in the list that the index was made from, of the boxes that may
# touch or overlap a box, in ascending order
proc check::near {index box} {
    set found {}
    foreach key [squares $box] {
        if {[dict exists $index $key]} {
            lappend found {*}[dict get $index $key]
        }
    }
    return [lsort -integer -unique $found]
}

# CONNECTIVITY
# Adds to a parsed layout: the net of every conductor rect, the labels of each
# net, and the devices.

proc check::connect {layout} {
    variable conductors
    variable device_types
    set rects [dict get $layout rects]

    set conducting {}
    dict for {group types} $conductors {
        lappend conducting {*}$types
    }
    set known $conducting
    dict for {kind types} $device_types {
        lappend known {*}$types
    }
    foreach rect $rects {
        if {[lindex $rect 0] ni $known} {
            error "layout: no connectivity rule for layer [lindex $rect 0]"
        }
    }

    # nets across every conductor, joined through shared contact rects
    set index 0
    foreach rect $rects {
        if {[lindex $rect 0] in $conducting} {
            set parent($index) $index
        }
        incr index
    }
    dict for {group types} $conductors {
        join_touching parent $rects [indices $rects $types]
    }
    set nets [dict create]
    foreach index [array names parent] {
        dict set nets $index [find parent $index]
    }

    # labels onto the rects of a conductor that holds the label's layer
    set spatial [spatial_index [lmap rect $rects {lrange $rect 1 4}]]
    set net_labels [dict create]
    set placed {}
    foreach label [dict get $layout labels] {
        set type [dict get $label type]
        set types {}
        dict for {group members} $conductors {
            if {$type in $members} {
                lappend types {*}$members
            }
        }
        if {[llength $types] == 0} {
            error "layout: label [dict get $label name] is on $type, which conducts nothing"
        }
        set found {}
        foreach index [near $spatial [dict get $label rect]] {
            lassign [lindex $rects $index] rect_type x0 y0 x1 y1
            if {$rect_type in $types && [overlaps [dict get $label rect] [list $x0 $y0 $x1 $y1]]} {
                set net [dict get $nets $index]
                if {$net ni $found} {
                    lappend found $net
                    dict lappend net_labels $net $label
                }
            }
        }
        if {[llength $found] == 0} {
            error "layout: label [dict get $label name] touches no $type"
        }
        dict set label nets $found
        lappend placed $label
    }

    dict set layout labels $placed
    dict set layout nets $nets
    dict set layout net_labels $net_labels
    set devices [devices $rects]
    dict set layout devices $devices
    dict set layout channels [lmap device $devices {
        if {[dict get $device kind] ni {nfet pfet}} continue
        set device
    }]
    return $layout
}

proc check::overlaps {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {min($ax1, $bx1) >= max($ax0, $bx0) && min($ay1, $by1) >= max($ay0, $by0)}]
}

# Top-level port names on a net
proc check::net_ports {layout net} {
    set names {}
    if {[dict exists $layout net_labels $net]} {
        foreach label [dict get $layout net_labels $net] {
            if {[dict get $label port] && [dict get $label name] ni $names} {
                lappend names [dict get $label name]
            }
        }
    }
    return [lsort $names]
}

proc check::layout_ports {layout} {
    set names {}
    foreach label [dict get $layout labels] {
        if {[dict get $label port]} {
            lappend names [dict get $label name]
        }
    }
    return [lsort $names]
}

# DEVICES
# A device is one touching set of rects of its kind's types. Its weight is its
# area, and its moments are kept as sums of area times twice the rect centre so
# that they stay whole numbers. Each channel must be one rectangle, as poly.11
# requires of a transistor.

proc check::devices {rects} {
    variable device_types
    set result {}
    dict for {kind types} $device_types {
        set members [dict create]
        dict for {index root} [regions $rects $types] {
            dict lappend members $root $index
        }
        dict for {root indices} $members {
            set xs {}
            set ys {}
            set area 0
            set moment_x 0
            set moment_y 0
            set boxes {}
            foreach index $indices {
                lassign [lindex $rects $index] type x0 y0 x1 y1
                lappend xs $x0 $x1
                lappend ys $y0 $y1
                lappend boxes [list $x0 $y0 $x1 $y1]
                set piece [expr {($x1 - $x0) * ($y1 - $y0)}]
                incr area $piece
                incr moment_x [expr {$piece * ($x0 + $x1)}]
                incr moment_y [expr {$piece * ($y0 + $y1)}]
            }
            set xs [lsort -integer $xs]
            set ys [lsort -integer $ys]
            set box [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
            lassign $box x0 y0 x1 y1
            if {$kind in {nfet pfet} && $area != ($x1 - $x0) * ($y1 - $y0)} {
                error "layout: channel at ([um $x0], [um $y0]) um is not a rectangle"
            }
            lappend result [dict create kind $kind type $type box $box boxes $boxes root $root \
                area $area moment_x $moment_x moment_y $moment_y]
        }
    }
    return [lsort -command check::by_position $result]
}

proc check::by_position {a b} {
    lassign [dict get $a box] ax0 ay0
    lassign [dict get $b box] bx0 by0
    return [expr {$ay0 != $by0 ? $ay0 - $by0 : $ax0 - $bx0}]
}

proc check::centre {box} {
    lassign $box x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# Diffusion piece on each side of a channel, as a dict side -> rect index of
# the piece's root. A channel must have diffusion on two opposite sides only.
proc check::terminals {rects diffusion box} {
    lassign $box x0 y0 x1 y1
    set sides [dict create]
    dict for {index root} $diffusion {
        lassign [lindex $rects $index] type rx0 ry0 rx1 ry1
        set dx [expr {min($x1, $rx1) - max($x0, $rx0)}]
        set dy [expr {min($y1, $ry1) - max($y0, $ry0)}]
        set side ""
        if {$dy > 0 && $rx1 == $x0} {
            set side left
        } elseif {$dy > 0 && $rx0 == $x1} {
            set side right
        } elseif {$dx > 0 && $ry1 == $y0} {
            set side bottom
        } elseif {$dx > 0 && $ry0 == $y1} {
            set side top
        }
        if {$side eq ""} {
            continue
        }
        if {[dict exists $sides $side] && [dict get $sides $side] != $root} {
            error "layout: channel at ([um $x0], [um $y0]) um has two diffusions on its $side side"
        }
        dict set sides $side $root
    }
    set found [lsort [dict keys $sides]]
    if {$found ne {bottom top} && $found ne {left right}} {
        error "layout: channel at ([um $x0], [um $y0]) um has diffusion on {$found}, expected two opposite sides"
    }
    return $sides
}

# ENCLOSURE
# Whether the union of rects closes round each of the points, as a list of 0
# and 1. The plane is cut on every rect edge, and the cells outside the rects
# are flooded once from beyond their bounding box with diagonal steps allowed,
# so a gap of any width, or rects that meet only at a corner, let the flood in.

proc check::encloses {rects points} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set i1 [lsearch -sorted -integer $xs $x1]
        set j0 [lsearch -sorted -integer $ys $y0]
        set j1 [lsearch -sorted -integer $ys $y1]
        for {set i [lsearch -sorted -integer $xs $x0]} {$i < $i1} {incr i} {
            for {set j $j0} {$j < $j1} {incr j} {
                set covered($i,$j) 1
            }
        }
    }

    set reached(0,0) 1
    set queue {{0 0}}
    for {set head 0} {$head < [llength $queue]} {incr head} {
        lassign [lindex $queue $head] ci cj
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set ni [expr {$ci + $di}]
            set nj [expr {$cj + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} {
                continue
            }
            if {[info exists covered($ni,$nj)] || [info exists reached($ni,$nj)]} {
                continue
            }
            set reached($ni,$nj) 1
            lappend queue [list $ni $nj]
        }
    }

    # a point outside the cut plane, on a rect or reached is not enclosed
    set result {}
    foreach point $points {
        lassign $point px py
        if {$px <= [lindex $xs 1] || $px >= [lindex $xs end-1] || $py <= [lindex $ys 1] || $py >= [lindex $ys end-1]} {
            lappend result 0
            continue
        }
        set i [lsearch -bisect -real $xs $px]
        set j [lsearch -bisect -real $ys $py]
        lappend result [expr {![info exists covered($i,$j)] && ![info exists reached($i,$j)]}]
    }
    return $result
}

# EXPECTED CONTENTS
# Every check first holds the layout to the tile's own netlist, so that an empty
# or half-read layout is an error rather than a pass.

proc check::confirm {layout netlist} {
    set devices [dict get $netlist devices]
    if {[llength $devices] == 0} {
        error "netlist of [dict get $netlist top] holds no device"
    }
    set pins [layout_ports $layout]
    set ports [lsort [dict get $netlist ports]]
    if {$pins ne $ports} {
        error "layout pins {$pins} differ from netlist ports {$ports}"
    }
    set expected [dict create]
    foreach device $devices {
        dict incr expected [device_kind [dict get $device model]]
    }
    set found [dict create]
    foreach device [dict get $layout devices] {
        dict incr found [dict get $device kind]
    }
    foreach kind [lsort -unique [concat [dict keys $expected] [dict keys $found]]] {
        set want [expr {[dict exists $expected $kind] ? [dict get $expected $kind] : 0}]
        set have [expr {[dict exists $found $kind] ? [dict get $found $kind] : 0}]
        if {$want != $have} {
            error "layout has $have [noun $kind $have], netlist $want [noun $kind $want]"
        }
    }
}

# Layout kind of a kit model
proc check::device_kind {model} {
    switch -regexp -- $model {
        {^sky130_fd_pr__nfet_01v8$}                 { return nfet }
        {^sky130_fd_pr__pfet_01v8$}                 { return pfet }
        {^sky130_fd_pr__cap_mim_m3_1$}              { return mim }
        {^sky130_fd_pr__res_high_po(_\d+p\d+)?$}    { return res }
    }
    error "no layout rule for $model"
}

proc check::noun {kind count} {
    set word [dict get {nfet "nfet channel" pfet "pfet channel" mim "MiM capacitor" res "resistor body"} $kind]
    return [expr {$count == 1 ? $word : "${word}s"}]
}
