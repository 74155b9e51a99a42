source [file join [file dirname [file normalize [info script]]] copies.tcl]

# GRID CHECK

test grid-built {the grid check passes on every catalogue cell that names it, and every cell names it} -body {
    set copy [build_copy clean]
    source [file join $copy tiles catalogue.tcl]
    set jobs {}
    set failed {}
    foreach {cell call checks} $catalogue {
        if {"grid" ni $checks} {
            lappend failed "$cell does not name grid"
            continue
        }
        lappend jobs [list $cell grid]
    }
    foreach job $jobs results [judge_copies $copy $jobs] {
        if {[verdict $results] ne {grid pass}} {
            lappend failed [lindex $job 0]
        }
    }
    list [expr {[llength $jobs] > 0}] $failed
} -result {1 {}}

test grid-on {pins on the metal1, metal2, metal3 and metal4 grids pass} -body {
    verdict [judge_case grid_on/pins.mag grid_on/pins.spice grid]
} -result {grid pass}

test grid-off-x {a metal1 pin 5 nm right of its grid line fails} -body {
    failures [judge_case grid_off_x/pins.mag grid_on/pins.spice grid]
} -result {pin D at (0.175, 3.230) um is off the metal1 grid in x (0.340 um pitch)}

test grid-off-y {a metal4 pin 5 nm below its grid line fails} -body {
    failures [judge_case grid_off_y/pins.mag grid_on/pins.spice grid]
} -result {pin B at (3.220, 3.215) um is off the metal4 grid in y (0.920 um pitch)}

test grid-no-grid {a pin on li1, which has no track grid, fails} -body {
    failures [judge_case grid_li/pins.mag grid_on/pins.spice grid]
} -result {pin D at (0.170, 3.230) um is on locali, which has no track grid}

test grid-origin-x {a cell whose lower-left corner lies 5 nm left of the origin fails} -body {
    failures [judge_case grid_origin_x/pins.mag grid_on/pins.spice grid]
} -result {the cell's lower-left corner is at (-0.005, 0.000) um, not at the origin}

test grid-origin-y {a cell whose lower-left corner lies 5 nm below the origin fails} -body {
    failures [judge_case grid_origin_y/pins.mag grid_on/pins.spice grid]
} -result {the cell's lower-left corner is at (0.000, -0.005) um, not at the origin}

test grid-well-below-origin {PMOS tiles whose n-well reaches below the origin fail, NMOS tiles pass} -body {
    set copy [build_copy well_below_origin [file join $faults well_below_origin.patch]]
    set result {}
    foreach cell {ring_pfet_unit abba_pfet_8 quad_pfet_4 ring_nfet_unit} {
        lappend result $cell [failures [judge_copy $copy $cell grid]]
    }
    set result
} -result {ring_pfet_unit {the cell's lower-left corner is at (-0.180, -0.180) um, not at the origin} abba_pfet_8 {the cell's lower-left corner is at (-0.180, -0.180) um, not at the origin} quad_pfet_4 {the cell's lower-left corner is at (-0.180, -0.180) um, not at the origin} ring_nfet_unit {}}

test grid-quad-off {a quad pin one step off its grid fails in both quads, and the other checks pass} -body {
    set copy [build_copy pin_off_grid [file join $faults pin_off_grid.patch]]
    set four [judge_copy $copy quad_nfet_4 {ring orientation grid centroid}]
    set eight [judge_copy $copy quad_nfet_8 grid]
    list [verdict $four] [failures $four] [verdict $eight]
} -result {{ring pass orientation pass grid 1 centroid pass} {pin Y at (1.700, 9.185) um is off the metal3 grid in y (0.680 um pitch)} {grid 1}}

test grid-quad-next-track {a quad pin moved a whole pitch along its track passes} -body {
    verdict [judge_copy [build_copy pin_next_track [file join $cases pin_next_track.patch]] quad_nfet_4 grid]
} -result {grid pass}

cleanupTests
