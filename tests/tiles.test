package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tiles plan.tcl]
source [file join $root checks netlist.tcl]
source [file join $root tiles draw.tcl]
set cases [file join $root tests cases]

# QUAD NETLIST

test quad-eight-halves {quad_nfet_4 has eight W/2 halves, four on X and four on Y} -body {
    set devices [dict get [check::parse_netlist [cue::quad_netlist quad_nfet_4 1]] devices]
    set count [dict create X 0 Y 0]
    foreach device $devices {
        lassign [dict get $device nodes] drain gate source body
        if {$gate ne "G" || $body ne "VSS" || [dict get $device params] ne {w=2 l=4}} {
            error "bad half: $device"
        }
        dict incr count $drain
    }
    list [llength $devices] [dict get $count X] [dict get $count Y]
} -result {8 4 4}

test quad-da-on-x {every finger's DA port is on X and DB on Y} -body {
    set result {}
    foreach instance [cue::quad_instances 2] {
        lassign $instance name leaf da db
        lappend result $leaf/$da/$db
    }
    lsort -unique $result
} -result {nfet_split/X/Y}

test quad-sources {A fingers source on SA and B fingers on SB, two each} -body {
    set sources {}
    foreach instance [cue::quad_instances 1] {
        lassign $instance name leaf da db gate source
        lappend sources [string index $name 0]$source
    }
    lsort $sources
} -result {ASA ASA BSB BSB}

test quad-sixteen-halves {quad_nfet_8 has sixteen halves} -body {
    llength [dict get [check::parse_netlist [cue::quad_netlist quad_nfet_8 2]] devices]
} -result 16

# QUAD PLAN

proc centroid {plan kind} {
    set sx 0.0
    set sy 0.0
    set n 0
    foreach finger $plan {
        lassign $finger column row which
        if {$which eq $kind} {
            set sx [expr {$sx + $column}]
            set sy [expr {$sy + $row}]
            incr n
        }
    }
    return [list $n [expr {$sx / $n}] [expr {$sy / $n}]]
}

test quad-plan-centroid {A and B share a centroid for one to three fingers a quadrant} -body {
    set result {}
    foreach fingers {1 2 3} {
        set plan [cue::quad_plan $fingers]
        lappend result [expr {[centroid $plan A] eq [centroid $plan B]}]
    }
    set result
} -result {1 1 1}

test quad-plan-rotation {lower row at R0, upper row at R180, no mirrored finger} -body {
    set result {}
    foreach finger [cue::quad_plan 2] {
        lassign $finger column row kind orient
        lappend result $row$orient
    }
    lsort -unique $result
} -result {0R0 1R180}

test quad-plan-zero {zero fingers a quadrant is refused} -body {
    cue::quad_plan 0
} -returnCodes error -match glob -result {*positive integer*}

test quad-plan-garbled {a non-numeric finger count is refused} -body {
    cue::quad_plan two
} -returnCodes error -match glob -result {*positive integer*}

test quad-plan-pfet {a PMOS quad mirrors every finger in x, MY below and MX above} -body {
    set result {}
    foreach finger [cue::quad_plan 2 pfet] {
        lassign $finger column row kind orient
        lappend result $row$orient
    }
    lsort -unique $result
} -result {0MY 1MX}

test quad-pfet-netlist {quad_pfet_4 has eight pfet halves with bodies on VDD} -body {
    set devices [dict get [check::parse_netlist [cue::quad_netlist quad_pfet_4 1 pfet]] devices]
    set result {}
    foreach device $devices {
        lappend result [dict get $device model]/[lindex [dict get $device nodes] 3]
    }
    list [llength $devices] [lsort -unique $result]
} -result {8 sky130_fd_pr__pfet_01v8/VDD}

test quad-plan-device {a quad of an unknown device is refused} -body {
    cue::quad_plan 1 nokit
} -returnCodes error -match glob -result {*nfet or pfet*}

# MATCHED ROWS

# count and centroid (column, row) of a group in a row plan
proc row_centroid {plan group} {
    set sx 0.0
    set sy 0.0
    set n 0
    set row 0
    foreach sequence $plan {
        set column 0
        foreach which $sequence {
            if {$which eq $group} {
                set sx [expr {$sx + $column}]
                set sy [expr {$sy + $row}]
                incr n
            }
            incr column
        }
        incr row
    }
    return [list $n [expr {$sx / $n}] [expr {$sy / $n}]]
}

test abba-plan-centroid {A and B share a centroid and a count for 2 to 12 units a side} -body {
    set result {}
    foreach units {2 4 6 8 10 12} {
        set plan [cue::abba_plan $units]
        set a [row_centroid $plan A]
        set b [row_centroid $plan B]
        lappend result [expr {$a eq $b && [lindex $a 0] == $units}]
    }
    set result
} -result {1 1 1 1 1 1}

test abba-plan-rows {eight units a side are two rows of A B B A A B B A} -body {
    cue::abba_plan 8
} -result {{A B B A A B B A} {A B B A A B B A}}

test abba-plan-odd {an odd unit count is refused} -body {
    cue::abba_plan 3
} -returnCodes error -match glob -result {*even count*}

test abba-plan-garbled {zero, negative and non-numeric counts are refused} -body {
    set result {}
    foreach units {0 -2 eight 4.0} {
        lappend result [catch {cue::abba_plan $units}]
    }
    set result
} -result {1 1 1 1}

test mirror-plan-centroid {every group of a ratio list has the row's middle as centroid and its own count} -body {
    set result {}
    foreach ratios {{4 4} {1 2 6} {2 2 2} {1 2} {2 5} {6 1}} {
        set plan [cue::mirror_plan $ratios]
        set middle [expr {([llength [lindex $plan 0]] - 1) / 2.0}]
        set index 0
        set ok 1
        foreach count $ratios {
            set group [format %c [expr {65 + $index}]]
            incr index
            if {[row_centroid $plan $group] ne [list $count $middle 0.0]} {
                set ok 0
            }
        }
        lappend result $ok
    }
    set result
} -result {1 1 1 1 1 1}

test mirror-plan-sequences {the catalogue's mirrors interleave their groups} -body {
    list [cue::mirror_plan {4 4}] [cue::mirror_plan {1 2 6}]
} -result {{{A B A B B A B A}} {{C B C C A C C B C}}}

test mirror-plan-two-odd {two odd counts have no symmetric row and are refused} -body {
    cue::mirror_plan {1 3}
} -returnCodes error -match glob -result {*one odd count*}

test mirror-plan-garbled {a single entry, a zero, a negative or a word is refused} -body {
    set result {}
    foreach ratios {{4} {0 2} {2 -2} {two 2}} {
        lappend result [catch {cue::mirror_plan $ratios}]
    }
    set result
} -result {1 1 1 1}

test mirror-plan-rows {two rows hold the same sequence of half of every count, each group centred} -body {
    set result {}
    foreach ratios {{20 60} {12 12} {4 4 2}} {
        set plan [cue::mirror_plan $ratios 2]
        set ok [expr {[llength $plan] == 2 && [lindex $plan 0] eq [lindex $plan 1]}]
        set middle [expr {([llength [lindex $plan 0]] - 1) / 2.0}]
        set index 0
        foreach count $ratios {
            set group [format %c [expr {65 + $index}]]
            incr index
            if {[row_centroid $plan $group] ne [list $count $middle 0.5]} {
                set ok 0
            }
        }
        lappend result $ok
    }
    set result
} -result {1 1 1}

test mirror-plan-rows-default {without a row count a mirror takes one row} -body {
    expr {[cue::mirror_plan {4 4}] eq [cue::mirror_plan {4 4} 1]}
} -result 1

test mirror-plan-rows-odd {two rows refuse an odd count, and a half row with two odd counts} -body {
    set result {}
    foreach ratios {{20 61} {21 60} {10 10 2 2}} {
        catch {cue::mirror_plan $ratios 2} message
        lappend result $message
    }
    join $result \n
} -result {cue::mirror: two rows take half of every count, and {20 61} holds an odd one
cue::mirror: two rows take half of every count, and {21 60} holds an odd one
cue::mirror: a symmetric row allows one odd count, got {5 5 1 1} in a row}

test mirror-plan-rows-count {zero, three and a word for the row count are refused} -body {
    set result {}
    foreach rows {0 3 two} {
        lappend result [catch {cue::mirror_plan {4 4} $rows}]
    }
    set result
} -result {1 1 1}

test mirror-plan-generator {the generator's 1 : 4 centres M1b between two M2b units a side} -body {
    cue::mirror_plan {1 4}
} -result {{B B A B B}}

test mirror-plan-bias {the bias mirror's single odd count, MD, takes the middle} -body {
    set plan [cue::mirror_plan {10 10 2 1}]
    set row [lindex $plan 0]
    list [llength $row] [lindex $row 11] [expr {$row eq [lreverse $row]}]
} -result {23 D 1}

test array-plan {an array is one group, in one row or two rows of half the units} -body {
    list [cue::array_plan 4] [cue::array_plan 4 2]
} -result {{{A A A A}} {{A A} {A A}}}

test array-plan-refused {an odd count in two rows, zero units and a word are refused} -body {
    set result {}
    foreach call {{cue::array_plan 13 2} {cue::array_plan 0} {cue::array_plan twelve}} {
        catch $call message
        lappend result $message
    }
    join $result \n
} -result {cue::array: two rows take half of every count, and {13} holds an odd one
cue::array: counts must be positive integers, got {0}
cue::array: counts must be positive integers, got {twelve}}

test mirror-nets-split {split sources give every group a source of its own} -body {
    set plan [cue::mirror_plan {1 4}]
    set nets [cue::mirror_nets $plan split]
    list $nets [cue::rows_ports $nets VSS] [cue::rows_ports [cue::mirror_nets $plan] VSS]
} -result {{A {DA G SA} B {DB G SB}} {DA DB G SA SB VSS} {DA DB G S VSS}}

test mirror-nets-refused {sources other than shared or split are refused} -body {
    cue::mirror_nets [cue::mirror_plan {1 4}] separate
} -returnCodes error -result {cue::mirror: sources are shared or split, got 'separate'}

test mirror-netlist-split {the generator pair's units of B source on SB and the one of A on SA} -body {
    set plan [cue::mirror_plan {1 4}]
    set nets [cue::mirror_nets $plan split]
    set text [cue::netlist mirror_nfet_long_1_4 [cue::rows_ports $nets VSS] \
        [cue::rows_instances nfet_long $plan $nets VSS]]
    set count [dict create]
    foreach device [dict get [check::parse_netlist $text] devices] {
        dict incr count "[join [dict get $device nodes] /] [dict get $device params]"
    }
    lsort -stride 2 -index 0 $count
} -result {{DA/G/SA/VSS w=4 l=19} 1 {DB/G/SB/VSS w=4 l=19} 4 {VSS/VSS/VSS/VSS w=4 l=19} 2}

test array-netlist {array_nfet_12 brings out D, G, S and VSS, twelve units and four dummies} -body {
    set plan [cue::array_plan 12 2]
    set text [cue::netlist array_nfet_12 [cue::rows_ports [cue::array_nets] VSS] \
        [cue::rows_instances nfet $plan [cue::array_nets] VSS]]
    set count [dict create]
    foreach device [dict get [check::parse_netlist $text] devices] {
        dict incr count [join [dict get $device nodes] /]
    }
    list [cue::rows_ports [cue::array_nets] VSS] [lsort -stride 2 -index 0 $count]
} -result {{D G S VSS} {D/G/S/VSS 12 VSS/VSS/VSS/VSS 4}}

test rows-split-two-rows {split sources in two rows, or with the well on S, are refused before drawing} -body {
    set result {}
    foreach call {{cue::mirror nfet_long {2 4} VSS -rows 2 -sources split} {cue::mirror pfet {1 4} S -sources split}
                  {cue::array nfet 12 VSS -sources split}} {
        catch $call message
        lappend result $message
    }
    join $result \n
} -result {cue::rows: sources of their own need one row, got 2
cue::rows: a well on S needs one source S, got {SA SB}
cue::array: one group has one source}

test row-options {a well, a row count and sources, in any order after the well} -body {
    list [cue::row_options cue::mirror {}] [cue::row_options cue::mirror {S}] \
        [cue::row_options cue::mirror {VDD -rows 2}] [cue::row_options cue::mirror {-sources split -rows 1}]
} -result {{{} 1 shared} {S 1 shared} {VDD 2 shared} {{} 1 split}}

test row-options-refused {an unknown option and an option without its value are refused} -body {
    set result {}
    foreach words {{-columns 2} {VSS -rows} {-rows}} {
        catch {cue::row_options cue::mirror $words} message
        lappend result $message
    }
    join $result \n
} -result {cue::mirror: unknown option '-columns', expected -rows or -sources
cue::mirror: unknown option 'VSS', expected -rows or -sources
cue::mirror: option '-rows' has no value}

test row-device {half-width and long units are nfet, an unknown family is refused} -body {
    list [cue::row_device nfet_half] [cue::row_device nfet_long] [cue::well_rail nfet_long ""] \
        [cue::tap_of nfet_half] [catch {cue::row_device pfet_long}]
} -result {nfet nfet VSS ptap 1}

test quad-plan-long {a quad of long units is refused, since no split leaf of that family exists} -body {
    cue::quad_plan 1 nfet_long
} -returnCodes error -result {cue::quad: device must be nfet or pfet, got 'nfet_long'}

test stub-offsets {stubs reach the centres of the pads: the full unit's former constants, the half unit's narrower pads} -body {
    list [cue::stub_offsets nfet_unit] [cue::stub_offsets pfet_unit] [cue::stub_offsets nfet_half_unit] \
        [cue::stub_offsets nfet_long_unit]
} -result {{G 320 D 2900 S 2900} {G 320 D 2900 S 2900} {G 320 D 1900 S 1900} {G 320 D 2900 S 2900}}

test well-rail {an nfet tile sits on VSS, a pfet well on VDD or S} -body {
    list [cue::well_rail nfet ""] [cue::well_rail nfet VSS] [cue::well_rail pfet ""] \
        [cue::well_rail pfet VDD] [cue::well_rail pfet S]
} -result {VSS VSS VDD VDD S}

test well-rail-low {a pfet well on VSS or a drain, and an nfet tile on S, are refused before drawing} -body {
    set result {}
    foreach call {{cue::abba pfet 4 VSS} {cue::mirror pfet {1 2} DA} {cue::abba nfet 4 S} {cue::well_rail nokit ""}} {
        catch $call message
        lappend result $message
    }
    join $result \n
} -result {cue: a pfet well must be on VDD or S, got 'VSS'
cue: a pfet well must be on VDD or S, got 'DA'
cue: an nfet tile sits on VSS, got well 'S'
cue: device must be one of nfet, pfet, nfet_half, nfet_long, got 'nokit'}

test abba-netlist {abba_pfet_8 has 8 units on DA and GA, 8 on DB and GB, and four dummies, all bodies on S} -body {
    set plan [cue::abba_plan 8]
    set text [cue::netlist abba_pfet_8 [cue::rows_ports [cue::pair_nets] S] \
        [cue::rows_instances pfet $plan [cue::pair_nets] S]]
    set count [dict create]
    foreach device [dict get [check::parse_netlist $text] devices] {
        dict incr count [join [dict get $device nodes] /]
    }
    lsort -stride 2 -index 0 $count
} -result {DA/GA/S/S 8 DB/GB/S/S 8 S/S/S/S 4}

test mirror-netlist {mirror_nfet_4_4 brings out DA, DB, G, S and VSS; dummies sit on VSS} -body {
    set plan [cue::mirror_plan {4 4}]
    set nets [cue::mirror_nets $plan]
    set text [cue::netlist mirror_nfet_4_4 [cue::rows_ports $nets VSS] [cue::rows_instances nfet $plan $nets VSS]]
    set count [dict create]
    foreach device [dict get [check::parse_netlist $text] devices] {
        dict incr count [join [dict get $device nodes] /]
    }
    list [cue::rows_ports $nets VSS] [lsort -stride 2 -index 0 $count]
} -result {{DA DB G S VSS} {DA/G/S/VSS 4 DB/G/S/VSS 4 VSS/VSS/VSS/VSS 2}}
# MIM PLAN

# Twice a group's centroid offset from the array centre, in columns and rows
proc mim_offset {plan group} {
    set columns [dict get $plan columns]
    set rows [dict get $plan rows]
    set dx 0
    set dy 0
    foreach cell [dict get $plan cells] {
        lassign $cell column row kind
        if {$kind eq $group} {
            incr dx [expr {2 * $column - ($columns - 1)}]
            incr dy [expr {2 * $row - ($rows - 1)}]
        }
    }
    return [list $dx $dy]
}

proc mim_counts {plan} {
    set count [dict create]
    foreach cell [dict get $plan cells] {
        dict incr count [lindex $cell 2]
    }
    return [lsort -stride 2 $count]
}

test mim-plan-centroid {every group of the catalogue arrays is centred exactly} -body {
    set result {}
    foreach ratios {{12} {2 2} {8 8}} {
        set plan [cue::mim_plan $ratios]
        foreach group [dict get $plan groups] {
            lappend result $group[mim_offset $plan $group]
        }
    }
    set result
} -result {{A0 0} {A0 0} {B0 0} {A0 0} {B0 0}}

test mim-plan-centroid-unequal {unequal groups in both orders, and one odd group, are centred exactly} -body {
    set result {}
    foreach ratios {{2 6} {6 2} {1 2 2} {4 1 4}} {
        set plan [cue::mim_plan $ratios]
        foreach group [dict get $plan groups] {
            lappend result $group[mim_offset $plan $group]
        }
    }
    set result
} -result {{A0 0} {B0 0} {A0 0} {B0 0} {A0 0} {B0 0} {C0 0} {A0 0} {B0 0} {C0 0}}

test mim-plan-counts {unit and dummy counts of the catalogue arrays} -body {
    set result {}
    foreach ratios {{12} {2 2} {8 8}} {
        lappend result [mim_counts [cue::mim_plan $ratios]]
    }
    set result
} -result {{A 12 DUMMY 18} {A 2 B 2 DUMMY 12} {A 8 B 8 DUMMY 20}}

test mim-plan-counts-unequal {a 2 : 6 list in either order gets its own counts} -body {
    list [mim_counts [cue::mim_plan {2 6}]] [mim_counts [cue::mim_plan {6 2}]]
} -result {{A 2 B 6 DUMMY 16} {A 6 B 2 DUMMY 16}}

test mim-plan-shape {columns and rows with the dummy ring} -body {
    set result {}
    foreach ratios {{12} {2 2} {8 8} {1 2}} {
        set plan [cue::mim_plan $ratios]
        lappend result [dict get $plan columns]x[dict get $plan rows]
    }
    set result
} -result {6x5 4x4 6x6 5x3}

test mim-plan-dummy-ring {dummies fill the outer ring and nothing else} -body {
    set wrong {}
    foreach ratios {{12} {2 2} {8 8}} {
        set plan [cue::mim_plan $ratios]
        set last_column [expr {[dict get $plan columns] - 1}]
        set last_row [expr {[dict get $plan rows] - 1}]
        foreach cell [dict get $plan cells] {
            lassign $cell column row kind
            set edge [expr {$column in [list 0 $last_column] || $row in [list 0 $last_row]}]
            if {$edge != ($kind eq "DUMMY")} {
                lappend wrong $ratios/$cell
            }
        }
    }
    set wrong
} -result {}

test mim-plan-checkerboard {mim_2_2 puts A on one diagonal and B on the other} -body {
    set plan [cue::mim_plan {2 2}]
    set result {}
    foreach cell [dict get $plan cells] {
        lassign $cell column row kind
        if {$kind ne "DUMMY"} {
            lappend result $kind
        }
    }
    set result
} -result {A B B A}

test mim-plan-one-odd {one odd group takes the centre unit} -body {
    set plan [cue::mim_plan {2 1 2}]
    lsearch -inline -index 2 [dict get $plan cells] B
} -result {3 1 B}

test mim-plan-two-odd {two odd groups cannot both be centred and are refused} -body {
    cue::mim_plan {3 5}
} -returnCodes error -match glob -result {*groups A, B have odd unit counts*}

test mim-plan-garbled {a non-integer unit count is refused} -body {
    cue::mim_plan {2 x}
} -returnCodes error -match glob -result {*positive integers*}

test mim-plan-fraction {a fractional unit count is refused} -body {
    cue::mim_plan {2.5 2}
} -returnCodes error -match glob -result {*positive integers*}

test mim-plan-zero {a zero unit count is refused} -body {
    cue::mim_plan {2 0}
} -returnCodes error -match glob -result {*positive integers*}

test mim-plan-negative {a negative unit count is refused} -body {
    cue::mim_plan {-2 2}
} -returnCodes error -match glob -result {*positive integers*}

test mim-plan-empty {an empty ratio list is refused} -body {
    cue::mim_plan {}
} -returnCodes error -match glob -result {*empty ratio list*}

test mim-three-groups {cue::mim refuses a third group before it draws anything} -body {
    cue::mim mim_1_4_4 {1 4 4}
} -returnCodes error -match glob -result {*at most two groups*}

# MIM ROUTING AND NETLIST

test mim-channels {A and B get as many tracks, and every active row has one of each beside it} -body {
    set result {}
    foreach rows {4 5 6 7} {
        set slots [cue::mim_channels {A B} $rows]
        set all [concat {*}[dict values $slots]]
        set beside {}
        for {set row 1} {$row < $rows - 1} {incr row} {
            lappend beside [lsort [list [lindex [dict get $slots $row] end] [lindex [dict get $slots [expr {$row + 1}]] 0]]]
        }
        lappend result [llength [lsearch -all $all A]]/[llength [lsearch -all $all B]]/[lsort -unique $beside]
    }
    set result
} -result {{2/2/{A B}} {2/2/{A B}} {3/3/{A B}} {3/3/{A B}}}

test mim-netlist {mim_2_2 instances and nets, dummies shorted to BOT} -body {
    set netlist [check::parse_netlist [cue::mim_netlist mim_2_2 [cue::mim_plan {2 2}]]]
    set result [list [dict get $netlist ports]]
    set nets [dict create]
    foreach instance [dict get $netlist instances] {
        set name [dict get $instance name]
        regexp {^X([A-Z]+)\d+$} $name -> kind
        dict lappend nets $kind [join [dict get $instance nets] /]
    }
    dict for {kind list} $nets {
        lappend result $kind [llength $list] [lsort -unique $list]
    }
    set result
} -result {{A B BOT VSS} DUMMY 12 BOT/BOT A 2 A/BOT B 2 B/BOT}

test mim-netlist-devices {mim_12 has twelve 5 x 5 um MiM devices on A and eighteen dummies} -body {
    set devices [dict get [check::parse_netlist [cue::mim_netlist mim_12 [cue::mim_plan {12}]]] devices]
    set result [dict create]
    foreach device $devices {
        dict incr result [dict get $device model]/[join [dict get $device nodes] /]/[join [dict get $device params] ,]
    }
    set result
} -result {sky130_fd_pr__cap_mim_m3_1/BOT/BOT/w=5,l=5 18 sky130_fd_pr__cap_mim_m3_1/A/BOT/w=5,l=5 12}

test leaf-mim-ports {mim_unit brings out TOP on metal4 and BOT on metal3} -body {
    set result {}
    dict for {name rect} [cue::leaf_ports mim_unit] {
        lappend result $name/[lindex $rect 0]
    }
    lsort $result
} -result {BOT/metal3 TOP/metal4}

# RING PLAN

test ring-empty {a ring round an empty box is refused} -body {
    cue::ring_plan {1000 1000 1000 2000}
} -returnCodes error -match glob -result {*empty or inverted*}

test ring-inverted {a ring round an inverted box is refused} -body {
    cue::ring_plan {2000 2000 1000 3000}
} -returnCodes error -match glob -result {*empty or inverted*}

test ring-inverted-y {a box inverted in y alone is refused} -body {
    cue::ring_plan {1000 3000 2000 2000}
} -returnCodes error -match glob -result {*empty or inverted*}

test ring-short {a box of three numbers is refused} -body {
    cue::ring_plan {0 0 1000}
} -returnCodes error -match glob -result {*llx lly urx ury*}

test ring-garbled {a box in microns rather than nm is refused} -body {
    cue::ring_plan {0 0 1.5 2.0}
} -returnCodes error -match glob -result {*integers in nm*}

test ring-one-pitch {a box exactly one segment wide takes one segment a side} -body {
    set plan [cue::ring_plan {410 410 1770 1770}]
    list [dict get $plan columns] [dict get $plan rows] [dict get $plan outer]
} -result {1 1 {0 0 2180 2180}}

test ring-past-pitch {one nm past a segment adds a segment, in x and in y alone} -body {
    set wide [cue::ring_plan {410 410 1771 1770}]
    set tall [cue::ring_plan {410 410 1770 1771}]
    list [dict get $wide columns] [dict get $wide rows] [dict get $tall columns] [dict get $tall rows]
} -result {2 1 1 2}

test ring-in-magic {cue::ring inside Magic stops on an inverted box with a clear message} -body {
    set script [file join [tcltest::temporaryDirectory] ring_inverted.tcl]
    set handle [open $script w]
    puts $handle "source [file join $root tiles draw.tcl]"
    puts $handle "cue::begin ring_inverted"
    puts $handle "if {\[catch {cue::ring {5000 5000 1000 1000} VSS} message\]} { puts \"RING: \$message\" }"
    puts $handle "quit -noprompt"
    close $handle
    set output [exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $script < /dev/null 2>@1]
    file delete $script
    regexp -inline {RING: [^\n]*} $output
} -result {{RING: cue::ring: empty or inverted bounding box {5000 5000 1000 1000}}}

# RESISTOR PLAN

test resistor-plan-four {four units turn at the upper, lower and upper heads, dummies at both ends} -body {
    cue::resistor_plan 4
} -result {{0 DUMMY1 VSS VSS} {1 A1 R0 N1} {2 A2 N2 N1} {3 A3 N2 N3} {4 A4 R1 N3} {5 DUMMY2 VSS VSS}}

test resistor-plan-one {one unit runs from R0 below to R1 above} -body {
    cue::resistor_plan 1
} -result {{0 DUMMY1 VSS VSS} {1 A1 R0 R1} {2 DUMMY2 VSS VSS}}

test resistor-plan-three {an odd count ends on an upper head} -body {
    lindex [cue::resistor_plan 3] 3
} -result {3 A3 N2 R1}

# Walks the flat netlist from R0 and returns the units in the order met and the
# net where the walk stops.
proc walk_string {units} {
    set devices [dict get [check::parse_netlist [cue::resistor_netlist res_high_$units $units]] devices]
    set net R0
    set order {}
    set seen {}
    while 1 {
        set next ""
        foreach device $devices {
            set path [dict get $device path]
            lassign [dict get $device nodes] r0 r1 body
            if {$path in $seen || $body ne "VSS" || [string match XDUMMY* $path]} {
                continue
            }
            if {$r0 eq $net} {
                set next [list $path $r1]
            } elseif {$r1 eq $net} {
                set next [list $path $r0]
            }
        }
        if {$next eq ""} {
            return [list $order $net]
        }
        lassign $next path net
        lappend seen $path
        lappend order [lindex [split $path /] 0]
    }
}

test resistor-series {R0 reaches R1 through every active unit once, in column order} -body {
    set result {}
    foreach units {1 2 3 6} {
        lassign [walk_string $units] order end
        lappend result [llength $order] [lindex $order end] $end
    }
    set result
} -result {1 XA1 R1 2 XA2 R1 3 XA3 R1 6 XA6 R1}

test resistor-dummies {both dummies have every terminal on VSS} -body {
    set result {}
    foreach device [dict get [check::parse_netlist [cue::resistor_netlist res_high_4 4]] devices] {
        if {[string match XDUMMY* [dict get $device path]]} {
            lappend result [dict get $device nodes]
        }
    }
    set result
} -result {{VSS VSS VSS} {VSS VSS VSS}}

test resistor-zero {zero units are refused} -body {
    cue::resistor_plan 0
} -returnCodes error -match glob -result {*positive integer*}

test resistor-negative {a negative unit count is refused} -body {
    cue::resistor_plan -2
} -returnCodes error -match glob -result {*positive integer*}

test resistor-fraction {a fractional unit count is refused} -body {
    cue::resistor_plan 2.5
} -returnCodes error -match glob -result {*positive integer*}

test resistor-garbled {a unit count in words is refused} -body {
    cue::resistor_plan four
} -returnCodes error -match glob -result {*positive integer*}

test resistor-empty {an empty unit count is refused} -body {
    cue::resistor_plan {}
} -returnCodes error -match glob -result {*positive integer*}

# LEAF FILES

test leaf-missing {a leaf with no file is refused} -body {
    cue::leaf_ports nfet_absent
} -returnCodes error -match glob -result {*no readable mag file*}

test leaf-truncated {a truncated leaf is refused} -body {
    set saved $cue::leaf_dir
    set cue::leaf_dir [file join $cases leaf_truncated]
    try { cue::leaf_ports nfet_split } finally { set cue::leaf_dir $saved }
} -returnCodes error -match glob -result {*not a complete .mag file*}

test leaf-empty {an empty leaf file is refused} -body {
    set saved $cue::leaf_dir
    set cue::leaf_dir [file join $cases leaf_empty]
    try { cue::leaf_bbox nfet_split } finally { set cue::leaf_dir $saved }
} -returnCodes error -match glob -result {*not a complete .mag file*}

test leaf-split-ports {nfet_split brings out DA, DB, G and S on metal1} -body {
    set result {}
    dict for {name rect} [cue::leaf_ports nfet_split] {
        lappend result $name/[lindex $rect 0]
    }
    lsort $result
} -result {DA/metal1 DB/metal1 G/metal1 S/metal1}

test leaf-pfet-split-halves {pfet_split keeps nfet_split's pads, DA left of DB} -body {
    expr {[cue::leaf_ports pfet_split] eq [cue::leaf_ports nfet_split]}
} -result 1

test leaf-split-halves {DA lies left of DB, so a field out of the die favours DA with the drain up} -body {
    set ports [cue::leaf_ports nfet_split]
    lassign [dict get $ports DA] layer ax0 ay0 ax1
    lassign [dict get $ports DB] layer bx0 by0 bx1
    lassign [dict get $ports S] layer sx0 sy0
    expr {$ax1 <= $bx0 && $ay0 > $sy0}
} -result 1

# The drawn finger has two channels with field oxide between them; a MAGFET needs
# one channel shared by both drains. Known miss, see tests/misses.
test split-shared-channel {the two halves of nfet_split share one channel} -body {
    set handle [open [cue::leaf_file nfet_split mag]]
    set lines [split [read $handle] \n]
    close $handle
    set channels {}
    set inside 0
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            set inside [expr {$layer eq "nmos"}]
        } elseif {$inside && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            lappend channels [list $x0 $y0 $x1 $y1]
        }
    }
    # channel rectangles that touch or overlap form one region
    set regions [llength $channels]
    foreach a $channels {
        foreach b $channels {
            if {$a ne $b} {
                lassign $a ax0 ay0 ax1 ay1
                lassign $b bx0 by0 bx1 by1
                if {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1} {
                    set regions 1
                }
            }
        }
    }
    set regions
} -result 1

# PLACEMENT

test placed-port-flips {DA of nfet_split after each flip, against its leaf rectangle (900 4785 2900 5015) in a 5300 x 5200 box} -body {
    set result {}
    foreach orient {R0 MY MX R180} {
        lappend result $orient [lrange [cue::placed_port nfet_split 0 0 $orient DA] 1 end]
    }
    set result
} -result {R0 {900 4785 2900 5015} MY {2400 4785 4400 5015} MX {900 185 2900 415} R180 {2400 185 4400 415}}

test placed-port-unknown {a placement turned by 90 degrees has no port transform} -body {
    cue::placed_port nfet_split 0 0 R90 DA
} -returnCodes error -match glob -result {*no port transform for orientation R90*}

# NETLIST WRITER

test netlist-net-count {an instance with too few nets is refused} -body {
    cue::netlist bad {A} {{1 nfet_split X Y G}}
} -returnCodes error -match glob -result {*3 nets for the 5 ports*}

test wrap-netlist-twin {a wrapper brings out the leaf's ports from its twin and its body on the rail} -body {
    set result {}
    foreach leaf {nfet_unit nfet_dummy pfet_narrow nfet_long_dummy nfet_half_unit} {
        set netlist [check::parse_netlist [cue::wrap_netlist ring_$leaf $leaf]]
        lappend result [dict get $netlist ports]
    }
    set result
} -result {{D G S VSS} {R VSS} {D G S VDD} {R VSS} {D G S VSS}}

test wrap-unknown {a ring wrapper for an unknown leaf is refused} -body {
    cue::wrap_netlist ring_nokit nokit_unit
} -returnCodes error -match glob -result {*no ring wrapper*}

cleanupTests
