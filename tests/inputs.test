source [file join [file dirname [file normalize [info script]]] copies.tcl]

# LEAF FILES

# a folder of the copy's leaves with one left out, or garbled
proc leaf_folder {copy name leaf {garble 0}} {
    global scratch
    set folder [file join $scratch leaves $name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob [file join $copy leaf *.mag]] {
        file copy $path $folder
    }
    if {$leaf eq ""} {
        return $folder
    }
    set path [file join $folder $leaf.mag]
    if {$garble} {
        set handle [open $path]
        set text [read $handle]
        close $handle
        regsub {\nrect (-?\d+ -?\d+ -?\d+) -?\d+\n} $text "\nrect \\1\n" text
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    } else {
        file delete $path
    }
    return $folder
}

# a copy of a built layout whose use lines name a leaf folder, as Magic's save writes them
proc with_use_path {copy cell folder} {
    global scratch
    set handle [open [file join $copy build mag $cell.mag]]
    set lines [split [read $handle] \n]
    close $handle
    set lines [lmap line $lines {regsub {^(use \S+ +\S+)$} $line "\\1 $folder"}]
    set path [file join $scratch use_path [file tail $folder] $cell.mag]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $path
}

test leaves-folder {a built tile loads its leaves from the folder given: whole it passes, without a leaf or with a garbled one it fails} -body {
    set copy [build_copy clean]
    set mag [file join $copy build mag abba_nfet_4.mag]
    set spice [file join $copy build spice abba_nfet_4.spice]
    set whole [leaf_folder $copy whole ""]
    set garbled [leaf_folder $copy garbled contact_row 1]
    list [verdict [check::judge $mag $spice [list $whole] [file join $scratch leaves whole] ring]] \
        [verdict [check::judge $mag $spice [list [leaf_folder $copy missing contact_row]] [file join $scratch leaves missing] ring]] \
        [string match "*[file join $garbled contact_row.mag] line *: cannot read 'rect * * *'*" \
            [failures [check::judge $mag $spice [list $garbled] [file join $scratch leaves garbled] ring]]]
} -result {{ring pass} {ring 1} 1}

test leaves-use-path {a layout whose use lines name another folder than the leaf folders fails; with that folder among them it passes} -body {
    set copy [build_copy clean]
    set mag [with_use_path $copy abba_nfet_4 [file join $copy leaf]]
    set spice [file join $copy build spice abba_nfet_4.spice]
    set whole [leaf_folder $copy whole ""]
    set text [failures [check::judge $mag $spice [list $whole] [file join $scratch leaves elsewhere] ring]]
    list [string match "layout * uses *, which Magic read from [file join $copy leaf], outside the leaf folders {$whole}" $text] \
        [verdict [check::judge $mag $spice [list $whole [file join $copy leaf]] [file join $scratch leaves among] ring]]
} -result {1 {ring pass}}

test leaves-read-by-magic {a leaf that Magic finds on the search path instead of the folder of its use line is read from that file} -body {
    set copy [build_copy clean]
    set partial [leaf_folder $copy partial contact_row]
    set mag [with_use_path $copy abba_nfet_4 $partial]
    set spice [file join $copy build spice abba_nfet_4.spice]
    set garbled [leaf_folder $copy fallback contact_row 1]
    set text [failures [check::judge $mag $spice [list $partial $garbled] [file join $scratch leaves fallback] ring]]
    string match "*[file join $garbled contact_row.mag] line *: cannot read 'rect * * *'*" $text
} -result 1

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

# PLACEMENTS

test placements-read {each use block gives its instance, leaf, transform and placed box in nm, mirrored boxes included} -body {
    check::placements [file join $cases placements placed.mag]
} -result {{nfet_unit_0 nfet_unit {1 0 0 1} {7930 2220 12960 7420}} {nfet_dummy_1 nfet_dummy {-1 0 0 1} {48040 2220 53070 7420}} {nfet_unit_1 nfet_unit {1 0 0 -1} {13660 9800 18690 15000}}}

test placements-refused {a use block without its transform or its box, or an arrayed use, is refused} -body {
    lmap name {no_transform no_box arrayed} {
        catch {check::placements [file join $cases placements $name.mag]} message
        string map [list [file join $cases placements] CASES] $message
    }
} -result {{layout CASES/no_transform.mag: nfet_unit_0 has no transform} {layout CASES/no_box.mag: nfet_unit_0 has no box} {layout CASES/arrayed.mag: nfet_unit_0 is an array, which the checks do not read}}

cleanupTests
