source [file join [file dirname [file normalize [info script]]] copies.tcl]

# CENTROID CHECK

test centroid-built {the centroid check passes on every catalogue cell that names it, and only the ring wrappers do not name it} -body {
    set copy [build_copy clean]
    source [file join $copy tiles catalogue.tcl]
    set judged {}
    set failed {}
    foreach {cell call checks} $catalogue {
        if {([lindex $call 0] eq "cue::wrap") == ("centroid" in $checks)} {
            lappend failed "$cell names the wrong checks"
        }
        if {"centroid" in $checks} {
            lappend judged $cell
        }
    }
    foreach cell $judged results [judge_copies $copy [lmap cell $judged {list $cell centroid}]] {
        if {[verdict $results] ne {centroid pass}} {
            lappend failed $cell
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
    foreach results [judge_copies $copy [lmap cell {abba_nfet_4 abba_pfet_8 mirror_nfet_4_4 mirror_pfet_1_2_6 quad_pfet_4} {list $cell centroid}]] {
        lappend result {*}[verdict $results]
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

test centroid-dummy-count {dummies that differ in count from the netlist are named in the plural} -body {
    failures [judge_copy [build_copy clean] abba_nfet_4 centroid [file join $cases extra_dummy abba_nfet_4.spice]]
} -result {device counts differ: A has 4 in the layout and 3 in the netlist, the dummies have 4 in the layout and 5 in the netlist}

test centroid-ring-wrapper {a single leaf in a ring has no groups to match and fails} -body {
    failures [judge_copy [build_copy clean] ring_nfet_unit centroid]
} -result {netlist: instance X1 is named neither X<group><n> nor XDUMMY<n>}

test centroid-mim {MiM capacitors A B B A on one bottom plate pass} -body {
    verdict [judge_case mim_row/mim_row.mag mim_row/abba.spice centroid]
} -result {centroid pass}

test centroid-resistor {a resistor string between two dummies is held against them and passes} -body {
    verdict [judge_case res_string/res_string.mag res_string/res_string.spice centroid]
} -result {centroid pass}

cleanupTests
