source [file join [file dirname [file normalize [info script]]] copies.tcl]

# A flat ptap ring 5 um square, 0.3 um wide, round one nfet, in 5 nm units,
# under a metal1 strap as wide. The left, right and upper sides carry a 0.17 um
# tap contact under an mcon on every 0.34 um pitch. Along the lower side a li
# strip joins everything, and the tap contacts and mcon stand from the corner
# with the gaps given (in units), then 34 units apart, the last one at the far
# corner. The lower side's strap is two pieces that end strap_gap units apart
# between two mcon.
proc ring_case {tap_gaps mcon_gaps {strap_gap 0}} {
    set size 34
    set cuts {}
    foreach p [cut_positions {} $size] {
        lappend cuts [list 13 $p] [list 953 $p] [list $p 953]
    }
    set taps $cuts
    set mcons $cuts
    foreach p [cut_positions $tap_gaps $size] {
        lappend taps [list $p 13]
    }
    foreach p [cut_positions $mcon_gaps $size] {
        lappend mcons [list $p 13]
    }
    set text "<< locali >>\nrect 0 13 1000 47\n"
    append text "<< metal1 >>\nrect 0 0 530 60\nrect [expr {530 + $strap_gap}] 0 1000 60\n"
    append text "rect 0 940 1000 1000\nrect 0 60 60 940\nrect 940 60 1000 940\n"
    foreach {type list} [list psubdiffcont $taps viali $mcons] {
        append text "<< $type >>\n"
        foreach cut $list {
            lassign $cut x y
            append text "rect $x $y [expr {$x + $size}] [expr {$y + $size}]\n"
        }
    }
    return [flat_ring $text]
}

# The ring check on the bare ring of ring_case, its nfet and pins, with the
# layers given added
proc flat_ring {layers} {
    set text "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
    append text "<< ndiff >>\nrect 300 400 400 600\nrect 600 400 700 600\n<< nmos >>\nrect 400 400 600 600\n"
    append text "<< poly >>\nrect 400 600 600 660\n"
    append text "<< psubdiff >>\nrect 0 0 1000 60\nrect 0 940 1000 1000\nrect 0 60 60 940\nrect 940 60 1000 940\n"
    append text $layers
    append text "<< labels >>\nrlabel ndiff 300 400 400 600 0 D\nport 1 nsew\nrlabel poly 400 600 600 660 0 G\nport 2 nsew\n"
    append text "rlabel ndiff 600 400 700 600 0 S\nport 3 nsew\nrlabel psubdiff 0 0 1000 60 0 VSS\nport 4 nsew\n<< end >>\n"
    set netlist ".subckt ring_case D G S VSS\nX1 D G S VSS unit\n.ends\n.subckt unit D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    return [check::ring [check::connect [check::parse_mag $text]] [check::parse_netlist $netlist]]
}

# Lower-left corners along a side from 13 to the far corner at 953: the first
# gaps as given, then 34, and a last cut that ends at the far corner
proc cut_positions {gaps size} {
    set positions {13}
    set p 13
    while {1} {
        set gap [expr {[llength $gaps] ? [lindex $gaps 0] : 34}]
        set gaps [lrange $gaps 1 end]
        set p [expr {$p + $size + $gap}]
        if {$p + $size >= 987} {
            break
        }
        lappend positions $p
    }
    lappend positions 953
    return $positions
}

# RING CHECK

test ring-built {the ring check passes on every catalogue cell as built} -body {
    set copy [build_copy clean]
    set result {}
    foreach results [judge_copies $copy [lmap cell {quad_nfet_4 quad_nfet_8 ring_nfet_unit ring_nfet_split ring_nfet_dummy} {list $cell ring}]] {
        lappend result {*}[verdict $results]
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

test ring-uncontacted {a ring without tap contacts fails, on its pin and on every side} -body {
    set results [judge_copy [build_copy no_contact [file join $faults ring_no_contact.patch]] ring_nfet_unit ring]
    list [verdict $results] [lindex [split [failures $results] \n] 0] [regexp -all {side has no (?:tap contacts|mcon)} [failures $results]]
} -result {{ring 13} {device at (4.190, 3.910) um: its ring reaches no pin, so it is not contacted to VSS} 8}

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

test ring-pfet-on-s {pfet tiles pass with their well on VDD and on S} -body {
    set copy [build_copy clean]
    set result {}
    foreach results [judge_copies $copy [lmap cell {quad_pfet_4 ring_pfet_unit abba_pfet_8 mirror_pfet_1_2_6} {list $cell ring}]] {
        lappend result {*}[verdict $results]
    }
    set result
} -result {ring pass ring pass ring pass ring pass}

test ring-pfet-well-on-vss {pfet tiles whose well and ring are on VSS, in layout and netlist alike, fail} -body {
    set copy [build_copy well_on_vss [file join $faults pfet_well_on_vss.patch]]
    list [failures [judge_copy $copy quad_pfet_4 ring]] [failures [judge_copy $copy ring_nfet_unit ring]]
} -result {{netlist: body of XA1/X0 is on VSS, expected VDD or S} {}}

test ring-nfet-body-off-vss {an nfet whose body is on its source rather than VSS fails} -body {
    failures [judge_copy [build_copy clean] ring_nfet_unit ring [file join $cases nfet_body_s ring_nfet_unit.spice]]
} -result {netlist: body of X1/X0 is on S, expected VSS}

# RING CUTS

test ring-cuts-regular {a flat ring with a tap contact and an mcon on every pitch passes} -body {
    ring_case {} {}
} -result {}

test ring-cuts-tap-at-limit {tap contacts 0.340 um apart pass, 0.345 um apart fail} -body {
    list [ring_case {68} {}] [ring_case {69} {}]
} -result {{} {{the ptap ring's bottom side leaves 0.345 um without tap contacts, x from 0.235 to 0.580 um, limit 0.340 um}}}

test ring-cuts-mcon-at-limit {mcon 0.680 um apart pass, 0.685 um apart fail} -body {
    list [ring_case {} {136}] [ring_case {} {137}]
} -result {{} {{the ptap ring's bottom side leaves 0.685 um without mcon, x from 0.235 to 0.920 um, limit 0.680 um}}}

test ring-cuts-widest-both-orders {of two gaps past the limit the wider is given, in either order} -body {
    list [ring_case {80 34 90} {}] [ring_case {90 34 80} {}]
} -result {{{the ptap ring's bottom side leaves 0.450 um without tap contacts, x from 1.145 to 1.595 um, limit 0.340 um}} {{the ptap ring's bottom side leaves 0.450 um without tap contacts, x from 0.235 to 0.685 um, limit 0.340 um}}}

test ring-cuts-strap-break {a strap whose two pieces meet passes, one 5 nm apart fails} -body {
    list [ring_case {} {} 0] [ring_case {} {} 1]
} -result {{} {{the ptap ring's bottom side leaves 0.005 um without metal1 strap, x from 2.650 to 2.655 um, limit 0.000 um}}}

test ring-hole {the hole of a square ring, with the point on a joint of its left side and with a nearer edge in either order} -body {
    set split {{0 0 100 10} {0 90 100 100} {0 10 10 50} {0 50 10 90} {90 10 100 90}}
    list [check::hole $split {50 50}] \
        [check::hole [concat $square {{20 40 30 60}}] {50 50}] [check::hole [concat {{20 40 30 60}} $square] {50 50}]
} -result {{10 10 90 90} {30 10 90 90} {30 10 90 90}}

test ring-hole-open {a ring without a left side has no hole and is refused} -body {
    check::hole {{0 0 100 10} {0 90 100 100} {90 10 100 90}} {50 50}
} -returnCodes error -result {no ring edge left of (0.050, 0.050) um}

test ring-cuts-widest-gap {the widest uncovered stretch of a line, in either order of the spans, ends included} -body {
    list [check::widest_gap {{10 20} {50 60}} 0 100] [check::widest_gap {{50 60} {10 20}} 0 100] \
        [check::widest_gap {{0 30} {40 100}} 0 100] [check::widest_gap {{0 70} {60 100}} 0 100] \
        [check::widest_gap {} 0 100]
} -result {{40 60 100} {40 60 100} {10 30 40} {0 0 0} {100 0 100}}

test ring-cuts-none {a ring that closes and reaches its pin through uncut tap fails on every side} -body {
    flat_ring ""
} -result {{the ptap ring's bottom side has no tap contacts} {the ptap ring's top side has no tap contacts} {the ptap ring's left side has no tap contacts} {the ptap ring's right side has no tap contacts} {the ptap ring's bottom side has no mcon} {the ptap ring's top side has no mcon} {the ptap ring's left side has no mcon} {the ptap ring's right side has no mcon} {the ptap ring's bottom side has no metal1 strap} {the ptap ring's top side has no metal1 strap} {the ptap ring's left side has no metal1 strap} {the ptap ring's right side has no metal1 strap}}

test ring-right-uncut {rings whose right side has no tap contacts or mcon fail on that side alone} -body {
    set copy [build_copy right_uncut [file join $faults ring_right_uncut.patch]]
    set unit [judge_copy $copy ring_nfet_unit ring]
    list [verdict $unit] [failures $unit] [verdict [judge_copy $copy quad_nfet_4 ring]] [verdict [judge_copy $copy ring_pfet_unit ring]]
} -result {{ring 2} {the ptap ring's right side leaves 7.040 um without tap contacts, y from 0.290 to 7.330 um, limit 0.340 um
the ptap ring's right side leaves 7.040 um without mcon, y from 0.290 to 7.330 um, limit 0.680 um} {ring 2} {ring 2}}

test ring-right-no-strap {rings whose right side has no metal1 strap fail on that strap alone} -body {
    set results [judge_copy [build_copy right_no_strap [file join $faults ring_right_no_strap.patch]] ring_nfet_unit ring]
    list [verdict $results] [regexp -all -inline {right side leaves [0-9.]+ um without [a-z0-9 ]+,} [failures $results]]
} -result {{ring 1} {{right side leaves 0.510 um without metal1 strap,}}}

test ring-three-sides-uncut {rings cut along their lower side only fail on each of the other three} -body {
    set results [judge_copy [build_copy three_uncut [file join $faults ring_three_sides_uncut.patch]] ring_nfet_unit ring]
    list [verdict $results] [regexp -all -inline {(?:bottom|top|left|right) side} [failures $results]]
} -result {{ring 6} {{top side} {left side} {right side} {top side} {left side} {right side}}}

cleanupTests
