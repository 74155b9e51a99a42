source [file join [file dirname [file normalize [info script]]] copies.tcl]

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

test orientation-no-group {a cell whose instances name no group, such as a ring wrapper, fails the orientation check} -body {
    failures [judge_copy [build_copy clean] ring_nfet_unit orientation]
} -result {netlist: instance X1 is named neither X<group><n> nor XDUMMY<n>}

# UNITS

test orientation-units-built {every pair, mirror, array and resistor string passes the orientation check as built} -body {
    set copy [build_copy clean]
    source [file join $copy tiles catalogue.tcl]
    set jobs {}
    foreach {cell call checks} $catalogue {
        if {[lindex $call 0] in {cue::abba cue::mirror cue::array cue::resistor}} {
            lappend jobs [list $cell orientation $call]
        }
    }
    set failed {}
    foreach job $jobs results [judge_copies $copy $jobs] {
        if {[verdict $results] ne {orientation pass}} {
            lappend failed [lindex $job 0] [failures $results]
        }
    }
    list [llength $jobs] $failed
} -result {16 {}}

test orientation-reversed-unit {a tail unit of mirror_nfet_2_5 placed drain down, stubs moved to its pads, fails the orientation check alone} -body {
    set copy [build_copy reversed_unit [file join $faults reversed_unit.patch]]
    set results [judge_copy $copy mirror_nfet_2_5 {ring orientation grid centroid dummies} "" [catalogue_call $copy mirror_nfet_2_5]]
    list [verdict $results] [failures $results]
} -result {{ring pass orientation 1 grid pass centroid pass dummies pass} {the unit of B at (22.290, 4.820) um is placed MX, the other units of its row R0}}

test orientation-unit-flip-x {a unit of a pair's upper row flipped in x fails the orientation check} -body {
    set copy [build_copy unit_flip_x [file join $faults unit_flip_x.patch]]
    set results [judge_copy $copy abba_nfet_4 orientation "" [catalogue_call $copy abba_nfet_4]]
    list [verdict $results] [failures $results] [verdict [judge_copy $copy abba_pfet_8 orientation]]
} -result {{orientation 1} {the unit of B at (15.790, 13.100) um is placed R180, the other units of its row MX} {orientation pass}}

test orientation-rows-alike {an array whose upper row is placed as its lower row fails the row rule alone} -body {
    set copy [build_copy rows_alike [file join $faults rows_alike.patch]]
    set results [judge_copy $copy array_nfet_12 {ring orientation grid dummies} "" [catalogue_call $copy array_nfet_12]]
    list [verdict $results] [failures $results]
} -result {{ring pass orientation 1 grid pass dummies pass} {the row at y 9.740 to 13.740 um is placed R0, expected MX (the lowest row mirrored in y)}}

test orientation-flat {a flat layout, whose units lie in no placed leaf, fails the orientation check} -body {
    failures [judge_case row/row.mag row/dummies_around.spice orientation]
} -result {layout: the unit of A at (1.450, 1.000) um lies in 0 placed leaves, expected one}

test orientation-most-common {a row's orientation is its most common one, whichever end the odd unit takes, and its leftmost on a tie} -body {
    lmap values {{R0 R0 MX} {MX R0 R0} {R0 MX R0} {R0 MX} {MX R0}} {
        check::most_common $values
    }
} -result {R0 R0 R0 R0 MX}

test orientation-names {transforms are named as in LEF, and a rotation by its matrix} -body {
    lmap transform {{1 0 0 1} {1 0 0 -1} {-1 0 0 1} {-1 0 0 -1} {0 1 -1 0}} {
        check::orientation_name $transform
    }
} -result {R0 MX MY R180 {with the transform {0 1 -1 0}}}

cleanupTests
