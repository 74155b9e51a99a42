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

proc judge_copy {copy cell checks {netlist ""} {call ""}} {
    if {$netlist eq ""} {
        set netlist [file join $copy build spice $cell.spice]
    }
    return [check::judge [file join $copy build mag $cell.mag] $netlist \
        [list [file join $copy leaf]] [file join $copy work $cell] $checks $call]
}

# The catalogue's call for a cell, from the copy's catalogue
proc catalogue_call {copy cell} {
    source [file join $copy tiles catalogue.tcl]
    foreach {name call checks} $catalogue {
        if {$name eq $cell} {
            return $call
        }
    }
    error "no catalogue cell $cell"
}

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
    foreach cell {quad_pfet_4 ring_pfet_unit abba_pfet_8 mirror_pfet_1_2_6} {
        lappend result {*}[verdict [judge_copy $copy $cell ring]]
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

# CATALOGUE COUNTS

test units-calls {each catalogue procedure gives its groups' unit counts} -body {
    lmap call {{cue::quad 1} {cue::quad 2 pfet} {cue::abba nfet 4} {cue::abba pfet 8 S} {cue::mirror pfet {1 2 6} S}
        {cue::mim mim_12 {12}} {cue::mim mim_2_2 {2 2}} {cue::resistor res_high_4 4} {cue::wrap nfet_unit}} {
        check::call_units $call
    }
} -result {{A 2 B 2} {A 4 B 4} {A 4 B 4} {A 8 B 8} {A 1 B 2 C 6} {A 12} {A 2 B 2} {A 4} {* 1}}

test units-refused {a call that names no known procedure, or gives a garbled count, is refused} -body {
    lmap call {{cue::nokit 4} {cue::abba nfet} {cue::mim m {0}} {cue::mim m {x}} {cue::mirror nfet {}} {cue::quad 1.5} {cue::resistor r 04}} {
        catch {check::call_units $call} message
        set message
    }
} -result {{catalogue: no unit count for the call {cue::nokit 4}} {catalogue: the call {cue::abba nfet} has 1 arguments, cue::abba takes 2 to 3} {catalogue: the call {cue::mim m {0}} gives the count '0'} {catalogue: the call {cue::mim m {x}} gives the count 'x'} {catalogue: the call {cue::mirror nfet {}} gives 0 groups} {catalogue: the call {cue::quad 1.5} gives the count '1.5'} {catalogue: the call {cue::resistor r 04} gives the count '04'}}

test units-catalogue {every catalogue cell as built holds the units of its call} -body {
    set copy [build_copy clean]
    source [file join $copy tiles catalogue.tcl]
    set failed {}
    foreach {cell call checks} $catalogue {
        set result [verdict [judge_copy $copy $cell [lindex $checks 0] "" $call]]
        if {$result ne [list [lindex $checks 0] pass]} {
            lappend failed $cell
        }
    }
    set failed
} -result {}

test units-one-past {mim_12 passes against a call of 12 units and fails against 11 and 13; abba_nfet_4 fails against 6 a side} -body {
    set copy [build_copy clean]
    list [verdict [judge_copy $copy mim_12 ring "" {cue::mim mim_12 {12}}]] \
        [failures [judge_copy $copy mim_12 ring "" {cue::mim mim_12 {11}}]] \
        [failures [judge_copy $copy mim_12 ring "" {cue::mim mim_12 {13}}]] \
        [failures [judge_copy $copy abba_nfet_4 ring "" {cue::abba nfet 6}]]
} -result {{ring pass} {the catalogue's call {cue::mim mim_12 {11}} asks for A 11, the netlist holds A 12} {the catalogue's call {cue::mim mim_12 {13}} asks for A 13, the netlist holds A 12} {the catalogue's call {cue::abba nfet 6} asks for A 6, B 6, the netlist holds A 4, B 4}}

test units-mim-extra {a MiM array drawn with 14 units where its call asks for 12 fails every check, though layout and netlist agree} -body {
    set copy [build_copy mim_extra [file join $faults mim_extra_units.patch]]
    set alone [judge_copy $copy mim_12 {ring grid centroid}]
    set held [judge_copy $copy mim_12 {ring grid centroid} "" [catalogue_call $copy mim_12]]
    list [verdict $alone] [verdict $held] [lindex [split [failures $held] \n] 0]
} -result {{ring pass grid pass centroid pass} {ring 1 grid 1 centroid 1} {the catalogue's call {cue::mim mim_12 {12}} asks for A 12, the netlist holds A 14}}

test units-wrapper {a ring wrapper holds one leaf; a netlist with two fails} -body {
    set copy [build_copy clean]
    list [verdict [judge_copy $copy ring_nfet_unit ring "" {cue::wrap nfet_unit}]] \
        [failures [judge_copy $copy ring_nfet_unit ring [file join $cases extra_device ring_nfet_unit.spice] {cue::wrap nfet_unit}]]
} -result {{ring pass} {the catalogue's call {cue::wrap nfet_unit} asks for 1 leaf, the netlist holds 2 leaves}}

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

test check-inverted-rect {a leaf rect with inverted corners, which Magic drops silently, fails every check of the tiles that use it} -body {
    set copy [build_copy inverted_rect [file join $faults mim_inverted_rect.patch]]
    set results [judge_copy $copy mim_12 {ring grid centroid}]
    list [verdict $results] [string match "*mim_unit.mag line 16: 'rect 988 528 528 988' has inverted corners, and Magic drops it*" [failures $results]]
} -result {{ring 1 grid 1 centroid 1} 1}

test check-double-space {a leaf rect line with two blanks between numbers, which Magic reads, passes} -body {
    set copy [build_copy double_space [file join $cases mim_double_space.patch]]
    concat [verdict [judge_copy $copy mim_12 {ring grid centroid}]] [verdict [judge_copy $copy mim_2_2 centroid]]
} -result {ring pass grid pass centroid pass centroid pass}

# a one-rect layout written to the scratch folder, read by the line reader
proc rect_lines {name rect} {
    global scratch
    file mkdir [file join $scratch lines]
    set path [file join $scratch lines $name.mag]
    set handle [open $path w]
    puts $handle "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal1 >>\n$rect\n<< end >>"
    close $handle
    if {[catch {check::source_lines $path {}} message]} {
        return [regsub {^layout \S+ } $message ""]
    }
    return read
}

test check-rect-corners {a rect one unit wide is read; one of no area, or with x or y inverted, is refused} -body {
    list [rect_lines wide {rect 0 0 1 1}] [rect_lines flat {rect 0 0 0 10}] [rect_lines x {rect 10 0 0 10}] \
        [rect_lines y {rect 0 10 10 0}] [rect_lines tabs "rect 0\t0  10 10 "] [rect_lines lead { rect 0 0 10 10}]
} -result {read {line 6: 'rect 0 0 0 10' has no area, and Magic drops it} {line 6: 'rect 10 0 0 10' has inverted corners, and Magic drops it} {line 6: 'rect 0 10 10 0' has inverted corners, and Magic drops it} read {line 6: cannot read ' rect 0 0 10 10'}}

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
