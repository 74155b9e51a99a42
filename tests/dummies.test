source [file join [file dirname [file normalize [info script]]] copies.tcl]

# DUMMIES

test dummies-built {every pair, mirror, resistor string and MiM array as built ends every row in dummies} -body {
    set copy [build_copy clean]
    lmap results [judge_copies $copy [lmap cell {abba_nfet_4 abba_pfet_8 mirror_nfet_4_4 mirror_pfet_1_2_6 res_high_4 mim_12 mim_2_2 mim_8_8} {
        list $cell dummies [catalogue_call $copy $cell]
    }]] {
        verdict $results
    }
} -result {{dummies pass} {dummies pass} {dummies pass} {dummies pass} {dummies pass} {dummies pass} {dummies pass} {dummies pass}}

test dummies-ends-both-orders {a row with its dummies at both ends passes; with both on the left, or both on the right, the other end fails} -body {
    list [verdict [judge_case row/row.mag row/dummies_around.spice dummies]] \
        [failures [judge_case row/row.mag row/dummies_left.spice dummies]] \
        [failures [judge_case row/row.mag row/dummies_right.spice dummies]]
} -result {{dummies pass} {the row at y 0.000 to 2.000 um ends at the right in a unit of A at (3.450, 1.000) um, not a dummy} {the row at y 0.000 to 2.000 um ends at the left in a unit of A at (0.450, 1.000) um, not a dummy}}

test dummies-none {a row without dummies fails} -body {
    failures [judge_case row/row.mag row/abba.spice dummies]
} -result {the layout has no dummies}

test dummies-mim-columns {a MiM row between two dummies fails, as the columns of its units end in units} -body {
    failures [judge_case mim_row/mim_row.mag mim_row/dummy_ends.spice dummies]
} -result {the column at x 4.000 to 6.000 um ends at the bottom in a unit of A at (5.000, 2.000) um, not a dummy
the column at x 4.000 to 6.000 um ends at the top in a unit of A at (5.000, 2.000) um, not a dummy
the column at x 7.000 to 9.000 um ends at the bottom in a unit of A at (8.000, 2.000) um, not a dummy
the column at x 7.000 to 9.000 um ends at the top in a unit of A at (8.000, 2.000) um, not a dummy}

test dummies-row-missing {a lower row without its right-hand dummy, in layout and netlist alike, fails the dummy check and the dummy count in every pair and mirror} -body {
    set copy [build_copy row_missing_dummy [file join $faults row_missing_dummy.patch]]
    set result {}
    foreach cell {abba_nfet_4 abba_pfet_8 mirror_nfet_4_4 mirror_pfet_1_2_6} {
        set alone [judge_copy $copy $cell {centroid dummies}]
        set held [judge_copy $copy $cell dummies "" [catalogue_call $copy $cell]]
        lappend result [list [verdict $alone] [string match "the row at y * ends at the right in a unit of * not a dummy" [failures $alone]] \
            [string match "*asks for * dummies, the netlist holds *" [failures $held]]]
    }
    set result
} -result {{{centroid pass dummies 1} 1 1} {{centroid pass dummies 1} 1 1} {{centroid pass dummies 1} 1 1} {{centroid pass dummies 1} 1 1}}

test dummies-one-side {a mirror row with both dummies at its left end, netlist unchanged, fails the dummy check alone} -body {
    set copy [build_copy row_dummies_left [file join $faults row_dummies_left.patch]]
    list [verdict [judge_copy $copy mirror_nfet_4_4 {ring grid centroid dummies} "" [catalogue_call $copy mirror_nfet_4_4]]] \
        [failures [judge_copy $copy mirror_pfet_1_2_6 dummies "" [catalogue_call $copy mirror_pfet_1_2_6]]]
} -result {{ring pass grid pass centroid pass dummies 1} {the row at y 2.820 to 6.820 um ends at the right in a unit of C at (63.080, 4.820) um, not a dummy}}

test dummies-count-one-row {a pair drawn in one row has a dummy at each end but two dummies short of its call} -body {
    set copy [build_copy abba_one_row [file join $faults abba_one_row.patch]]
    list [verdict [judge_copy $copy abba_nfet_4 {centroid dummies}]] \
        [failures [judge_copy $copy abba_nfet_4 dummies "" [catalogue_call $copy abba_nfet_4]]]
} -result {{centroid pass dummies pass} {the catalogue's call {cue::abba nfet 4} asks for 4 dummies, the netlist holds 2}}

# the built netlist of a cell with its dummy lines cut to count, or one more added
proc dummy_netlist {copy cell count} {
    global scratch
    set handle [open [file join $copy build spice $cell.spice]]
    set lines [split [read $handle] \n]
    close $handle
    set kept {}
    set last ""
    foreach line $lines {
        if {[regexp {^XDUMMY(\d+) } $line -> number]} {
            set last $line
            if {$number > $count} {
                continue
            }
        }
        if {$line eq ".ends" && $last ne ""} {
            for {set n [expr {[regexp {^XDUMMY(\d+)} $last -> top] ? $top + 1 : 1}]} {$n <= $count} {incr n} {
                lappend kept [regsub {^XDUMMY\d+} $last XDUMMY$n]
            }
            set last ""
        }
        lappend kept $line
    }
    set path [file join $scratch dummy_count $cell.$count.spice]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [join $kept \n]
    close $handle
    return [check::load_netlist $path]
}

test dummies-count-one-past {abba_nfet_4 passes with 4 dummies and fails with 3 and 5} -body {
    set copy [build_copy clean]
    lmap count {4 3 5} {
        if {[catch {check::confirm_units [dummy_netlist $copy abba_nfet_4 $count] {cue::abba nfet 4}} message]} {
            set message
        } else {
            set _ pass
        }
    }
} -result {pass {the catalogue's call {cue::abba nfet 4} asks for 4 dummies, the netlist holds 3} {the catalogue's call {cue::abba nfet 4} asks for 4 dummies, the netlist holds 5}}

test dummies-calls {each catalogue procedure gives its dummy count} -body {
    lmap call {{cue::quad 1} {cue::wrap nfet_dummy} {cue::abba nfet 2} {cue::abba nfet 4} {cue::abba nfet 6} {cue::abba pfet 8 S}
        {cue::mirror pfet {1 2 6} S} {cue::resistor res_high_4 4} {cue::mim mim_12 {12}} {cue::mim mim_2_2 {2 2}} {cue::mim mim_8_8 {8 8}} {cue::mim m {3 4}}} {
        # 7 units: a 1 x 7 array in a 3 x 9 ring, 27 - 7 = 20 dummies
        check::call_dummies $call
    }
} -result {0 0 2 4 2 4 2 2 18 12 20 20}

test dummies-calls-refused {a pair with an odd count a side has no dummy count} -body {
    catch {check::call_dummies {cue::abba nfet 3}} message
    set message
} -result {catalogue: the call {cue::abba nfet 3} gives an odd count a side, and a pair is built of A B B A groups}

test dummies-calls-rows {a mirror or an array takes two dummies a row, one row unless its call asks for two} -body {
    lmap call {{cue::mirror pfet {20 60} VDD -rows 2} {cue::mirror pfet {20 60} VDD -rows 1} {cue::mirror pfet {20 60}}
        {cue::mirror nfet_long {1 4} VSS -sources split} {cue::array nfet 12 VSS -rows 2} {cue::array nfet 12}
        {cue::mirror pfet {12 12} -rows 2 -sources shared}} {
        check::call_dummies $call
    }
} -result {4 2 2 2 4 2 4}

test dummies-calls-options-refused {three rows, a word for the rows, unknown sources or options, a bare option and split sources in an array or on a well on S are refused} -body {
    lmap call {{cue::mirror pfet {20 60} VDD -rows 3} {cue::mirror pfet {20 60} VDD -rows two} {cue::mirror nfet {1 4} VSS -sources own}
        {cue::mirror nfet {1 4} VSS -columns 2} {cue::mirror nfet {1 4} -rows} {cue::array nfet 12 VSS -sources split}
        {cue::mirror pfet {1 4} S -sources split}} {
        catch {check::call_dummies $call} message
        set message
    }
} -result {{catalogue: the call {cue::mirror pfet {20 60} VDD -rows 3} asks for 3 rows, a mirror or array takes one or two} {catalogue: the call {cue::mirror pfet {20 60} VDD -rows two} asks for two rows, a mirror or array takes one or two} {catalogue: the call {cue::mirror nfet {1 4} VSS -sources own} gives the sources 'own', expected shared or split} {catalogue: the call {cue::mirror nfet {1 4} VSS -columns 2} gives the option '-columns', expected -rows or -sources} {catalogue: the call {cue::mirror nfet {1 4} -rows} gives the option '-rows' no value} {catalogue: the call {cue::array nfet 12 VSS -sources split} splits sources that must be one net S} {catalogue: the call {cue::mirror pfet {1 4} S -sources split} splits sources that must be one net S}}

test units-calls-new {an array is one group A; a mirror's options leave its groups as its ratios} -body {
    list [check::call_units {cue::array nfet 12 VSS -rows 2}] [check::call_units {cue::mirror nfet_long {1 4} VSS -sources split}] \
        [catch {check::call_units {cue::array nfet 0}}]
} -result {{A 12} {A 1 B 4} 1}

# DUMMY SHAPES

# row_shape/alike.mag with some coordinates changed, judged against the row netlist
proc shape_case {name changes} {
    global cases scratch
    set handle [open [file join $cases row_shape alike.mag]]
    set text [read $handle]
    close $handle
    set path [file join $scratch row_shape $name.mag]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [string map $changes $text]
    close $handle
    return [check::judge $path [file join $cases row dummies_around.spice] {} [file join $scratch row_shape $name] dummies]
}

test dummies-shape-alike {a row whose dummies have the units' channel passes} -body {
    verdict [shape_case alike {}]
} -result {dummies pass}

test dummies-shape-short {a left-hand dummy 1 um shorter than its neighbour fails, the right-hand one passes} -body {
    failures [shape_case short {"40 0 440 400" "40 0 240 400" "440 0 480 400" "240 0 280 400" "40 400 440 460" "40 400 240 460"}]
} -result {the dummy at (0.700, 1.000) um has a channel of 1.000 x 2.000 um, the unit of A beside it 2.000 x 2.000 um}

test dummies-shape-step {a dummy one 5 nm step shorter, longer or narrower than its neighbour fails, at either end} -body {
    list [failures [shape_case step_short {"1840 0 2240 400" "1840 0 2239 400" "2240 0 2280 400" "2239 0 2279 400" "1840 400 2240 460" "1840 400 2239 460"}]] \
        [failures [shape_case step_long {"40 0 440 400" "40 0 441 400" "440 0 480 400" "441 0 481 400" "40 400 440 460" "40 400 441 460"}]] \
        [failures [shape_case step_narrow {"1840 0 2240 400" "1840 0 2240 399" "1800 0 1840 400" "1800 0 1840 399" "2240 0 2280 400" "2240 0 2280 399" "1840 400 2240 460" "1840 399 2240 460"}]]
} -result {{the dummy at (10.197, 1.000) um has a channel of 1.995 x 2.000 um, the unit of A beside it 2.000 x 2.000 um} {the dummy at (1.202, 1.000) um has a channel of 2.005 x 2.000 um, the unit of A beside it 2.000 x 2.000 um} {the dummy at (10.200, 0.998) um has a channel of 2.000 x 1.995 um, the unit of A beside it 2.000 x 2.000 um}}

test dummies-short-dummy {a row of long units with the short dummy leaf at its ends, netlist alike, fails the dummy check alone} -body {
    set copy [build_copy short_dummy [file join $faults short_dummy.patch]]
    set results [judge_copy $copy mirror_nfet_long_1_4 {ring orientation grid centroid dummies} "" [catalogue_call $copy mirror_nfet_long_1_4]]
    list [verdict $results] [failures $results]
} -result {{ring pass orientation pass grid pass centroid pass dummies 2} {the dummy at (5.100, 5.500) um has a channel of 4.000 x 4.000 um, the unit of B beside it 4.000 x 19.000 um
the dummy at (39.480, 5.500) um has a channel of 4.000 x 4.000 um, the unit of B beside it 4.000 x 19.000 um}}

cleanupTests
