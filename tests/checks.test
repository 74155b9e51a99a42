package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks run.tcl]
set cases [file join $root tests cases checks]
set faults [file join $root tests faults]
set scratch [file join $root build tests checks]

# copies are shared by the tests of one run, never with an earlier run
file delete -force $scratch

# Builds the catalogue in a copy of tiles/ and leaf/, with a patch applied
proc build_copy {name {patch ""}} {
    global root scratch env
    set copy [file join $scratch $name]
    if {[file exists [file join $copy build mag]]} {
        return $copy
    }
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root tiles] [file join $root leaf] $copy
    if {$patch ne ""} {
        exec patch -s -p1 -d $copy -i $patch
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec magic -dnull -noconsole -rcfile $rcfile [file join $copy tiles build.tcl] < /dev/null 2>@1
    return $copy
}

proc judge_copy {copy cell checks {netlist ""}} {
    if {$netlist eq ""} {
        set netlist [file join $copy build spice $cell.spice]
    }
    return [check::judge [file join $copy build mag $cell.mag] $netlist \
        [list [file join $copy leaf]] [file join $copy work $cell] $checks]
}

# A hand-written flat case of tests/cases/checks, judged against one of its netlists
proc judge_case {layout netlist checks} {
    global cases scratch
    return [check::judge [file join $cases $layout] [file join $cases $netlist] {} \
        [file join $scratch cases [file rootname $layout]] $checks]
}

# {check pass} or {check count-of-failures}
proc verdict {results} {
    set result {}
    foreach {name failures} $results {
        lappend result $name [expr {[llength $failures] ? [llength $failures] : "pass"}]
    }
    return $result
}

proc failures {results} {
    set all {}
    foreach {name failures} $results {
        lappend all {*}$failures
    }
    return [join $all \n]
}

# GEOMETRY

test geometry-touching {rects connect on a shared edge or area, not on a corner alone} -body {
    list [check::touching {0 0 10 10} {10 5 20 15}] [check::touching {0 0 10 10} {5 10 8 20}] \
        [check::touching {0 0 10 10} {5 5 20 20}] [check::touching {0 0 10 10} {10 10 20 20}] \
        [check::touching {0 0 10 10} {11 0 20 10}]
} -result {1 1 1 0 0}

# square ring of four sides, inner edge 10 .. 90
set square {{0 0 100 10} {0 90 100 100} {0 10 10 90} {90 10 100 90}}

test geometry-closed {a closed square ring encloses its centre, not a point outside} -body {
    check::encloses $square {{50 50} {150 50} {5 50} {50 95}}
} -result {1 0 0 0}

test geometry-gap-one {a gap of one unit opens the ring, on the left side and on the right side} -body {
    set left [lreplace $square 2 2 {0 10 10 49} {0 50 10 90}]
    set right [lreplace $square 3 3 {90 10 100 49} {90 50 100 90}]
    concat [check::encloses $left {{50 50}}] [check::encloses $right {{50 50}}]
} -result {0 0}

test geometry-corner-only {sides that meet at a corner alone leave the ring open} -body {
    check::encloses {{0 0 100 10} {0 90 100 100} {0 10 10 90} {100 10 110 90}} {{50 50}}
} -result 0

test geometry-overlap {sides that overlap by one unit close the ring} -body {
    check::encloses {{0 0 100 10} {0 90 100 100} {0 9 10 91} {90 10 100 90}} {{50 50}}
} -result 1

test geometry-deflection {with the drain up the field pushes electrons left; every direction turns by +90 degrees} -body {
    list [check::deflection bottom] [check::deflection top] [check::deflection left] [check::deflection right]
} -result {{-1 0} {1 0} {0 1} {0 -1}}

test geometry-garbled {a flat layout with a line it cannot read is refused} -body {
    check::parse_mag "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 10\n<< end >>"
} -returnCodes error -match glob -result {*cannot read 'rect 0 0 10'*}

test geometry-truncated {a flat layout without its end line is refused} -body {
    check::parse_mag "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 10 10"
} -returnCodes error -match glob -result {*not a complete .mag file*}

test geometry-unknown-layer {a layer without a connectivity rule is refused} -body {
    check::connect [check::parse_mag "magic\ntech sky130A\n<< mvnmos >>\nrect 0 0 10 10\n<< end >>"]
} -returnCodes error -match glob -result {*no connectivity rule for layer mvnmos*}

test geometry-scale {rects of a magscale 1 2 file are read in nm} -body {
    dict get [check::parse_mag "magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect 0 0 1 3\n<< end >>"] rects
} -result {{metal1 0 0 5 15}}

# NETLIST

test netlist-no-ends {a .subckt without .ends is refused} -body {
    check::parse_netlist ".subckt cell A\nX1 A A A A sky130_fd_pr__nfet_01v8 w=1 l=1\n"
} -returnCodes error -match glob -result {*has no .ends*}

test netlist-two-tops {two subckts that nothing instantiates are refused} -body {
    check::parse_netlist ".subckt one A\n.ends\n.subckt two B\n.ends\n"
} -returnCodes error -match glob -result {*2 top subckts*}

test netlist-unknown-model {an instance of neither a subckt nor a kit device is refused} -body {
    check::parse_netlist ".subckt cell A\nX1 A A A A nokit_nfet w=1 l=1\n.ends\n"
} -returnCodes error -match glob -result {*neither a subckt here nor a kit device*}

test netlist-port-count {an instance with too few nets for its subckt is refused} -body {
    check::parse_netlist ".subckt cell A\nX1 A leaf\n.ends\n.subckt leaf P Q\n.ends\n"
} -returnCodes error -match glob -result {*1 nets for the 2 ports of leaf*}

# RING CHECK

test ring-built {the ring check passes on every catalogue cell as built} -body {
    set copy [build_copy clean]
    set result {}
    foreach cell {quad_nfet_4 quad_nfet_8 ring_nfet_unit ring_nfet_split ring_nfet_dummy} {
        lappend result {*}[verdict [judge_copy $copy $cell ring]]
    }
    set result
} -result {ring pass ring pass ring pass ring pass ring pass}

test ring-missing-segment {a ring with one segment missing fails} -body {
    set results [judge_copy [build_copy missing_segment [file join $faults ring_missing_segment.patch]] ring_nfet_unit ring]
    list [verdict $results] [failures $results]
} -result {{ring 1} {device at (4.190, 3.910) um lies in no closed ptap ring}}

test ring-gap-one-step {a ring with a 5 nm gap fails} -body {
    set results [judge_copy [build_copy gap_step [file join $faults ring_gap_step.patch]] ring_nfet_unit ring]
    list [verdict $results] [failures $results]
} -result {{ring 1} {device at (4.190, 3.910) um lies in no closed ptap ring}}

test ring-shift-still-closed {a segment moved 5 nm across the ring still closes it} -body {
    verdict [judge_copy [build_copy shift_closed [file join $cases ring_shift_closed.patch]] ring_nfet_unit ring]
} -result {ring pass}

test ring-wrong-rail {a ring on the source net instead of the bodies' rail fails} -body {
    set results [judge_copy [build_copy wrong_rail [file join $faults ring_wrong_rail.patch]] ring_nfet_unit ring]
    list [verdict $results] [failures $results]
} -result {{ring 1} {device at (4.190, 3.910) um: its ring is on {S}, not on VSS}}

test ring-uncontacted {a ring without tap contacts fails} -body {
    set results [judge_copy [build_copy no_contact [file join $faults ring_no_contact.patch]] ring_nfet_unit ring]
    list [verdict $results] [failures $results]
} -result {{ring 1} {device at (4.190, 3.910) um: its ring reaches no pin, so it is not contacted to VSS}}

test ring-dropped {with the ring left out every device of a quad fails} -body {
    verdict [judge_copy [build_copy dropped [file join $faults drop_guard_ring.patch]] quad_nfet_4 ring]
} -result {ring 8}

test ring-pfet {a pfet in n-well inside an ntap ring on its body net passes} -body {
    verdict [judge_case pfet_ring/pring.mag pfet_ring/pring.spice ring]
} -result {ring pass}

test ring-pfet-no-well {a pfet inside an ntap ring but outside n-well fails} -body {
    failures [judge_case pfet_bare/pring.mag pfet_ring/pring.spice ring]
} -result {device at (1.450, 2.000) um is not covered by n-well}

test ring-kind-differs {a pfet layout against a netlist of nfets fails} -body {
    failures [judge_case pfet_ring/pring.mag pfet_ring/as_nfet.spice ring]
} -result {layout has 0 nfet channels, netlist 1 nfet channel}

test ring-mim {MiM capacitors inside a ptap ring on VSS pass} -body {
    verdict [judge_case mim_row/mim_row.mag mim_row/abba.spice ring]
} -result {ring pass}

test ring-resistor {resistor bodies inside a ptap ring on VSS pass} -body {
    verdict [judge_case res_string/res_string.mag res_string/res_string.spice ring]
} -result {ring pass}

test ring-resistor-body {a resistor whose body node is not VSS fails} -body {
    failures [judge_case res_string/res_string.mag res_string/body_out.spice ring]
} -result {netlist: body of XA1/X0 is on OUT, expected VSS}

# ORIENTATION CHECK

test orientation-built {the orientation check passes on both quads as built} -body {
    set copy [build_copy clean]
    concat [verdict [judge_copy $copy quad_nfet_4 orientation]] [verdict [judge_copy $copy quad_nfet_8 orientation]]
} -result {orientation pass orientation pass}

test orientation-pfet-built {the orientation check passes on the PMOS quad as built, under the hole rule} -body {
    verdict [judge_copy [build_copy clean] quad_pfet_4 orientation]
} -result {orientation pass}

test orientation-pfet-mirror-first {the PMOS quad's first finger mirrored with its nets unchanged fails, alone} -body {
    set results [judge_copy [build_copy mirror_first [file join $faults mirror_finger.patch]] quad_pfet_4 orientation]
    list [verdict $results] [failures $results]
} -result {{orientation 1} {finger at (5.915, 5.500) um: the favoured half drains into {Y} and the other into {X}, expected X and Y}}

test orientation-pfet-electron-side {a PMOS quad placed as the NMOS one fails on every finger} -body {
    set results [judge_copy [build_copy electron_side [file join $faults pfet_quad_electron_side.patch]] quad_pfet_4 orientation]
    list [verdict $results] [failures $results]
} -result {{orientation 4} {finger at (5.915, 5.500) um: the favoured half drains into {Y} and the other into {X}, expected X and Y
finger at (11.915, 5.500) um: the favoured half drains into {Y} and the other into {X}, expected X and Y
finger at (5.145, 13.100) um: the favoured half drains into {Y} and the other into {X}, expected X and Y
finger at (11.145, 13.100) um: the favoured half drains into {Y} and the other into {X}, expected X and Y}}

test deflection-carriers {electrons and holes from a lower source go to opposite sides, in every direction} -body {
    set result {}
    foreach source {bottom top left right} {
        lappend result $source [check::deflection $source nfet] [check::deflection $source pfet]
    }
    set result
} -result {bottom {-1 0} {1 0} top {1 0} {-1 0} left {0 1} {0 -1} right {0 -1} {0 1}}

test orientation-mirror-first {the first finger mirrored with its nets unchanged fails, alone} -body {
    set results [judge_copy [build_copy mirror_first [file join $faults mirror_finger.patch]] quad_nfet_4 {ring orientation}]
    list [verdict $results] [failures $results]
} -result {{ring pass orientation 1} {finger at (4.465, 5.500) um: the favoured half drains into {Y} and the other into {X}, expected X and Y}}

test orientation-mirror-last {the last finger mirrored with its nets unchanged fails, alone} -body {
    set results [judge_copy [build_copy mirror_last [file join $faults mirror_last_finger.patch]] quad_nfet_4 {ring orientation}]
    list [verdict $results] [failures $results]
} -result {{ring pass orientation 1} {finger at (11.235, 13.100) um: the favoured half drains into {Y} and the other into {X}, expected X and Y}}

test orientation-mirror-eight {in quad_nfet_8 the mirrored first finger fails, alone} -body {
    verdict [judge_copy [build_copy mirror_first [file join $faults mirror_finger.patch]] quad_nfet_8 orientation]
} -result {orientation 1}

test orientation-half-crossed-a {A fingers with DA on Y and DB on X fail, finger by finger and pin by pin} -body {
    set results [judge_copy [build_copy half_crossed_a [file join $faults half_crossed_a.patch]] quad_nfet_4 orientation]
    list [verdict $results] [regexp -all -inline {finger at \([^)]*\)} [failures $results]] \
        [regexp -all -inline {nfet_split_\d\.D[AB]} [failures $results]]
} -result {{orientation 6} {{finger at (5.235, 5.500)} {finger at (10.465, 13.100)}} {nfet_split_0.DA nfet_split_3.DA nfet_split_0.DB nfet_split_3.DB}}

test orientation-half-crossed-b {B fingers with DA on Y and DB on X fail, finger by finger and pin by pin} -body {
    set results [judge_copy [build_copy half_crossed_b [file join $faults half_crossed_b.patch]] quad_nfet_4 orientation]
    list [verdict $results] [regexp -all -inline {finger at \([^)]*\)} [failures $results]] \
        [regexp -all -inline {nfet_split_\d\.D[AB]} [failures $results]]
} -result {{orientation 6} {{finger at (11.235, 5.500)} {finger at (4.465, 13.100)}} {nfet_split_2.DA nfet_split_1.DA nfet_split_2.DB nfet_split_1.DB}}

test orientation-split-renamed {a quad that places a renamed copy of the split-drain leaf fails} -body {
    failures [judge_copy [build_copy split_renamed [file join $faults split_renamed.patch]] quad_nfet_4 orientation]
} -result {layout places 0 instances of {nfet_split}, netlist 4}

test orientation-netlist-swapped {a netlist whose first finger has DA on Y fails} -body {
    failures [judge_copy [build_copy clean] quad_nfet_4 orientation [file join $cases swapped_netlist quad_nfet_4.spice]]
} -result {netlist: XA1 has DA on Y and DB on X, expected X and Y}

test orientation-no-finger {a cell without split-drain fingers fails the orientation check} -body {
    failures [judge_copy [build_copy clean] ring_nfet_unit orientation]
} -result {netlist of ring_nfet_unit holds no split-drain finger}

# GRID CHECK

test grid-built {the grid check passes on every catalogue cell that names it, and every cell names it} -body {
    set copy [build_copy clean]
    source [file join $copy tiles catalogue.tcl]
    set judged 0
    set failed {}
    foreach {cell call checks} $catalogue {
        if {"grid" ni $checks} {
            lappend failed "$cell does not name grid"
            continue
        }
        incr judged
        if {[verdict [judge_copy $copy $cell grid]] ne {grid pass}} {
            lappend failed $cell
        }
    }
    list [expr {$judged > 0}] $failed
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

# CENTROID CHECK

test centroid-built {the centroid check passes on every catalogue cell that names it, and ring wrappers do not name it} -body {
    set copy [build_copy clean]
    source [file join $copy tiles catalogue.tcl]
    set judged {}
    set failed {}
    foreach {cell call checks} $catalogue {
        if {[string match ring_* $cell] == ("centroid" in $checks)} {
            lappend failed "$cell names the wrong checks"
        }
        if {"centroid" in $checks} {
            lappend judged $cell
            if {[verdict [judge_copy $copy $cell centroid]] ne {centroid pass}} {
                lappend failed $cell
            }
        }
    }
    list [expr {"quad_nfet_4" in $judged && "quad_nfet_8" in $judged}] $failed
} -result {1 {}}

test centroid-quad-shifted {a quad whose upper row is shifted by one finger fails by one finger pitch} -body {
    set copy [build_copy shift_row [file join $faults quad_shift_row.patch]]
    set four [judge_copy $copy quad_nfet_4 {ring orientation grid centroid}]
    set eight [judge_copy $copy quad_nfet_8 centroid]
    list [verdict $four] [failures $four] [failures $eight]
} -result {{ring pass orientation pass grid pass centroid 1} {centroids of A and B are 6.000 um apart in x and 0.000 um in y, limit 0.005 um} {centroids of A and B are 6.000 um apart in x and 0.000 um in y, limit 0.005 um}}

test centroid-pair-shifted {an ABBA pair rotated by one unit fails by two unit pitches, on both pairs} -body {
    set copy [build_copy abba_shift [file join $faults abba_shift_finger.patch]]
    set pfet [judge_copy $copy abba_pfet_8 {ring grid centroid}]
    set nfet [judge_copy $copy abba_nfet_4 centroid]
    list [verdict $pfet] [failures $pfet] [failures $nfet]
} -result {{ring pass grid pass centroid 1} {centroids of A and B are 11.460 um apart in x and 0.000 um in y, limit 0.005 um} {centroids of A and B are 11.460 um apart in x and 0.000 um in y, limit 0.005 um}}

test centroid-catalogue-pair {the built pair and mirrors pass the centroid check} -body {
    set copy [build_copy clean]
    set result {}
    foreach cell {abba_nfet_4 abba_pfet_8 mirror_nfet_4_4 mirror_pfet_1_2_6 quad_pfet_4} {
        lappend result {*}[verdict [judge_copy $copy $cell centroid]]
    }
    set result
} -result {centroid pass centroid pass centroid pass centroid pass centroid pass}

test centroid-quad-renamed {the built quad with A and B named the other way round still passes} -body {
    verdict [judge_copy [build_copy clean] quad_nfet_4 centroid [file join $cases renamed_groups quad_nfet_4.spice]]
} -result {centroid pass}

test centroid-quad-counts {a quad netlist with three A fingers and one B finger fails on its counts} -body {
    failures [judge_copy [build_copy clean] quad_nfet_4 centroid [file join $cases regrouped quad_nfet_4.spice]]
} -result {device counts differ: A has 4 in the layout and 6 in the netlist, B has 4 in the layout and 2 in the netlist}

test centroid-row-abba {four equal fingers as A B B A pass} -body {
    verdict [judge_case row/row.mag row/abba.spice centroid]
} -result {centroid pass}

test centroid-row-shifted {the same fingers as A B A B, shifted by one finger, fail} -body {
    failures [judge_case row/row.mag row/abab.spice centroid]
} -result {centroids of A and B are 1.000 um apart in x and 0.000 um in y, limit 0.005 um}

test centroid-both-orders {A and B named either way round give the same verdict and offset} -body {
    list [expr {[judge_case row/row.mag row/abab.spice centroid] eq [judge_case row/row.mag row/baba.spice centroid]}] \
        [expr {[judge_case three/three.mag three/three.spice centroid] eq [judge_case three/three.mag three/swapped.spice centroid]}] \
        [expr {[judge_case row/row.mag row/aab.spice centroid] eq [judge_case row/row.mag row/baa.spice centroid]}] \
        [expr {[judge_case mim_row/mim_row.mag mim_row/abba.spice centroid] eq [judge_case mim_row/mim_row.mag mim_row/baab.spice centroid]}] \
        [failures [judge_case three/three.mag three/swapped.spice centroid]]
} -result {1 1 1 1 {centroids of A and B are 0.600 um apart in x and 0.417 um in y, limit 0.005 um}}

test centroid-at-limit {the last finger of A B B A moved 10 nm puts A 5 nm off and passes} -body {
    verdict [judge_case row_edge/row.mag row/abba.spice centroid]
} -result {centroid pass}

test centroid-past-limit-x {moved 20 nm in x it puts A 10 nm off and fails} -body {
    failures [judge_case row_past/row.mag row/abba.spice centroid]
} -result {centroids of A and B are 0.010 um apart in x and 0.000 um in y, limit 0.005 um}

test centroid-past-limit-y {moved 20 nm in y it fails in y} -body {
    failures [judge_case row_past_y/row.mag row/abba.spice centroid]
} -result {centroids of A and B are 0.000 um apart in x and 0.010 um in y, limit 0.005 um}

test centroid-ratio {two A and one B pass as A B A and fail as A A B} -body {
    list [verdict [judge_case row/row.mag row/aba.spice centroid]] [failures [judge_case row/row.mag row/aab.spice centroid]]
} -result {{centroid pass} {centroids of A and B are 1.500 um apart in x and 0.000 um in y, limit 0.005 um}}

# Hand calculation for three/three.mag, channels in nm:
#   A1 x -1500 .. -500, y 0 .. 2000: area 2.0e6, centre (-1000, 1000)
#   A2 x  1500 .. 2500, y 0 .. 4000: area 4.0e6, centre ( 2000, 2000)
#   B1 x   100 ..  700, y 0 .. 2500: area 1.5e6, centre (  400, 1250)
#   A: x = (2 * -1000 + 4 * 2000) / 6 = 1000, y = (2 * 1000 + 4 * 2000) / 6 = 1666.7
#   offset A - B = (600, 416.7) nm
test centroid-hand {the area-weighted centroids of three unequal channels match the hand calculation} -body {
    lassign [check::flatten [file join $cases three three.mag] {} [file join $scratch hand]] flat
    set centroids [check::centroids $flat [check::load_netlist [file join $cases three three.spice]]]
    list [lmap value [dict get $centroids A] {format %.1f $value}] [lmap value [dict get $centroids B] {format %.1f $value}] \
        [failures [judge_case three/three.mag three/three.spice centroid]]
} -result {{1000.0 1666.7} {400.0 1250.0} {centroids of A and B are 0.600 um apart in x and 0.417 um in y, limit 0.005 um}}

test centroid-dummies {one group between its dummies passes, beside them it fails} -body {
    list [verdict [judge_case row/row.mag row/dummies_around.spice centroid]] \
        [failures [judge_case row/row.mag row/dummies_left.spice centroid]]
} -result {{centroid pass} {centroids of A and the dummies are 2.000 um apart in x and 0.000 um in y, limit 0.005 um}}

test centroid-one-group {one group without dummies has nothing to be held against and fails} -body {
    failures [judge_case row/row.mag row/one_group.spice centroid]
} -result {group A is the only group and there are no dummies to hold its centroid against}

test centroid-dummies-only {a netlist of dummies alone fails} -body {
    failures [judge_case row/row.mag row/dummies_only.spice centroid]
} -result {netlist of row has dummies only}

test centroid-ambiguous {a device whose nets belong to two groups fails} -body {
    failures [judge_case row/row.mag row/ambiguous.spice centroid]
} -result {nfet at (0.450, 1.000) um on gate G and diffusions {D1 S} matches groups {A B}
nfet at (1.450, 1.000) um on gate G and diffusions {D2 S} matches no netlist device}

test centroid-unmatched {a device whose nets no netlist device has fails} -body {
    failures [judge_case row/row.mag row/unmatched.spice centroid]
} -result {nfet at (3.450, 1.000) um on gate G and diffusions {D4 S} matches no netlist device}

test centroid-misnamed {an instance named neither X<group><n> nor XDUMMY<n> fails} -body {
    failures [judge_case row/row.mag row/misnamed.spice centroid]
} -result {netlist: instance XREF1 is named neither X<group><n> nor XDUMMY<n>}

test centroid-ring-wrapper {a single leaf in a ring has no groups to match and fails} -body {
    failures [judge_copy [build_copy clean] ring_nfet_unit centroid]
} -result {netlist: instance X1 is named neither X<group><n> nor XDUMMY<n>}

test centroid-mim {MiM capacitors A B B A on one bottom plate pass} -body {
    verdict [judge_case mim_row/mim_row.mag mim_row/abba.spice centroid]
} -result {centroid pass}

test centroid-resistor {a resistor string between two dummies is held against them and passes} -body {
    verdict [judge_case res_string/res_string.mag res_string/res_string.spice centroid]
} -result {centroid pass}

# BAD INPUTS
# Each must fail every check it is given, whatever else it holds.

test check-missing-mag {a layout that does not exist fails every check} -body {
    set results [check::judge [file join $cases absent quad_nfet_4.mag] \
        [file join [build_copy clean] build spice quad_nfet_4.spice] {} [file join $scratch missing] {ring orientation grid centroid}]
    list [verdict $results] [string match "*no readable layout*" [failures $results]]
} -result {{ring 1 orientation 1 grid 1 centroid 1} 1}

test check-empty-mag {an empty layout fails} -body {
    set results [check::judge [file join $cases empty ring_nfet_unit.mag] \
        [file join [build_copy clean] build spice ring_nfet_unit.spice] [list [file join $root leaf]] [file join $scratch empty] {ring grid centroid}]
    list [verdict $results] [string match "*format error*" [failures $results]]
} -result {{ring 1 grid 1 centroid 1} 1}

test check-truncated-mag {a truncated layout fails} -body {
    set results [check::judge [file join $cases truncated ring_nfet_unit.mag] \
        [file join [build_copy clean] build spice ring_nfet_unit.spice] [list [file join $root leaf]] [file join $scratch truncated] {ring grid centroid}]
    list [verdict $results] [string match "*magic on*" [failures $results]]
} -result {{ring 1 grid 1 centroid 1} 1}

test check-truncated-labels {a layout cut off cleanly before its pins fails} -body {
    set results [check::judge [file join $cases truncated_labels ring_nfet_unit.mag] \
        [file join [build_copy clean] build spice ring_nfet_unit.spice] [list [file join $root leaf]] [file join $scratch truncated_labels] {ring grid centroid}]
    list [verdict $results] [string match "*format error*" [failures $results]]
} -result {{ring 1 grid 1 centroid 1} 1}

test check-garbled-mag {a quad layout with a rect line of three numbers, which Magic skips silently, fails every check} -body {
    set copy [build_copy clean]
    set handle [open [file join $copy build mag quad_nfet_4.mag]]
    set text [read $handle]
    close $handle
    regexp {<< metal1 >>\n(rect -?\d+ -?\d+ -?\d+) -?\d+\n} $text -> short
    regsub {(<< metal1 >>\n)rect -?\d+ -?\d+ -?\d+ -?\d+\n} $text "\\1$short\n" text
    file mkdir [file join $scratch garbled_mag]
    set handle [open [file join $scratch garbled_mag quad_nfet_4.mag] w]
    puts -nonewline $handle $text
    close $handle
    set results [check::judge [file join $scratch garbled_mag quad_nfet_4.mag] [file join $copy build spice quad_nfet_4.spice] \
        [list [file join $copy leaf]] [file join $scratch garbled_mag work] {ring orientation grid centroid}]
    list [verdict $results] [string match "*cannot read '$short'*" [failures $results]]
} -result {{ring 1 orientation 1 grid 1 centroid 1} 1}

test check-missing-leaf {a quad whose split-drain leaf file is gone fails every check} -body {
    set copy [build_copy missing_leaf]
    file delete [file join $copy leaf nfet_split.mag]
    set results [judge_copy $copy quad_nfet_4 {ring orientation grid centroid}]
    list [verdict $results] [string match "*nfet_split*couldn't be read*" [failures $results]]
} -result {{ring 1 orientation 1 grid 1 centroid 1} 1}

test check-garbled-leaf {a quad whose split-drain leaf holds a rect line of three numbers fails every check} -body {
    set copy [build_copy garbled_leaf]
    set path [file join $copy leaf nfet_split.mag]
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub {(<< nmos >>\n)rect (-?\d+ -?\d+ -?\d+) -?\d+\n} $text "\\1rect \\2\n" text
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    set results [judge_copy $copy quad_nfet_4 {ring orientation grid centroid}]
    list [verdict $results] [string match "*nfet_split.mag line *: cannot read 'rect * * *'*" [failures $results]]
} -result {{ring 1 orientation 1 grid 1 centroid 1} 1}

test check-missing-netlist {a netlist that does not exist fails every check} -body {
    set results [judge_copy [build_copy clean] quad_nfet_4 {ring orientation grid centroid} [file join $cases absent quad_nfet_4.spice]]
    list [verdict $results] [string match "*no readable file*" [failures $results]]
} -result {{ring 1 orientation 1 grid 1 centroid 1} 1}

test check-empty-netlist {an empty netlist fails every check} -body {
    file mkdir [file join $scratch empty_netlist]
    close [open [file join $scratch empty_netlist quad_nfet_4.spice] w]
    set results [judge_copy [build_copy clean] quad_nfet_4 {ring orientation grid centroid} [file join $scratch empty_netlist quad_nfet_4.spice]]
    list [verdict $results] [string match "*no .subckt*" [failures $results]]
} -result {{ring 1 orientation 1 grid 1 centroid 1} 1}

test check-truncated-netlist {a netlist cut off inside a .subckt fails every check} -body {
    set results [judge_copy [build_copy clean] quad_nfet_4 {ring orientation grid centroid} [file join $cases truncated_netlist quad_nfet_4.spice]]
    list [verdict $results] [string match "*nfet_split has no .ends*" [failures $results]]
} -result {{ring 1 orientation 1 grid 1 centroid 1} 1}

test check-garbled-netlist {a netlist with a line the reader cannot place fails} -body {
    set results [judge_copy [build_copy clean] ring_nfet_unit ring [file join $cases garbled ring_nfet_unit.spice]]
    list [verdict $results] [string match "*cannot read 'R1 D S 10k'*" [failures $results]]
} -result {{ring 1} 1}

test check-garbled-quad-netlist {a quad netlist with a capacitor line the reader cannot place fails every check} -body {
    set results [judge_copy [build_copy clean] quad_nfet_4 {ring orientation grid centroid} [file join $cases garbled_quad quad_nfet_4.spice]]
    list [verdict $results] [string match "*cannot read 'C1 X Y 1p'*" [failures $results]]
} -result {{ring 1 orientation 1 grid 1 centroid 1} 1}

test check-pin-count {a netlist with one port more than the layout's pins fails} -body {
    failures [judge_copy [build_copy clean] ring_nfet_unit ring [file join $cases extra_port ring_nfet_unit.spice]]
} -result {layout pins {D G S VSS} differ from netlist ports {D G S VDD VSS}}

test check-device-count {a netlist with one device more than the layout's channels fails} -body {
    failures [judge_copy [build_copy clean] ring_nfet_unit ring [file join $cases extra_device ring_nfet_unit.spice]]
} -result {layout has 1 nfet channel, netlist 2 nfet channels}

test check-unknown {a check name that does not exist fails} -body {
    failures [judge_copy [build_copy clean] ring_nfet_unit nokit]
} -result {no check named nokit}

test check-command-exit {the command exits 0 on a built cell and 1 on a missing one} -body {
    set copy [build_copy clean]
    set command [list tclsh [file join $root checks run.tcl] -leaves [file join $copy leaf] -work [file join $scratch command]]
    set good [catch {exec {*}$command -layout [file join $copy build mag ring_nfet_unit.mag] \
        -netlist [file join $copy build spice ring_nfet_unit.spice] ring}]
    set bad [catch {exec {*}$command -layout [file join $cases absent ring_nfet_unit.mag] \
        -netlist [file join $copy build spice ring_nfet_unit.spice] ring}]
    list $good $bad
} -result {0 1}

cleanupTests
