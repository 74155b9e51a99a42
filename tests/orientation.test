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

test orientation-no-finger {a cell without split-drain fingers fails the orientation check} -body {
    failures [judge_copy [build_copy clean] ring_nfet_unit orientation]
} -result {netlist of ring_nfet_unit holds no split-drain finger}

cleanupTests
