package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks run.tcl]
set build [file join $root build]
set scratch [tcltest::temporaryDirectory]
set leaves [list [file join $root leaf] [file join $build mag]]

# BUILT BLOCK
# magamp_core as make layout leaves it in build/, flattened once; a copy of its
# layout or netlist with one line replaced is judged the same way.

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc block {} {
    global build leaves scratch
    if {![info exists ::block_flat]} {
        set ::block_flat [check::flatten [file join $build mag magamp_core.mag] $leaves [file join $scratch flat]]
        set ::block_netlist [check::load_netlist [file join $build spice magamp_core.spice]]
    }
    return [list {*}$::block_flat $::block_netlist]
}

proc replaced {path old new} {
    set text [read_text $path]
    if {[string first $old $text] < 0} {
        error "no '$old' in $path"
    }
    return [string map [list $old $new] $text]
}

# The block layout with the quad's transform line replaced, flattened
proc quad_placed {name transform} {
    global build leaves scratch
    set mag [file join $scratch $name magamp_core.mag]
    file mkdir [file dirname $mag]
    write_text $mag [replaced [file join $build mag magamp_core.mag] "transform 1 0 11442 0 1 0" "transform $transform"]
    return [check::flatten $mag $leaves [file join $scratch $name work]]
}

# The block netlist with one instance line replaced
proc netlist_with {old new} {
    global build
    return [check::parse_netlist [replaced [file join $build spice magamp_core.spice] $old $new]]
}

test block-layout-as-placed {magamp_core places the quad at 114.42 um without a transform; the cases below rely on that line} -body {
    regexp {use quad_nfet_4  xquad\ntimestamp \d+\ntransform 1 0 11442 0 1 0\n} [read_text [file join $build mag magamp_core.mag]]
} -result 1

test block-passes {the built block passes grid, rails, quad, mim and pair} -body {
    check::judge [file join $build mag magamp_core.mag] [file join $build spice magamp_core.spice] \
        $leaves [file join $scratch judge] {grid rails quad mim pair}
} -result {grid {} rails {} quad {} mim {} pair {}}

# QUAD ORIENTATION

test quad-mirrored-x {the quad mirrored in x turns all four fingers toward Y} -body {
    lassign [block] flat uses netlist
    lassign [quad_placed mirrored_x "-1 0 13020 0 1 0"] flat uses
    set failures [check::quad_fingers $flat $netlist $uses]
    list [llength $failures] [string match "*xquad (MY): finger at * the favoured half drains into {Y} and the other into {X}, expected X and Y" [lindex $failures 0]]
} -result {4 1}

test quad-mirrored-y {the quad mirrored in y fails as well} -body {
    lassign [block] flat uses netlist
    lassign [quad_placed mirrored_y "1 0 11442 0 -1 1850"] flat uses
    llength [check::quad_fingers $flat $netlist $uses]
} -result 4

test quad-turned {the quad turned by 180 degrees keeps every finger's sense and passes} -body {
    lassign [block] flat uses netlist
    lassign [quad_placed turned "-1 0 13020 0 -1 1850"] flat uses
    check::quad_fingers $flat $netlist $uses
} -result {}


test quad-swapped-ports {the quad's X and Y exchanged in the netlist fail every finger} -body {
    lassign [block] flat uses netlist
    set other [netlist_with "Xquad X Y X VSSQ VSSQ VSS quad_nfet_4" "Xquad Y X X VSSQ VSSQ VSS quad_nfet_4"]
    set failures [check::quad_fingers $flat $other $uses]
    list [llength $failures] [string match "*expected Y and X" [lindex $failures 0]]
} -result {4 1}

# RAILS

test rails-nfet-wrong-rail {the quad's body moved onto VSSQ in the netlist: its ring, joined to VSS, now names both nets, which fails every device on that ring} -body {
    lassign [block] flat uses netlist
    set other [netlist_with "Xquad X Y X VSSQ VSSQ VSS quad_nfet_4" "Xquad X Y X VSSQ VSSQ VSSQ quad_nfet_4"]
    set failures [check::rails $flat $other $uses]
    list [llength $failures] [llength [lsearch -all -glob $failures "nfet at * um in xquad: its rings are on {VSS VSSQ}, not on VSSQ"]] \
        [llength [lsearch -all -glob $failures "* in xm6: its rings are on {VSS VSSQ}, not on VSS"]] \
        [llength [lsearch -all -glob $failures "* in xcc: its rings are on {VSS VSSQ}, not on VSS"]]
} -result {54 8 16 30}

test rails-pfet-well {the pair's well moved onto VDD in the netlist fails its ring and its well} -body {
    lassign [block] flat uses netlist
    set other [netlist_with "Xpair X Y INN INP TAIL abba_pfet_4" "Xpair X Y INN INP VDD abba_pfet_4"]
    set failures [check::rails $flat $other $uses]
    set rings [llength [lsearch -all -glob $failures "*its rings are on {TAIL VDD}, not on VDD"]]
    set wells [llength [lsearch -all -glob $failures "*its n-well is on {TAIL VDD}, not on VDD"]]
    list [expr {$rings > 0}] [expr {$rings == $wells}]
} -result {1 1}

# A flat cell of one tile xt: an nfet channel 1 um square inside a ptap ring of
# 3 um, labelled by the tile's pin xt.VSS and the block's pin VSS, in 10 nm units
proc ring_block {ring {rail VSS}} {
    set text "magic\ntech sky130A\n<< nmos >>\nrect 100 100 200 200\n<< psubdiff >>\n$ring"
    append text "<< labels >>\nrlabel psubdiff 0 0 10 10 0 xt.VSS\nrlabel psubdiff 0 0 10 10 0 VSS\nport 1 nsew\n<< end >>\n"
    set netlist ".subckt blk VSS\nXt $rail tile\n.ends\n.subckt tile VSS\nXm VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    return [check::rails [check::connect [check::parse_mag $text]] [check::parse_netlist $netlist] \
        {{xt tile {1 0 0 1} {0 0 3000 3000}}}]
}

set closed "rect 0 0 300 20\nrect 0 280 300 300\nrect 0 20 20 280\nrect 280 20 300 280\n"

test rails-closed-ring {a closed ring on the device's rail passes} -body {
    ring_block $closed
} -result {}

test rails-open-ring {a ring with a gap one unit wide on its right side holds nothing} -body {
    ring_block "rect 0 0 300 20\nrect 0 280 300 300\nrect 0 20 20 280\nrect 280 20 300 150\nrect 280 151 300 280\n"
} -result {{nfet at (1.500, 1.500) um in xt lies in no closed tap ring}}

test rails-other-rail {the tile's rail on another net of the block, which the ring's own pin then joins to VSS} -body {
    ring_block $closed VSSQ
} -result {{nfet at (1.500, 1.500) um in xt: its rings are on {VSS VSSQ}, not on VSSQ}}

test rails-ring-elsewhere {a ring on VSS alone round a tile whose body the netlist puts on VSSQ} -body {
    set text "magic\ntech sky130A\n<< nmos >>\nrect 100 100 200 200\n<< psubdiff >>\n$closed<< metal1 >>\nrect 400 0 430 30\n"
    append text "<< labels >>\nrlabel psubdiff 0 0 10 10 0 VSS\nport 1 nsew\nrlabel metal1 400 0 430 30 0 VSSQ\nport 2 nsew\n<< end >>\n"
    set netlist ".subckt blk VSS VSSQ\nXt VSSQ tile\n.ends\n.subckt tile VSS\nXm VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    check::rails [check::connect [check::parse_mag $text]] [check::parse_netlist $netlist] {{xt tile {1 0 0 1} {0 0 3000 3000}}}
} -result {{nfet at (1.500, 1.500) um in xt: its rings are on {VSS}, not on VSSQ}}

test quad-missing {a block netlist without a quad cannot be judged} -body {
    set text "magic\ntech sky130A\n<< nmos >>\nrect 100 100 200 200\n<< psubdiff >>\n$closed"
    append text "<< labels >>\nrlabel psubdiff 0 0 10 10 0 VSS\nport 1 nsew\n<< end >>\n"
    set netlist ".subckt blk VSS\nXt VSS tile\n.ends\n.subckt tile VSS\nXm VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    check::quad_fingers [check::connect [check::parse_mag $text]] [check::parse_netlist $netlist] {{xt tile {1 0 0 1} {0 0 3000 3000}}}
} -returnCodes error -result {netlist of blk holds no quad}

test rails-unknown-instance {a tile pin whose instance the netlist lacks cannot be named} -body {
    set text "magic\ntech sky130A\n<< nmos >>\nrect 100 100 200 200\n<< psubdiff >>\n$closed"
    append text "<< labels >>\nrlabel psubdiff 0 0 10 10 0 xother.VSS\nrlabel psubdiff 0 0 10 10 0 VSS\nport 1 nsew\n<< end >>\n"
    set netlist ".subckt blk VSS\nXt VSS tile\n.ends\n.subckt tile VSS\nXm VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    check::rails [check::connect [check::parse_mag $text]] [check::parse_netlist $netlist] {{xt tile {1 0 0 1} {0 0 3000 3000}}}
} -returnCodes error -result {layout: pin xother.VSS belongs to xother, which the netlist does not hold}

test holder-none {a point outside every tile lies in none} -body {
    check::holder {{xa a {1 0 0 1} {0 0 100 100}}} {150 50}
} -returnCodes error -result {layout: the point (0.150, 0.050) um lies in 0 placed tiles, expected one}

test holder-two {a point where two tiles overlap lies in both} -body {
    check::holder {{xa a {1 0 0 1} {0 0 100 100}} {xb b {1 0 0 1} {50 0 150 100}}} {75 50}
} -returnCodes error -result {layout: the point (0.075, 0.050) um lies in 2 placed tiles, expected one}

# METAL3 OVER THE MIM ARRAY
# The array of xcc is the span of its capacitor layers; a metal3 rect added to
# the block's own paint is judged against it.

proc array_span {} {
    lassign [block] flat uses netlist
    foreach use $uses {
        if {[lindex $use 0] eq "xcc"} {
            lassign [lindex $use 3] bx0 by0 bx1 by1
        }
    }
    set boxes {}
    foreach rect [dict get $flat rects] {
        lassign $rect type x0 y0 x1 y1
        if {$type in {mimcap mimcapcontact} && $x0 >= $bx0 && $x1 <= $bx1 && $y0 >= $by0 && $y1 <= $by1} {
            lappend boxes [list $x0 $y0 $x1 $y1]
        }
    }
    return [check::bounds $boxes]
}

# The block's own paint with one metal3 rect more, in nm
proc with_metal3 {name x0 y0 x1 y1} {
    global build scratch
    set mag [file join $scratch $name.mag]
    set units [lmap value [list $x0 $y0 $x1 $y1] {expr {$value / 10}}]
    write_text $mag [replaced [file join $build mag magamp_core.mag] "<< metal3 >>\n" "<< metal3 >>\nrect [join $units]\n"]
    return [check::own_rects $mag]
}

test mim-span {the array of mim_12 placed at 143.48 um spans its twelve units and their dummy ring} -body {
    array_span
} -result {146400 1750 181400 32350}

test mim-at-edge {metal3 that ends on the array's left edge passes} -body {
    lassign [block] flat uses netlist
    lassign [array_span] ax0 ay0
    check::mim_clear $flat $netlist $uses [with_metal3 at_edge [expr {$ax0 - 1000}] [expr {$ay0 + 5000}] $ax0 [expr {$ay0 + 5300}]]
} -result {}

test mim-past-edge {metal3 that reaches 10 nm into the array fails} -body {
    lassign [block] flat uses netlist
    lassign [array_span] ax0 ay0
    check::mim_clear $flat $netlist $uses [with_metal3 past_edge [expr {$ax0 - 1000}] [expr {$ay0 + 5000}] [expr {$ax0 + 10}] [expr {$ay0 + 5300}]]
} -result {{metal3 at (145.400, 6.750) to (146.410, 7.050) um lies over the MiM array of xcc}}

test mim-none {a block without a MiM array cannot be judged} -body {
    lassign [block] flat uses netlist
    set rects [lmap rect [dict get $flat rects] {
        if {[lindex $rect 0] in {mimcap mimcapcontact}} continue
        set rect
    }]
    check::mim_clear [dict replace $flat rects $rects] $netlist $uses {}
} -returnCodes error -result {layout of magamp_core holds no MiM array}

test own-rects-empty {a cell that draws nothing of its own is refused} -body {
    set mag [file join $scratch empty.mag]
    write_text $mag "magic\ntech sky130A\nuse quad_nfet_4 xquad\ntransform 1 0 0 0 1 0\nbox 0 0 1578 1850\n<< labels >>\n<< end >>\n"
    check::own_rects $mag
} -returnCodes error -match glob -result {*draws nothing of its own}

# MATCHED PAIR
# A metal4 rect added to the block's own paint from X's vertical (0.3 um wide,
# centred at 103.42 um) to the right, over the pair

proc first_pair_device {y} {
    lassign [block] flat uses netlist
    set best ""
    foreach device [dict get $flat devices] {
        lassign [dict get $device box] x0 y0 x1 y1
        if {$x0 > 103570 && $x0 < 141260 && $y0 < $y && $y1 > $y + 300 && ($best eq "" || $x0 < $best)} {
            set best $x0
        }
    }
    return $best
}

proc with_metal4 {name x0 y0 x1 y1} {
    global build scratch
    set mag [file join $scratch $name.mag]
    set units [lmap value [list $x0 $y0 $x1 $y1] {expr {$value / 10}}]
    write_text $mag [replaced [file join $build mag magamp_core.mag] "<< metal4 >>\n" "<< metal4 >>\nrect [join $units]\n"]
    return [check::own_rects $mag]
}

test pair-to-device {X wiring that ends on the edge of the pair's first device passes} -body {
    lassign [block] flat uses netlist
    set edge [first_pair_device 25000]
    check::pair_clear $flat $netlist [with_metal4 to_device 103300 25000 $edge 25300]
} -result {}

test pair-over-device {X wiring that reaches 10 nm over the pair's first device fails} -body {
    lassign [block] flat uses netlist
    set edge [first_pair_device 25000]
    set failures [check::pair_clear $flat $netlist [with_metal4 over_device 103300 25000 [expr {$edge + 10}] 25300]]
    list [llength $failures] [string match "metal4 of X at (103.300, 25.000) to * um crosses the pfet at *" [lindex $failures 0]]
} -result {1 1}

test pair-no-wiring {a block with no wiring of its own on X and Y cannot be judged} -body {
    lassign [block] flat uses netlist
    check::pair_clear $flat $netlist {}
} -returnCodes error -result {layout: the block draws no wiring of its own on X}

# INPUTS

test block-no-netlist {a block without its LVS netlist fails every check} -body {
    set results [check::judge [file join $build mag magamp_core.mag] [file join $scratch none.spice] \
        $leaves [file join $scratch missing] {grid rails quad mim}]
    lsort -unique [lmap {name failures} $results {lindex $failures 0}]
} -result [list "netlist: no readable file [file join $scratch none.spice]"]

test block-no-layout {a block whose layout is missing fails every check} -body {
    set results [check::judge [file join $scratch none.mag] [file join $build spice magamp_core.spice] \
        $leaves [file join $scratch missing_layout] {grid rails quad mim}]
    list [llength $results] [llength [lsearch -all -glob [lmap {name failures} $results {lindex $failures 0}] "*none.mag*"]]
} -result {8 4}

cleanupTests
