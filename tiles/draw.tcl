source [file join [file dirname [file normalize [info script]]] plan.tcl]

namespace eval cue {
    variable build [file join $root build]
    variable port_count 0
    variable cell ""

    # routing
    variable via1_nm 260             ;# via1 with its metal1/metal2 border
    variable via2_nm 280             ;# via2 with its metal2 border
    variable stub_nm 320             ;# metal2 stub width, 0.085 um round a via1 cut
    variable land_nm 380             ;# metal2 and metal3 landing on a via2 cut
    variable track_nm 340            ;# metal3 track width
    variable pin_nm 300              ;# pin square
    variable clearance_nm 500        ;# device leaf to ring
    variable well_enclosure_nm 180   ;# n-well round an ntap ring
    variable grid {metal1 340 metal2 460 metal3 680 metal4 920}
}

# DRAWING PRIMITIVES (nm)

proc cue::um {value} {
    return [format %.3fum [expr {$value / 1000.0}]]
}

proc cue::box_nm {x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
}

proc cue::paint_nm {layer x0 y0 x1 y1} {
    box_nm $x0 $y0 $x1 $y1
    paint $layer
}

proc cue::square {layer x y size} {
    set half [expr {$size / 2}]
    paint_nm $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A leaf placed with its transformed bounding box's lower-left corner at (x, y).
# MY mirrors x and MX mirrors y, as in LEF; Magic calls them h and v.
proc cue::place {leaf x y {orient R0}} {
    set magic_orient [dict get {R0 0 R90 90 R180 180 R270 270 MY h MX v} $orient]
    box_nm $x $y $x $y
    getcell $leaf $magic_orient
}

# Whether an orientation flips x and y
proc cue::flips {orient} {
    set table {R0 {0 0} R180 {1 1} MY {1 0} MX {0 1}}
    if {![dict exists $table $orient]} {
        error "cue: no port transform for orientation $orient"
    }
    return [dict get $table $orient]
}

# Port rectangle of a placed leaf, in the tile's coordinates
proc cue::placed_port {leaf x y orient port} {
    return [turned [dict get [leaf_ports $leaf] $port] [leaf_bbox $leaf] $orient $x $y]
}

# A rect {layer x0 y0 x1 y1} of a cell with the given bounding box, in the
# coordinates of a cell that places it with its turned box's lower-left corner
# at (x, y)
proc cue::turned {rect bbox orient x y} {
    lassign $rect layer px0 py0 px1 py1
    lassign $bbox bx0 by0 bx1 by1
    lassign [flips $orient] flip_x flip_y
    set rx0 [expr {$px0 - $bx0}]
    set rx1 [expr {$px1 - $bx0}]
    set ry0 [expr {$py0 - $by0}]
    set ry1 [expr {$py1 - $by0}]
    if {$flip_x} {
        lassign [list [expr {$bx1 - $bx0 - $rx1}] [expr {$bx1 - $bx0 - $rx0}]] rx0 rx1
    }
    if {$flip_y} {
        lassign [list [expr {$by1 - $by0 - $ry1}] [expr {$by1 - $by0 - $ry0}]] ry0 ry1
    }
    return [list $layer [expr {$x + $rx0}] [expr {$y + $ry0}] [expr {$x + $rx1}] [expr {$y + $ry1}]]
}

proc cue::inside {rect x y} {
    lassign $rect layer x0 y0 x1 y1
    return [expr {$x > $x0 && $x < $x1 && $y > $y0 && $y < $y1}]
}

# metal1 pad to metal2 at (x, y); the metal1 patch makes room for the via border
proc cue::via1 {x y} {
    variable via1_nm
    variable stub_nm
    square metal1 $x $y $stub_nm
    square via1 $x $y $via1_nm
    square metal2 $x $y $stub_nm
}

proc cue::via2 {x y} {
    variable via2_nm
    variable land_nm
    square via2 $x $y $via2_nm
    square metal2 $x $y $land_nm
    square metal3 $x $y $land_nm
}

proc cue::stub {x y0 y1} {
    variable stub_nm
    set half [expr {$stub_nm / 2}]
    paint_nm metal2 [expr {$x - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

proc cue::track {y x0 x1} {
    variable track_nm
    set half [expr {$track_nm / 2}]
    paint_nm metal3 [expr {$x0 - $half}] [expr {$y - $half}] [expr {$x1 + $half}] [expr {$y + $half}]
}

proc cue::pitch {layer} {
    variable grid
    return [dict get $grid $layer]
}

proc cue::on_grid {layer value} {
    set pitch [pitch $layer]
    return [expr {($value - $pitch / 2) % $pitch == 0}]
}

# First grid line at or above a coordinate
proc cue::grid_above {layer value} {
    set pitch [pitch $layer]
    set n [expr {int(ceil(($value - $pitch / 2) / double($pitch)))}]
    return [expr {$pitch / 2 + $n * $pitch}]
}

proc cue::grid_nearest {layer value} {
    return [grid_above $layer [expr {$value - [pitch $layer] / 2 + 1}]]
}

proc cue::pin {name layer x y} {
    variable pin_nm
    variable port_count
    if {![on_grid $layer $x] || ![on_grid $layer $y]} {
        error "cue: pin $name at ($x, $y) is off the $layer grid"
    }
    square $layer $x $y $pin_nm
    set half [expr {$pin_nm / 2}]
    box_nm [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label $name c $layer
    incr port_count
    port make $port_count
}

# metal2 pin on the grid point nearest the centre of a leaf's port rectangle
proc cue::port_pin {name rect} {
    lassign $rect layer px0 py0 px1 py1
    set cx [grid_nearest metal2 [expr {($px0 + $px1) / 2}]]
    set cy [grid_nearest metal2 [expr {($py0 + $py1) / 2}]]
    if {![inside $rect $cx $cy]} {
        error "cue: no metal2 grid point on the pad of pin $name"
    }
    via1 $cx $cy
    pin $name metal2 $cx $cy
}

# CELLS

proc cue::begin {name} {
    variable cell
    variable port_count
    variable leaf_dir
    set cell $name
    set port_count 0
    addpath $leaf_dir
    snap internal
    drc off
    cellname create $name
    load $name
}

proc cue::finish {netlist} {
    variable cell
    variable build
    file mkdir [file join $build spice]
    write_file [file join $build spice $cell.spice] $netlist
    save_views
}

# The cell being edited saved into build/mag, with its LEF and GDS
proc cue::save_views {} {
    variable cell
    variable build
    foreach folder {mag lef gds} {
        file mkdir [file join $build $folder]
    }
    select top cell
    set here [pwd]
    cd [file join $build mag]
    save $cell
    cd $here
    drop_use_paths [file join $build mag $cell.mag]
    lef write [file join $build lef $cell.lef]
    gds write [file join $build gds $cell.gds]
}

# Runs a script that draws a cell and reports, under a tag, whether it stopped
# or left out one of the views named; returns 1 when all went well
proc cue::built {tag cell script views} {
    variable build
    if {[catch {uplevel #0 $script} message]} {
        puts stderr "$tag: $cell failed: $message"
        return 0
    }
    set complete 1
    foreach extension $views {
        if {![file exists [file join $build $extension $cell.$extension]]} {
            puts stderr "$tag: $cell wrote no $extension view"
            set complete 0
        }
    }
    puts "$tag: $cell"
    return $complete
}

# Magic's save records in the first use line of each leaf the absolute folder
# it was read from. The paths are dropped, so that whoever loads the tile finds
# the leaves on the search path it gives, and a copy of the tree loads its own.
proc cue::drop_use_paths {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set lines [lmap line $lines {regsub {^(use \S+ +\S+) \S+$} $line {\1}}]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

# tap ring of a device kind
proc cue::tap_of {device} {
    return [expr {[row_device $device] eq "pfet" ? "ntap" : "ptap"}]
}

# Outer edge of a ring from the cell origin. An ntap ring's n-well reaches past
# the ring, so the ring moves in by the well's enclosure to keep the cell's
# lower-left corner, and with it the pin grid, at the origin.
proc cue::ring_edge {tap} {
    variable well_enclosure_nm
    return [expr {$tap eq "ntap" ? $well_enclosure_nm : 0}]
}

# RING
# Draws a tap ring whose inner edge encloses bbox, on the named rail, in the
# cell being edited: ptap on the substrate, or ntap in an n-well that covers
# the ring and all it holds. Without a pin the caller joins the ring to its
# rail. Returns the ring plan.

proc cue::ring {bbox rail {tap ptap} {with_pin 1}} {
    variable well_enclosure_nm
    if {$tap ni {ptap ntap}} {
        error "cue::ring: no ring of kind '$tap'"
    }
    set plan [ring_plan $bbox $tap]
    lassign [dict get $plan inner] ix0 iy0 ix1 iy1
    lassign [dict get $plan outer] ox0 oy0 ox1 oy1
    set pitch [dict get $plan pitch]
    set thickness [dict get $plan thickness]

    foreach {x y} [list $ox0 $oy0 $ix1 $oy0 $ox0 $iy1 $ix1 $iy1] {
        place ${tap}_corner $x $y
    }
    for {set i 0} {$i < [dict get $plan columns]} {incr i} {
        set x [expr {$ix0 + $i * $pitch}]
        place ${tap}_segment $x $oy0
        place ${tap}_segment $x $iy1
    }
    for {set i 0} {$i < [dict get $plan rows]} {incr i} {
        set y [expr {$iy0 + $i * $pitch}]
        place ${tap}_segment $ox0 $y R90
        place ${tap}_segment $ix1 $y R90
    }
    if {$tap eq "ntap"} {
        set margin $well_enclosure_nm
        paint_nm nwell [expr {$ox0 - $margin}] [expr {$oy0 - $margin}] \
            [expr {$ox1 + $margin}] [expr {$oy1 + $margin}]
    }
    if {!$with_pin} {
        return $plan
    }

    # rail pin on the lower strap, a pitch in from the corner so that it leaves
    # no metal1 notch against the corner piece
    lassign [dict get [leaf_ports ${tap}_segment] T] layer tx0 ty0 tx1 ty1
    set y [grid_nearest metal1 [expr {$oy0 + ($ty0 + $ty1) / 2}]]
    set x [grid_above metal1 [expr {$ix0 + [pitch metal1]}]]
    pin $rail metal1 $x $y
    return $plan
}

# RING WRAPPER
# One leaf in a ring, ptap on VSS for nfet leaves and ntap on VDD for pfet
# leaves; its ports come out as metal2 pins, the dummy's rail too.

proc cue::wrap {leaf} {
    variable clearance_nm
    set name ring_$leaf
    set netlist [wrap_netlist $name $leaf]
    set device [lindex [split $leaf _] 0]
    set tap [tap_of $device]
    set rail [well_rail $device ""]
    begin $name

    lassign [leaf_bbox $leaf] bx0 by0 bx1 by1
    set ports [leaf_ports $leaf]
    set pitch [pitch metal2]

    # place the leaf so that the centre of G, its narrowest port, lands on the metal2 grid
    set base [expr {[ring_edge $tap] + [ring_thickness $tap]}]
    set origin [expr {$base + $clearance_nm}]
    set anchor [expr {[dict exists $ports G] ? "G" : [lindex [dict keys $ports] 0]}]
    lassign [dict get $ports $anchor] layer ax0 ay0 ax1 ay1
    set x [expr {[grid_above metal2 $origin] - (($ax0 + $ax1) / 2 - $bx0) % $pitch}]
    set y [expr {[grid_above metal2 $origin] - (($ay0 + $ay1) / 2 - $by0) % $pitch}]
    while {$x < $origin} { incr x $pitch }
    while {$y < $origin} { incr y $pitch }
    place $leaf $x $y

    ring [list $base $base [expr {$x + $bx1 - $bx0 + $clearance_nm}] \
        [expr {$y + $by1 - $by0 + $clearance_nm}]] $rail $tap

    foreach port [dict keys $ports] {
        port_pin $port [placed_port $leaf $x $y R0 $port]
    }
    finish $netlist
}

# QUAD
# Every finger's DA half goes to X and its DB half to Y. Routing: metal2 stubs
# from the leaf pads to metal3 tracks; sources of the lower row run below it,
# drains of both rows meet in the middle channel, sources of the upper row run
# above it. SA joins on the left, SB on the right.

proc cue::quad {fingers {device nfet}} {
    variable clearance_nm
    set rail [well_rail $device ""]
    set tap [tap_of $device]
    set leaf ${device}_split
    set name quad_${device}_[expr {4 * $fingers}]
    begin $name
    set plan [quad_plan $fingers $device]

    lassign [leaf_bbox $leaf] bx0 by0 bx1 by1
    set width [expr {$bx1 - $bx0}]
    set height [expr {$by1 - $by0}]
    set pitch [expr {$width + 700}]

    # stub offsets inside a finger column, for placements that keep or flip x
    set offset [dict create \
        0 {G 320 DA 1400 DB 4000 S 2600} \
        1 {G 4980 DA 2900 DB 850 S 2600}]

    # tracks on the metal3 grid, bottom to top
    set base [expr {[ring_edge $tap] + [ring_thickness $tap]}]
    set step [pitch metal3]
    set inner [expr {$base + $clearance_nm}]
    set track_sb_low [grid_above metal3 [expr {$inner + 200}]]
    set track_sa_low [expr {$track_sb_low + $step}]
    set row0 [expr {$track_sa_low + 520}]
    set track_x [grid_above metal3 [expr {$row0 + $height + 400}]]
    set track_y [expr {$track_x + $step}]
    set track_g [expr {$track_y + $step}]
    set row1 [expr {$track_g + 640}]
    set track_sa_high [grid_above metal3 [expr {$row1 + $height + 280}]]
    set track_sb_high [expr {$track_sa_high + $step}]

    set join_sa [expr {$inner + 190}]
    set pin_x [grid_above metal3 [expr {$join_sa + 500}]]
    set first [expr {$pin_x + 500}]
    set last_right [expr {$first + (2 * $fingers - 1) * $pitch + $width}]
    set join_sb [expr {$last_right + 500}]

    set track_of [dict create X $track_x Y $track_y G $track_g \
        SA,0 $track_sa_low SB,0 $track_sb_low SA,1 $track_sa_high SB,1 $track_sb_high]

    foreach finger $plan {
        lassign $finger column row kind orient
        set x [expr {$first + $column * $pitch}]
        set y [expr {$row == 0 ? $row0 : $row1}]
        place $leaf $x $y $orient
        foreach {port net} [list G G DA X DB Y S S$kind,$row] {
            set rect [placed_port $leaf $x $y $orient $port]
            lassign $rect layer px0 py0 px1 py1
            set sx [expr {$x + [dict get $offset [lindex [flips $orient] 0] $port]}]
            set sy [expr {($py0 + $py1) / 2}]
            if {![inside $rect $sx $sy]} {
                error "cue::quad: stub for $port misses its pad in column $column, row $row"
            }
            set ty [dict get $track_of $net]
            via1 $sx $sy
            stub $sx $sy $ty
            via2 $sx $ty
        }
    }

    # tracks, source joins and pins
    set right [expr {$last_right - 100}]
    track $track_x $pin_x $right
    track $track_y $pin_x $right
    track $track_g $pin_x $right
    track $track_sa_low $join_sa $right
    track $track_sa_high $join_sa $right
    track $track_sb_low $pin_x $join_sb
    track $track_sb_high $pin_x $join_sb
    foreach {x y0 y1} [list $join_sa $track_sa_low $track_sa_high $join_sb $track_sb_low $track_sb_high] {
        via2 $x $y0
        stub $x $y0 $y1
        via2 $x $y1
    }
    foreach {net y} [list X $track_x Y $track_y G $track_g SA $track_sa_low SB $track_sb_low] {
        pin $net metal3 $pin_x $y
    }

    ring [list $base $base [expr {$join_sb + 150 + $clearance_nm}] \
        [expr {$track_sb_high + 170 + $clearance_nm}]] $rail $tap
    finish [quad_netlist $name $fingers $device]
}

source [file join $cue::root tiles matched.tcl]
source [file join $cue::root tiles resistor.tcl]
source [file join $cue::root tiles mim.tcl]
