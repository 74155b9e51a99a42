source [file join [file dirname [file normalize [info script]]] copies.tcl]

# A built cell of a copy with some of its lines changed by a script that takes
# and returns the list of lines, judged by the units check against its built
# netlist and call, with the leaves of the folder given
proc edited {copy cell name script {leaves ""}} {
    global scratch
    set handle [open [file join $copy build mag $cell.mag]]
    set lines [split [read $handle] \n]
    close $handle
    set lines [apply [list lines $script] $lines]
    set folder [file join $scratch edited $name]
    file mkdir $folder
    set path [file join $folder $cell.mag]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    if {$leaves eq ""} {
        set leaves [file join $copy leaf]
    }
    return [check::judge $path [file join $copy build spice $cell.spice] [list $leaves] \
        [file join $folder work] units [catalogue_call $copy $cell]]
}

# Index of the transform line of every use of a leaf, as {index a b c d e f}
proc transforms {lines leaf} {
    set found {}
    set inside 0
    set index 0
    foreach line $lines {
        if {[regexp {^use (\S+) } $line -> cell]} {
            set inside [expr {$cell eq $leaf}]
        } elseif {$inside && [regexp {^transform (.*)$} $line -> numbers]} {
            lappend found [list $index {*}$numbers]
            set inside 0
        }
        incr index
    }
    return $found
}

# The lines with the x offset of one transform moved by a number of 5 nm steps
proc shift {lines entry steps} {
    lassign $entry index a b c d e f
    lset lines $index "transform $a $b [expr {$c + $steps}] $d $e $f"
    return $lines
}

# Dummy uses of the lowest row of a one-row or R0-below tile, left and right
proc row_ends {lines leaf} {
    set lower [lsearch -all -inline -index 5 -exact [transforms $lines $leaf] 1]
    set lowest [tcl::mathfunc::min {*}[lmap entry $lower {lindex $entry 6}]]
    set row [lsort -integer -index 3 [lsearch -all -inline -index 6 -exact $lower $lowest]]
    return [list [lindex $row 0] [lindex $row end]]
}

# A copy of a folder of leaves with nfet_unit_narrow, nfet_unit 5 nm narrower
# on the side away from its gate contact
proc narrow_leaves {copy} {
    global scratch
    set folder [file join $scratch narrow_leaves]
    file delete -force $folder
    file copy [file join $copy leaf] $folder
    set handle [open [file join $folder nfet_unit.mag]]
    set text [read $handle]
    close $handle
    set text [string map {"rect 180 120 980 920" "rect 180 120 979 920" "rect 980 120 1006 920" "rect 979 120 1006 920"} $text]
    set handle [open [file join $folder nfet_unit_narrow.mag] w]
    puts -nonewline $handle $text
    close $handle
    return $folder
}

# The lines with the leaf of some uses of nfet_unit, by instance, renamed
proc renamed {lines instances leaf} {
    lmap line $lines {
        if {[regexp {^use nfet_unit +(\S+)$} $line -> instance] && $instance in $instances} {
            set line "use $leaf  $instance"
        }
        set line
    }
}

# Instances of nfet_unit in a tile, left to right along its lowest row
proc lowest_units {lines} {
    set uses {}
    set instance ""
    foreach line $lines {
        if {[regexp {^use nfet_unit +(\S+)$} $line -> instance]} {
            continue
        }
        if {$instance ne "" && [regexp {^transform (\S+) \S+ (\S+) \S+ (\S+) (\S+)$} $line -> a c e f]} {
            if {$e == 1} {
                lappend uses [list $instance $c $f]
            }
            set instance ""
        }
    }
    set lowest [tcl::mathfunc::min {*}[lmap use $uses {lindex $use 2}]]
    return [lmap use [lsort -integer -index 1 [lsearch -all -inline -index 2 -exact $uses $lowest]] {lindex $use 0}]
}

# CATALOGUE

test units-built {every catalogue cell that names the units check passes it, and every cell but the ring wrappers names it} -body {
    set copy [build_copy clean]
    source [file join $copy tiles catalogue.tcl]
    set jobs {}
    set failed {}
    foreach {cell call checks} $catalogue {
        if {([lindex $call 0] eq "cue::wrap") == ("units" in $checks)} {
            lappend failed "$cell names the wrong checks"
        }
        if {"units" in $checks} {
            lappend jobs [list $cell units $call]
        }
    }
    foreach job $jobs results [judge_copies $copy $jobs] {
        if {[verdict $results] ne {units pass}} {
            lappend failed [lindex $job 0] [failures $results]
        }
    }
    list [llength $jobs] $failed
} -result {23 {}}

# SIZES

test units-narrow-unit {one unit of abba_nfet_4 5 nm narrower than the rest fails the size rule, in A and in B, and its channel centre 2.5 nm off the pitch} -body {
    set copy [build_copy clean]
    set leaves [narrow_leaves $copy]
    set result {}
    foreach {name pick} {first_a 0 first_b 1} {
        set results [edited $copy abba_nfet_4 narrow_$name [format {
            renamed $lines [lindex [lowest_units $lines] %d] nfet_unit_narrow
        } $pick] $leaves]
        set lines [split [failures $results] \n]
        lappend result [lsearch -all -inline $lines "*is an nfet of*"] [llength [lsearch -all $lines "*row's pitch is 5.728 um"]]
    }
    set result
} -result {{{the unit of A at (10.828, 4.820) um is an nfet of W 3.995 um and L 4.000 um, and nfet_unit of {cue::abba nfet 4} is an nfet of W 4.000 um and L 4.000 um}} 4 {{the unit of B at (16.558, 4.820) um is an nfet of W 3.995 um and L 4.000 um, and nfet_unit of {cue::abba nfet 4} is an nfet of W 4.000 um and L 4.000 um}} 4}

test units-count {a layout held to a call that asks for more units fails the count, whatever its netlist} -body {
    set copy [build_copy clean]
    lassign [check::flatten [file join $copy build mag abba_nfet_4.mag] [list [file join $copy leaf]] \
        [file join $scratch count]] flat uses
    set netlist [check::load_netlist [file join $copy build spice abba_nfet_4.spice]]
    list [check::units $flat $netlist {cue::abba nfet 4}] [check::units $flat $netlist {cue::abba nfet 8}]
} -result {{} {{the layout holds 4 units of A, and the call {cue::abba nfet 8} asks for 8} {the layout holds 4 units of B, and the call {cue::abba nfet 8} asks for 8}}}

# PITCH

test units-pitch-rule {spacings that differ from the least of a row fail, wherever the odd one lies} -body {
    lmap centres {{0 10 20 30} {0 10 20 31} {0 11 21 31} {0 9 19 29} {0 10 20 29} {5} {}} {
        check::pitch_failures $centres
    }
} -result {{} {2 11 10} {0 11 10} {1 10 9 2 10 9} {0 10 9 1 10 9} {} {}}

test units-dummy-pitch {the lowest row's dummy moved 5 nm outwards fails at either end, and 5 nm inwards fails every other spacing} -body {
    set copy [build_copy clean]
    set result {}
    foreach {name end steps} {left_out 0 -1 right_out 1 1 right_in 1 -1} {
        set results [edited $copy abba_nfet_4 $name [format {
            shift $lines [lindex [row_ends $lines nfet_dummy] %d] %d
        } $end $steps]]
        lappend result [failures $results]
    }
    lappend result [verdict [edited $copy abba_nfet_4 unchanged {set lines}]]
} -result {{in the row at y 2.820 to 6.820 um, the dummy at x 5.095 and the unit of A at x 10.830 um stand 5.735 um apart, where the row's pitch is 5.730 um} {in the row at y 2.820 to 6.820 um, the unit of A at x 28.020 and the dummy at x 33.755 um stand 5.735 um apart, where the row's pitch is 5.730 um} {in the row at y 2.820 to 6.820 um, the dummy at x 5.100 and the unit of A at x 10.830 um stand 5.730 um apart, where the row's pitch is 5.725 um
in the row at y 2.820 to 6.820 um, the unit of A at x 10.830 and the unit of B at x 16.560 um stand 5.730 um apart, where the row's pitch is 5.725 um
in the row at y 2.820 to 6.820 um, the unit of B at x 16.560 and the unit of B at x 22.290 um stand 5.730 um apart, where the row's pitch is 5.725 um
in the row at y 2.820 to 6.820 um, the unit of B at x 22.290 and the unit of A at x 28.020 um stand 5.730 um apart, where the row's pitch is 5.725 um} {units pass}}

# SPREAD

test units-spread-rule {a group must come within its share of places of each row end and of its next unit} -body {
    lmap sequence {
        {B A B B B A B}
        {A B B B B B A}
        {C B C C A C C B C}
        {B C C C A C C C B}
        {A B B A B B B}
        {B B B A B B A}
        {A B B A}
        {A A B B B B A A}
    } {
        check::spread_failures $sequence
    }
} -result {{} {{group B's 5 units in 7 places leave 1.5 places from the left end to the nearest, where they must leave less than 1.4} {group B's 5 units in 7 places leave 1.5 places from the right end to the nearest, where they must leave less than 1.4}} {} {{group C's 6 units in 9 places leave 1.5 places from the left end to the nearest, where they must leave less than 1.5} {group C's 6 units in 9 places leave 1.5 places from the right end to the nearest, where they must leave less than 1.5}} {{group A's 2 units in 7 places leave 3.5 places from the right end to the nearest, where they must leave less than 3.5} {group B's 5 units in 7 places leave 1.5 places from the left end to the nearest, where they must leave less than 1.4}} {{group A's 2 units in 7 places leave 3.5 places from the left end to the nearest, where they must leave less than 3.5} {group B's 5 units in 7 places leave 1.5 places from the right end to the nearest, where they must leave less than 1.4}} {} {{group A's 4 units in 8 places leave 5 places between places 2 and 7, where they must leave less than 4} {group B's 4 units in 8 places leave 2.5 places from the left end to the nearest, where they must leave less than 2} {group B's 4 units in 8 places leave 2.5 places from the right end to the nearest, where they must leave less than 2}}}

# ENCLOSURE

test units-enclosure-rule {a group whose span holds another's and reaches past it on both sides fails, whichever group is outside} -body {
    lmap spans {
        {A {0 0 10 10} B {0 2 10 8}}
        {A {0 2 10 8} B {0 0 10 10}}
        {A {0 0 10 10} B {0 0 10 10}}
        {A {0 0 10 8} B {0 2 10 10}}
        {A {0 0 10 10} B {2 0 10 10}}
    } {
        check::enclosure_failures $spans
    }
} -result {{{the units of A enclose those of B: A's centres span x 0.000 to 0.005 um and y 0.000 to 0.005 um, B's centres span x 0.000 to 0.005 um and y 0.001 to 0.004 um}} {{the units of B enclose those of A: B's centres span x 0.000 to 0.005 um and y 0.000 to 0.005 um, A's centres span x 0.000 to 0.005 um and y 0.001 to 0.004 um}} {} {} {}}

# INPUTS

test units-inputs {the units check refuses no call, a ring wrapper's, an unknown family and a missing layout} -body {
    set copy [build_copy clean]
    lassign [check::flatten [file join $copy build mag abba_nfet_4.mag] [list [file join $copy leaf]] \
        [file join $scratch inputs]] flat uses
    set netlist [check::load_netlist [file join $copy build spice abba_nfet_4.spice]]
    set result [lmap call {"" {cue::wrap nfet_unit} {cue::abba nfet_wide 4}} {
        list [catch {check::units $flat $netlist $call} message] $message
    }]
    lappend result [failures [check::judge [file join $copy build mag missing.mag] \
        [file join $copy build spice abba_nfet_4.spice] [list [file join $copy leaf]] [file join $scratch missing] \
        units {cue::abba nfet 4}]]
} -match glob -result {{1 {the units check needs the catalogue's call}} {1 {the call {cue::wrap nfet_unit} draws no matched units}} {1 {*names the device 'nfet_wide'*}} {magic failed on */missing.mag*}}

# GENERATOR MISTAKES
# Each patch changes layout and netlist alike, so LVS agrees with it, and the
# cells it reaches are judged by the checks that the catalogue names for them.

# {cell verdict} of every cell of a patched copy, each with its catalogue call
# and checks, and the units failures of each that match a pattern
proc judged {copy cells pattern} {
    source [file join $copy tiles catalogue.tcl]
    set jobs {}
    foreach {cell call checks} $catalogue {
        if {$cell in $cells} {
            lappend jobs [list $cell $checks $call]
        }
    }
    set result {}
    foreach job $jobs results [judge_copies $copy $jobs] {
        set matched [lsearch -all -inline [dict get $results units] $pattern]
        lappend result [lindex $job 0] [verdict $results] [llength $matched] [lindex $matched 0]
    }
    return $result
}

test units-pair-b-reversed {every B unit of the four pairs drawn drain down, A drain up, fails the direction rule alone} -body {
    set copy [build_copy pair_b_reversed [file join $faults pair_b_reversed.patch]]
    judged $copy {abba_nfet_4 abba_pfet_8} "*drains into its * contact row, where the units of *"
} -result {abba_nfet_4 {ring pass orientation pass grid pass centroid pass dummies pass units 4} 4 {the unit of B at (16.560, 4.820) um drains into its lower contact row, where the units of the lowest row drain into the upper one} abba_pfet_8 {ring pass orientation pass grid pass centroid pass dummies pass units 8} 8 {the unit of B at (17.240, 4.820) um drains into its lower contact row, where the units of the lowest row drain into the upper one}}

test units-half-width-pair {abba_nfet_4 with its B units drawn as nfet_half_unit fails the size rule, and the centroid check as drawn} -body {
    set copy [build_copy abba_half_b [file join $faults abba_half_b.patch]]
    judged $copy abba_nfet_4 "*units of B*are an nfet of*"
} -result {abba_nfet_4 {ring pass orientation pass grid pass centroid 1 dummies pass units 9} 1 {4 units of B, the first at (15.560, 4.820) um, are an nfet of W 2.000 um and L 4.000 um, and nfet_unit of {cue::abba nfet 4} is an nfet of W 4.000 um and L 4.000 um}}

test units-right-dummy-out {a right-hand dummy one pitch further out fails the pitch rule in every row, and the array's centroid} -body {
    set copy [build_copy row_right_dummy_out [file join $faults row_right_dummy_out.patch]]
    judged $copy {abba_nfet_4 array_nfet_12 mirror_nfet_long_1_4} "* stand 11.460 um apart, where the row's pitch is 5.730 um"
} -result {abba_nfet_4 {ring pass orientation pass grid pass centroid pass dummies pass units 2} 2 {in the row at y 2.820 to 6.820 um, the unit of A at x 28.020 and the dummy at x 39.480 um stand 11.460 um apart, where the row's pitch is 5.730 um} array_nfet_12 {ring pass orientation pass grid pass centroid 1 dummies pass units 2} 2 {in the row at y 2.820 to 6.820 um, the unit of A at x 39.480 and the dummy at x 50.940 um stand 11.460 um apart, where the row's pitch is 5.730 um} mirror_nfet_long_1_4 {ring pass orientation pass grid pass centroid pass dummies pass units 1} 1 {in the row at y 3.500 to 22.500 um, the unit of B at x 33.750 and the dummy at x 45.210 um stand 11.460 um apart, where the row's pitch is 5.730 um}}

test units-turned-leaf {a tail unit of mirror_nfet_2_5 on a leaf with D and S exchanged, placed R0 like its row, fails the direction rule alone} -body {
    set copy [build_copy turned_leaf_unit [file join $faults turned_leaf_unit.patch]]
    judged $copy mirror_nfet_2_5 "*drains into its lower contact row*"
} -result {mirror_nfet_2_5 {ring pass orientation pass grid pass centroid pass dummies pass units 1} 1 {the unit of B at (22.290, 4.820) um drains into its lower contact row, where the units of the lowest row drain into the upper one}}

test units-reversed-placement {the tail unit placed MX with its stubs moved fails the direction rule as well as the orientation check} -body {
    set copy [build_copy reversed_unit [file join $faults reversed_unit.patch]]
    judged $copy mirror_nfet_2_5 "*drains into its lower contact row*"
} -result {mirror_nfet_2_5 {ring pass orientation 1 grid pass centroid pass dummies pass units 1} 1 {the unit of B at (22.290, 4.820) um drains into its lower contact row, where the units of the lowest row drain into the upper one}}

test units-turned-dummy {the square dummies of the nfet and pfet rows turned a quarter fail the turn rule, and rows of long units keep theirs} -body {
    set copy [build_copy dummy_r90 [file join $faults dummy_r90.patch]]
    judged $copy {abba_nfet_4 mirror_nfet_long_1_4} "*conducts along the row, the unit of * beside it up the row's height"
} -result {abba_nfet_4 {ring pass orientation pass grid pass centroid pass dummies pass units 12} 4 {the dummy at (4.800, 4.350) um conducts along the row, the unit of A beside it up the row's height} mirror_nfet_long_1_4 {ring pass orientation pass grid pass centroid pass dummies pass units pass} 0 {}}

test units-bunched-mirror {mirror rows built by integer division fail the spread rule, and 1 : 4, which comes out as before, passes} -body {
    set copy [build_copy mirror_bunched [file join $faults mirror_bunched.patch]]
    judged $copy {mirror_nfet_4_4 mirror_nfet_long_1_4 mirror_nfet_2_5} "the row at y * holds *"
} -result {mirror_nfet_4_4 {ring pass orientation pass grid pass centroid pass dummies pass units 3} 3 {the row at y 2.820 to 6.820 um holds {A A B B B B A A}, and group A's 4 units in 8 places leave 5 places between places 2 and 7, where they must leave less than 4} mirror_nfet_long_1_4 {ring pass orientation pass grid pass centroid pass dummies pass units pass} 0 {} mirror_nfet_2_5 {ring pass orientation pass grid pass centroid pass dummies pass units 2} 2 {the row at y 2.820 to 6.820 um holds {A B B B B B A}, and group B's 5 units in 7 places leave 1.5 places from the left end to the nearest, where they must leave less than 1.4}}

test units-mim-enclosed {a MiM array whose A pairs are dealt first, so that A's units enclose B's, fails the enclosure rule} -body {
    set copy [build_copy mim_enclosed [file join $faults mim_enclosed.patch]]
    judged $copy {mim_2_2 mim_8_8} "the units of * enclose those of *"
} -result {mim_2_2 {ring pass grid pass centroid pass dummies pass units pass} 0 {} mim_8_8 {ring pass grid pass centroid pass dummies pass units 1} 1 {the units of A enclose those of B: A's centres span x 11.420 to 29.420 um and y 10.650 to 30.850 um, B's centres span x 11.420 to 29.420 um and y 17.050 to 24.450 um}}

test units-outer-units-out {the outer A units of mirror_nfet_4_4 moved 0.34 um outwards, centroid kept, fail the pitch rule} -body {
    set copy [build_copy mirror_outer_a [file join $faults mirror_outer_a.patch]]
    judged $copy mirror_nfet_4_4 "*, the unit of A at x 10.490 and the unit of B at x 16.560 um stand 6.070 um apart*"
} -result {mirror_nfet_4_4 {ring pass orientation pass grid pass centroid pass dummies pass units 7} 1 {in the row at y 2.820 to 6.820 um, the unit of A at x 10.490 and the unit of B at x 16.560 um stand 6.070 um apart, where the row's pitch is 5.390 um}}
