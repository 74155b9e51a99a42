namespace eval cue {
    variable uses [dict create]      ;# instance -> {cell x y orient width height}
    variable routes [dict create]    ;# route -> segments {layer x0 y0 x1 y1}, centre lines

    # routing layers bottom to top, the via above each and its pads (nm)
    variable stack_order {metal1 metal2 metal3 metal4}
    variable vias {
        metal1 {via1 260 320 320}
        metal2 {via2 280 380 380}
        metal3 {via3 320 380 380}
    }
    variable wire_nm {metal1 300 metal2 300 metal3 300 metal4 300}
}

# TILE FILES
# A placed tile is read from the .mag that the tile build saved: its port
# rectangles and its size, in nm. The checkpaint halo is not part of the cell.

proc cue::tile_lines {cell} {
    variable build
    set path [file join $build mag $cell.mag]
    if {![file readable $path]} {
        error "cue: no built tile $cell ($path); run make tiles first"
    }
    return [mag_lines $path "tile $cell"]
}

proc cue::tile_ports {cell} {
    return [mag_ports [tile_lines $cell] "tile $cell"]
}

proc cue::tile_bbox {cell} {
    return [mag_bbox [tile_lines $cell] "tile $cell"]
}

# PLACEMENT
# A built tile placed with its transformed bounding box's lower-left corner at
# (x, y), as cue::place places a leaf.

proc cue::use {cell instance x y {orient R0}} {
    variable uses
    if {[dict exists $uses $instance]} {
        error "cue::use: instance $instance is placed twice"
    }
    flips $orient
    lassign [tile_bbox $cell] x0 y0 x1 y1
    if {$x0 != 0 || $y0 != 0} {
        error "cue::use: tile $cell has its lower-left corner at ($x0, $y0) nm, not at the origin"
    }
    foreach value [list $x $y] {
        if {![string is integer -strict $value] || $value % 5} {
            error "cue::use: $instance at ($x, $y) is off the 5 nm grid"
        }
    }
    box_nm $x $y $x $y
    getcell $cell [dict get {R0 0 R180 180 MY h MX v} $orient]
    identify $instance
    dict set uses $instance [list $cell $x $y $orient $x1 $y1]
    return $instance
}

proc cue::placed {instance} {
    variable uses
    if {![dict exists $uses $instance]} {
        error "cue: no placed instance $instance"
    }
    return [dict get $uses $instance]
}

# Pin rectangle {layer x0 y0 x1 y1} of INSTANCE.PORT in the block
proc cue::pin_rect {reference} {
    if {![regexp {^([^.]+)\.([^.]+)$} $reference -> instance port]} {
        error "cue: '$reference' is not INSTANCE.PORT"
    }
    lassign [placed $instance] cell x y orient width height
    set ports [tile_ports $cell]
    if {![dict exists $ports $port]} {
        error "cue: $instance ($cell) has no pin $port; it has [join [lsort [dict keys $ports]] {, }]"
    }
    return [turned [dict get $ports $port] [list 0 0 $width $height] $orient $x $y]
}

# An end of a route: a pin as INSTANCE.PORT, a point {x y} in nm, or a point
# {x y layer} where an earlier wire on that layer ends. Returns {layer x y},
# the layer empty for a bare point.
proc cue::end_point {end} {
    lassign $end x y layer
    if {[llength $end] in {2 3} && [string is integer -strict $x] && [string is integer -strict $y]} {
        if {$layer ne ""} {
            layer_index $layer
        }
        return [list $layer $x $y]
    }
    if {[llength $end] != 1} {
        error "cue: '$end' is neither INSTANCE.PORT nor a point {x y ?layer?} in nm"
    }
    lassign [pin_rect $end] layer x0 y0 x1 y1
    if {($x0 + $x1) % 2 || ($y0 + $y1) % 2} {
        error "cue: the centre of pin $end is off the 1 nm grid"
    }
    return [list $layer [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}

# VIAS

proc cue::layer_index {layer} {
    variable stack_order
    set index [lsearch -exact $stack_order $layer]
    if {$index < 0} {
        error "cue: $layer is not a routing layer ([join $stack_order {, }])"
    }
    return $index
}

# Vias and pads that join every layer from one to the other at (x, y), and no
# layer beyond them
proc cue::stack {x y from to} {
    variable stack_order
    variable vias
    set low [layer_index $from]
    set high [layer_index $to]
    if {$low == $high} {
        error "cue::stack: $from to $to joins nothing"
    }
    if {$low > $high} {
        lassign [list $high $low] low high
    }
    for {set index $low} {$index < $high} {incr index} {
        set below [lindex $stack_order $index]
        set above [lindex $stack_order [expr {$index + 1}]]
        lassign [dict get $vias $below] via size pad_below pad_above
        square $below $x $y $pad_below
        square $above $x $y $pad_above
        square $via $x $y $size
    }
}

# WIRES
# Every wire is recorded under its route's name as a centre line, and joins a
# pin on another layer through a via stack at the pin's centre.

proc cue::record {route layer x0 y0 x1 y1} {
    variable routes
    dict lappend routes $route [list $layer $x0 $y0 $x1 $y1]
}

proc cue::width_of {layer width} {
    variable wire_nm
    layer_index $layer
    if {$width eq ""} {
        return [dict get $wire_nm $layer]
    }
    if {![string is integer -strict $width] || $width < [dict get $wire_nm $layer] || $width % 10} {
        error "cue: a $layer wire of width '$width' nm; [dict get $wire_nm $layer] nm or more, in steps of 10 nm"
    }
    return $width
}

proc cue::segment {layer x0 y0 x1 y1 width} {
    set half [expr {$width / 2}]
    paint_nm $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

proc cue::land {end layer x y} {
    lassign $end end_layer
    if {$end_layer ne "" && $end_layer ne $layer} {
        stack $x $y $end_layer $layer
    }
}

# Straight wire on one layer between two ends that share x or y
proc cue::wire {route layer from to {width ""}} {
    set width [width_of $layer $width]
    set a [end_point $from]
    set b [end_point $to]
    lassign $a - ax ay
    lassign $b - bx by
    if {$ax != $bx && $ay != $by} {
        error "cue::wire: no straight wire joins $from ($ax, $ay) and $to ($bx, $by); use cue::elbow"
    }
    if {$ax == $bx && $ay == $by} {
        error "cue::wire: $from and $to are the same point"
    }
    segment $layer $ax $ay $bx $by $width
    land $a $layer $ax $ay
    land $b $layer $bx $by
    record $route $layer $ax $ay $bx $by
}

# L-shaped wire: horizontal on one layer and vertical on another, joined by a
# via stack at the corner. first is h to leave FROM horizontally, v to leave
# it vertically.
proc cue::elbow {route from to horizontal vertical {first h} {width ""}} {
    if {$first ni {h v}} {
        error "cue::elbow: first leg '$first', expected h or v"
    }
    set a [end_point $from]
    set b [end_point $to]
    lassign $a - ax ay
    lassign $b - bx by
    if {$ax == $bx || $ay == $by} {
        error "cue::elbow: $from ($ax, $ay) and $to ($bx, $by) share an axis, so no L joins them; use cue::wire"
    }
    set h_width [width_of $horizontal $width]
    set v_width [width_of $vertical $width]
    if {$first eq "h"} {
        set corner [list $bx $ay]
        segment $horizontal $ax $ay $bx $ay $h_width
        segment $vertical $bx $ay $bx $by $v_width
        land $a $horizontal $ax $ay
        land $b $vertical $bx $by
        record $route $horizontal $ax $ay $bx $ay
        record $route $vertical $bx $ay $bx $by
    } else {
        set corner [list $ax $by]
        segment $vertical $ax $ay $ax $by $v_width
        segment $horizontal $ax $by $bx $by $h_width
        land $a $vertical $ax $ay
        land $b $horizontal $bx $by
        record $route $vertical $ax $ay $ax $by
        record $route $horizontal $ax $by $bx $by
    }
    if {$horizontal ne $vertical} {
        stack {*}$corner $horizontal $vertical
    }
}

# Wide straight wire for rails, ends included
proc cue::strap {route layer from to width} {
    if {$width eq ""} {
        error "cue::strap: a strap needs its width"
    }
    wire $route $layer $from $to $width
}

# Block pin of the given layer on its routing grid, at a point or on a tile pin
proc cue::block_pin {name layer at} {
    lassign [end_point $at] - x y
    pin $name $layer $x $y
}

# LENGTHS
# Centre-line length of a route in nm, and its layers

proc cue::segments {route} {
    variable routes
    if {![dict exists $routes $route]} {
        error "cue: no route $route"
    }
    return [dict get $routes $route]
}

proc cue::route_length {route} {
    set length 0
    foreach segment [segments $route] {
        lassign $segment layer x0 y0 x1 y1
        incr length [expr {abs($x1 - $x0) + abs($y1 - $y0)}]
    }
    return $length
}

proc cue::route_layers {route} {
    return [lsort -unique [lmap segment [segments $route] {lindex $segment 0}]]
}

# Two routes drawn as a matched pair: the same layers, and lengths within the
# fraction given of the shorter. Returns {length length mismatch}.
proc cue::matched {first second limit} {
    set layers_first [route_layers $first]
    set layers_second [route_layers $second]
    if {$layers_first ne $layers_second} {
        error "cue::matched: $first runs on {$layers_first} and $second on {$layers_second}"
    }
    set a [route_length $first]
    set b [route_length $second]
    if {min($a, $b) == 0} {
        error "cue::matched: $first or $second has no length"
    }
    set mismatch [expr {double(abs($a - $b)) / min($a, $b)}]
    if {$mismatch > $limit} {
        error [format "cue::matched: %s is %.3f um and %s %.3f um, %.1f %% apart, limit %.1f %%" \
            $first [expr {$a / 1000.0}] $second [expr {$b / 1000.0}] [expr {100 * $mismatch}] [expr {100.0 * $limit}]]
    }
    return [list $a $b $mismatch]
}

proc cue::clear_routes {} {
    variable routes
    variable uses
    set routes [dict create]
    set uses [dict create]
}

# BLOCKS
# A block's layout, LEF and GDS; its LVS netlist is written apart, from the
# schematic and the tile netlists

proc cue::finish_block {} {
    save_views
}
