source [file join [file dirname [file normalize [info script]]] copies.tcl]

# GRID CHECK

test grid-built {the grid check passes on every catalogue cell that names it, held to its call's pin layers, and every cell names it} -body {
    set copy [build_copy clean]
    source [file join $copy tiles catalogue.tcl]
    set jobs {}
    set failed {}
    foreach {cell call checks} $catalogue {
        if {"grid" ni $checks} {
            lappend failed "$cell does not name grid"
            continue
        }
        lappend jobs [list $cell grid $call]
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

# PIN LAYERS

test grid-wrap-pin-metal1 {a ring wrapper's D pin on metal1, on the metal1 grid and without a via, fails against its call and passes without one} -body {
    set copy [build_copy wrap_pin_metal1 [file join $faults wrap_pin_metal1.patch]]
    set held [judge_copy $copy ring_nfet_long_unit {ring grid} "" [catalogue_call $copy ring_nfet_long_unit]]
    list [verdict $held] [failures $held] [verdict [judge_copy $copy ring_nfet_long_unit grid]] \
        [verdict [judge_copy $copy ring_nfet_unit grid "" [catalogue_call $copy ring_nfet_unit]]]
} -result {{ring pass grid 1} {pin D at (4.250, 20.910) um is on metal1, and {cue::wrap nfet_long_unit} draws it on metal2} {grid pass} {grid pass}}

test grid-pin-layers {each procedure's pins: the rail on metal1, a MiM array's BOT on metal3, the rest on the procedure's layer} -body {
    list [check::promised_layers {cue::wrap nfet_unit} {D G S VSS}] \
        [check::promised_layers {cue::resistor res_high_4 4} {R0 R1 VSS}] \
        [check::promised_layers {cue::mim mim_2_2 {2 2}} {A B BOT VSS}] \
        [check::promised_layers {cue::abba pfet 8 S} {DA DB GA GB S}] \
        [check::promised_layers {cue::quad 1 pfet} {X Y G SA SB VDD}]
} -result {{D metal2 G metal2 S metal2 VSS metal1} {R0 metal2 R1 metal2 VSS metal1} {A metal4 B metal4 BOT metal3 VSS metal1} {DA metal3 DB metal3 GA metal3 GB metal3 S metal3} {X metal3 Y metal3 G metal3 SA metal3 SB metal3 VDD metal1}}

test grid-pin-layers-refused {a call that names no known procedure has no pin layers, and fails before any check judges it} -body {
    list [catch {check::promised_layers {cue::nokit nfet_unit} {D G S VSS}} message] $message \
        [failures [judge_copy [build_copy clean] ring_nfet_unit grid "" {cue::nokit nfet_unit}]]
} -result {1 {the call {cue::nokit nfet_unit} names no procedure with known pin layers} {catalogue: no unit count for the call {cue::nokit nfet_unit}}}

cleanupTests
