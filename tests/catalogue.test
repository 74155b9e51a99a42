source [file join [file dirname [file normalize [info script]]] copies.tcl]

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
    set jobs [lmap {cell call checks} $catalogue {list $cell [lindex $checks 0] $call}]
    foreach job $jobs results [judge_copies $copy $jobs] {
        lassign $job cell check
        if {[verdict $results] ne [list $check pass]} {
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

# CATALOGUE NETS

test nets-catalogue {every catalogue cell as built has its units and dummies on the nets of its call} -body {
    set copy [build_copy clean]
    source [file join $copy tiles catalogue.tcl]
    set failed {}
    foreach {cell call checks} $catalogue {
        if {[catch {check::confirm_nets [check::load_netlist [file join $copy build spice $cell.spice]] $call} message]} {
            lappend failed $cell $message
        }
    }
    set failed
} -result {}

test nets-dummy-on-signal {a dummy tied to DA in layout and netlist alike passes the layout checks and fails against its call} -body {
    set copy [build_copy dummy_on_signal [file join $faults dummy_on_signal.patch]]
    list [verdict [judge_copy $copy abba_nfet_4 {ring grid centroid dummies}]] \
        [failures [judge_copy $copy abba_nfet_4 dummies "" [catalogue_call $copy abba_nfet_4]]] \
        [failures [judge_copy $copy mirror_pfet_1_2_6 dummies "" [catalogue_call $copy mirror_pfet_1_2_6]]]
} -result {{ring pass grid pass centroid pass dummies pass} {XDUMMY1 is nfet on gate DA, diffusions {DA DA}, body VSS, where a dummy of {cue::abba nfet 4} is nfet on gate VSS, diffusions {VSS VSS}, body VSS} {XDUMMY1 is pfet on gate DA, diffusions {DA DA}, body S, where a dummy of {cue::mirror pfet {1 2 6} S} is pfet on gate S, diffusions {S S}, body S}}

test nets-dummy-gate-alone {a dummy whose gate alone is on a signal net fails} -body {
    catch {check::confirm_nets [check::load_netlist [file join $cases dummy_gate abba_nfet_4.spice]] {cue::abba nfet 4}} message
    set message
} -result {XDUMMY2 is nfet on gate DA, diffusions {VSS VSS}, body VSS, where a dummy of {cue::abba nfet 4} is nfet on gate VSS, diffusions {VSS VSS}, body VSS}

test nets-group-gate-swap {A units on B's gate in layout and netlist alike pass the layout checks and fail against the call, in both pairs} -body {
    set copy [build_copy group_gate_swap [file join $faults group_gate_swap.patch]]
    list [verdict [judge_copy $copy abba_nfet_4 {ring grid centroid dummies}]] \
        [failures [judge_copy $copy abba_nfet_4 centroid "" [catalogue_call $copy abba_nfet_4]]] \
        [failures [judge_copy $copy abba_pfet_8 centroid "" [catalogue_call $copy abba_pfet_8]]] \
        [verdict [judge_copy $copy mirror_nfet_4_4 centroid "" [catalogue_call $copy mirror_nfet_4_4]]]
} -result {{ring pass grid pass centroid pass dummies pass} {XA1, XA3 are nfet on gate GB, diffusions {DA S}, body VSS, where group A of {cue::abba nfet 4} is nfet on gate GA, diffusions {DA S}, body VSS} {XA1, XA5 are pfet on gate GB, diffusions {DA S}, body S, where group A of {cue::abba pfet 8 S} is pfet on gate GA, diffusions {DA S}, body S} {centroid pass}}

# the net rule of a call on a netlist given as text
proc nets_case {call text} {
    if {[catch {check::confirm_nets [check::parse_netlist $text] $call} message]} {
        return $message
    }
    return pass
}

set nfet_unit ".subckt nfet_unit D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=4 l=4\n.ends\n"
set nfet_split ".subckt nfet_split DA DB G S B\nX0 DA G S B sky130_fd_pr__nfet_01v8 w=2 l=4\nX1 DB G S B sky130_fd_pr__nfet_01v8 w=2 l=4\n.ends\n"
set res_unit ".subckt res_high_unit R0 R1 B\nX0 R0 R1 B sky130_fd_pr__res_high_po_1p41 l=40\n.ends\n"
set nfet_long ".subckt nfet_long_unit D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=4 l=19\n.ends\n"

test nets-mirror-groups {a mirror unit on another group's drain fails; drain and source written in either order pass} -body {
    global nfet_unit
    list [nets_case {cue::mirror nfet {1 1}} ".subckt m DA DB G S VSS\nXA1 DA G S VSS nfet_unit\nXB1 S G DB VSS nfet_unit\n.ends\n$nfet_unit"] \
        [nets_case {cue::mirror nfet {1 1}} ".subckt m DA DB G S VSS\nXA1 DB G S VSS nfet_unit\nXB1 DB G S VSS nfet_unit\n.ends\n$nfet_unit"]
} -result {pass {XA1 is nfet on gate G, diffusions {DB S}, body VSS, where group A of {cue::mirror nfet {1 1}} is nfet on gate G, diffusions {DA S}, body VSS}}

test nets-quad {a quad unit with both halves on X, or on the other group's source, fails} -body {
    global nfet_split
    set good ".subckt q X Y G SA SB VSS\nXA1 X Y G SA VSS nfet_split\nXB1 X Y G SB VSS nfet_split\n.ends\n$nfet_split"
    list [nets_case {cue::quad 1} $good] \
        [nets_case {cue::quad 1} [string map {"XA1 X Y" "XA1 X X"} $good]] \
        [nets_case {cue::quad 1} [string map {"XB1 X Y G SB" "XB1 X Y G SA"} $good]] \
        [nets_case {cue::quad 1 pfet} $good]
} -result {pass {XA1 is nfet on gate G, diffusions {SA X}, body VSS; nfet on gate G, diffusions {SA X}, body VSS, where group A of {cue::quad 1} is nfet on gate G, diffusions {SA X}, body VSS; nfet on gate G, diffusions {SA Y}, body VSS} {XB1 is nfet on gate G, diffusions {SA X}, body VSS; nfet on gate G, diffusions {SA Y}, body VSS, where group B of {cue::quad 1} is nfet on gate G, diffusions {SB X}, body VSS; nfet on gate G, diffusions {SB Y}, body VSS} {XA1 is nfet on gate G, diffusions {SA X}, body VSS; nfet on gate G, diffusions {SA Y}, body VSS, where group A of {cue::quad 1 pfet} is pfet on gate G, diffusions {SA X}, body VDD; pfet on gate G, diffusions {SA Y}, body VDD; and XB1 is nfet on gate G, diffusions {SB X}, body VSS; nfet on gate G, diffusions {SB Y}, body VSS, where group B of {cue::quad 1 pfet} is pfet on gate G, diffusions {SB X}, body VDD; pfet on gate G, diffusions {SB Y}, body VDD}}

test nets-resistor-string {a string from R0 to R1 passes with either end of a unit first; a branch, a loop, a shorted unit, a body off VSS and a string that ends off R1 fail} -body {
    global res_unit
    set strings {
        "XA1 R0 N1 VSS\nXA2 N2 N1 VSS\nXA3 N2 R1 VSS"
        "XA1 R0 N1 VSS\nXA2 N1 R1 VSS\nXA3 N1 R1 VSS"
        "XA1 R0 R1 VSS\nXA2 N1 N2 VSS\nXA3 N2 N1 VSS"
        "XA1 R0 N1 VSS\nXA2 N1 N1 VSS\nXA3 N1 R1 VSS"
        "XA1 R0 N1 VSS\nXA2 N1 N2 VDD\nXA3 N2 R1 VSS"
        "XA1 R0 N1 VSS\nXA2 N1 N2 VSS\nXA3 N2 N3 VSS"
    }
    lmap body $strings {
        set body [join [lmap line [split [subst -nocommands -novariables $body] \n] {string cat $line " res_high_unit"}] \n]
        nets_case {cue::resistor r 3} ".subckt r R0 R1 VSS VDD\n$body\n.ends\n$res_unit"
    }
} -result {pass {the units of {cue::resistor r 3} are not one string: N1 joins 3 unit ends, expected 2} {the units of {cue::resistor r 3} are not one string: XA2, XA3 are off the string from R0 to R1} {the units of {cue::resistor r 3} are not one string: XA2 has both ends on N1} {the units of {cue::resistor r 3} are not one string: XA2 is resistor across {N1 N2}, body VDD, expected one resistor on VSS} {the units of {cue::resistor r 3} are not one string: N3 joins 1 unit end, expected 2}}

test nets-wrapper {a ring wrapper's leaf on its own port names passes; a split leaf with its halves swapped passes, with both on DA fails} -body {
    global nfet_split
    list [nets_case {cue::wrap nfet_split} ".subckt w DA DB G S VSS\nX1 DA DB G S VSS nfet_split\n.ends\n$nfet_split"] \
        [nets_case {cue::wrap nfet_split} ".subckt w DA DB G S VSS\nX1 DB DA G S VSS nfet_split\n.ends\n$nfet_split"] \
        [nets_case {cue::wrap nfet_split} ".subckt w DA DB G S VSS\nX1 DA DA G S VSS nfet_split\n.ends\n$nfet_split"]
} -result {pass pass {X1 is nfet on gate G, diffusions {DA S}, body VSS; nfet on gate G, diffusions {DA S}, body VSS, where group * of {cue::wrap nfet_split} is nfet on gate G, diffusions {DA S}, body VSS; nfet on gate G, diffusions {DB S}, body VSS}}

test nets-split-sources {the generator pair passes with each group on its own source; M2b on M1b's source, or a unit on S, fails} -body {
    global nfet_long
    set good ".subckt g DA DB G SA SB VSS\nXA1 DA G SA VSS nfet_long_unit\nXB1 DB G SB VSS nfet_long_unit\nXB2 SB G DB VSS nfet_long_unit\n.ends\n$nfet_long"
    set call {cue::mirror nfet_long {1 2} VSS -sources split}
    list [nets_case $call $good] \
        [nets_case $call [string map {"XB2 SB G DB" "XB2 SA G DB"} $good]] \
        [nets_case {cue::mirror nfet_long {1 2}} $good]
} -result {pass {XB2 is nfet on gate G, diffusions {DB SA}, body VSS, where group B of {cue::mirror nfet_long {1 2} VSS -sources split} is nfet on gate G, diffusions {DB SB}, body VSS} {XA1 is nfet on gate G, diffusions {DA SA}, body VSS, where group A of {cue::mirror nfet_long {1 2}} is nfet on gate G, diffusions {DA S}, body VSS; and XB1, XB2 are nfet on gate G, diffusions {DB SB}, body VSS, where group B of {cue::mirror nfet_long {1 2}} is nfet on gate G, diffusions {DB S}, body VSS}}

test nets-array {an array's units on D, G and S pass, one on another drain fails, and a pfet array is held on VDD} -body {
    global nfet_unit
    set good ".subckt a D G S VSS\nXA1 D G S VSS nfet_unit\nXA2 S G D VSS nfet_unit\n.ends\n$nfet_unit"
    list [nets_case {cue::array nfet 2} $good] \
        [nets_case {cue::array nfet 2} [string map {"XA2 S G D" "XA2 S G X"} $good]] \
        [dict get [check::call_nets {cue::array pfet 2}] groups]
} -result {pass {XA2 is nfet on gate G, diffusions {S X}, body VSS, where group A of {cue::array nfet 2} is nfet on gate G, diffusions {D S}, body VSS} {A {{pfet G {D S} VDD}}}}

test nets-half-unit {a pair of half-width units is held as nfet on VSS, its dummies too} -body {
    set rule [check::call_nets {cue::abba nfet_half 2}]
    list [dict get $rule groups] [dict get $rule dummy]
} -result {{A {{nfet GA {DA S} VSS}} B {{nfet GB {DB S} VSS}}} {nfet VSS {VSS VSS} VSS}}

test nets-refused {a call with an unknown device, a well on the wrong rail or a leaf no wrapper holds is refused} -body {
    lmap call {{cue::abba nokit 4} {cue::abba nfet 4 VDD} {cue::mirror pfet {1 1} VSS} {cue::quad 1 nokit} {cue::wrap mim_unit}} {
        catch {check::call_nets $call} message
        set message
    }
} -result {{catalogue: the call {cue::abba nokit 4} names the device 'nokit', expected one of nfet, pfet, nfet_half, nfet_long} {catalogue: the call {cue::abba nfet 4 VDD} puts the body of its nfet on 'VDD'} {catalogue: the call {cue::mirror pfet {1 1} VSS} puts the body of its pfet on 'VSS'} {catalogue: the call {cue::quad 1 nokit} names the device 'nokit', expected nfet or pfet} {catalogue: the call {cue::wrap mim_unit} names no leaf that a ring wrapper holds}}

# CATALOGUE AND SIGN-OFF

test catalogue-checks {a cell lacking a check that its procedure asks for, or naming none, fails} -body {
    list [check::confirm_checks {cue::resistor r 4} {ring orientation grid centroid dummies units}] \
        [check::confirm_checks {cue::resistor r 4} {ring grid centroid dummies}] \
        [check::confirm_checks {cue::resistor r 4} {}] \
        [check::confirm_checks {cue::nokit r 4} {ring}]
} -result {{} {{the catalogue names the checks {ring grid centroid dummies} for it, and a cue::resistor cell takes {ring orientation grid centroid dummies units}}} {{the catalogue names no check for it, and a cue::resistor cell takes {ring orientation grid centroid dummies units}}} {{the catalogue's call {cue::nokit r 4} names no known procedure}}}

test catalogue-empty-checks {a cell whose check list is empty fails, and still fails with its layout and netlist deleted} -body {
    set copy [build_copy no_checks [file join $faults catalogue_no_checks.patch]]
    set empty [check::judge [file join $copy build mag res_high_4.mag] [file join $copy build spice res_high_4.spice] \
        [list [file join $copy leaf]] [file join $copy work empty] {}]
    file delete [file join $copy build mag res_high_4.mag] [file join $copy build spice res_high_4.spice]
    set config [file join $root signoff tiles.toml]
    set output [exec tclsh << [string map [list @RUN@ [file join $root checks run.tcl] @COPY@ $copy @CONFIG@ $config] {
        source @RUN@
        puts [check::judge_catalogue @COPY@/tiles/catalogue.tcl @COPY@/build @COPY@/leaf @CONFIG@]
    }]]
    list [failures $empty] [lsearch -all -inline -regexp [split $output \n] {res_high_4|^\d+ \d+$}]
} -result {{no check named for */res_high_4.mag} {{FAIL catalogue res_high_4: the catalogue names no check for it, and a cue::resistor cell takes {ring orientation grid centroid dummies units}} {FAIL checks res_high_4: no check named for */build/mag/res_high_4.mag} {2 *}}} -match glob

test catalogue-procedures {judged by procedure, only the cells that it draws are judged, every cell's check list is still held, and a procedure that draws no cell is refused} -body {
    set copy [build_copy clean]
    set config [file join $root signoff tiles.toml]
    set arguments [list [file join $copy tiles catalogue.tcl] [file join $copy build] [file join $copy leaf] $config]
    set counts [check::judge_catalogue {*}$arguments cue::quad]
    set handle [open [file join $copy build checks report.txt]]
    set report [split [read $handle] \n]
    close $handle
    list $counts [lsearch -inline $report "pass quad_nfet_4:*"] [lsearch -inline $report "pass ring_nfet_unit:*"] \
        [catch {check::judge_catalogue {*}$arguments {cue::quad cue::nokit}} message] $message
} -result {{0 50} {pass quad_nfet_4: catalogue ring orientation grid centroid units} {pass ring_nfet_unit: catalogue} 1 {no catalogue cell is drawn by cue::nokit}}

test catalogue-signoff-lists {the catalogue's cells are the sign-off's cells; one more in either, a listed cell named twice and a spec's cell outside the catalogue fail} -body {
    source [file join $root tiles catalogue.tcl]
    set cells [lmap {cell call checks} $catalogue {set cell}]
    set copy [build_copy unlisted [file join $faults catalogue_unlisted.patch]]
    set config [file join $root signoff tiles.toml]
    source [file join $copy tiles catalogue.tcl]
    set more [lmap {cell call checks} $catalogue {set cell}]
    set signoff [file join $cases signoff]
    list [check::confirm_signoff $cells $config] \
        [check::confirm_signoff $more $config] \
        [check::confirm_signoff [lrange $cells 0 end-1] $config] \
        [check::confirm_signoff {pair mirror quad} [file join $signoff listed.toml]] \
        [check::confirm_signoff {pair mirror} [file join $signoff twice.toml]] \
        [check::confirm_signoff {pair} [file join $signoff spec_cell.toml]]
} -result {{} {{tiles.toml does not list abba_nfet_8, so drc, lvs, pex and lef never judge it}} {{tiles.toml lists ring_pfet_narrow, and the catalogue holds no such cell}} {} {{twice.toml lists pair twice}} {{spec_cell.toml names stray_pair in spec offset, and the catalogue holds no such cell}}}

test catalogue-signoff-refused {a garbled, missing or nameless sign-off configuration fails} -body {
    lmap name {garbled absent nameless} {
        string match "cannot read the sign-off's cells: signoff_cells: *$name.toml: *" \
            [lindex [check::confirm_signoff {pair} [file join $cases signoff $name.toml]] 0]
    }
} -result {1 1 1}

test catalogue-signoff-fault-checks {a fault whose check is named in capitals, that names no check and no command, or a drawn check with no cell, is refused} -body {
    lmap name {capital no_check no_item} {
        lindex [check::confirm_signoff {pair} [file join $cases signoff $name.toml]] 0
    }
} -result {{cannot read the sign-off's cells: signoff_cells: *capital.toml: fault loud fails 'DRC:quad_nfet_99', and signoff has no check 'DRC'*} {cannot read the sign-off's cells: signoff_cells: *no_check.toml: fault mute names neither a failing check nor a command*} {cannot read the sign-off's cells: signoff_cells: *no_item.toml: fault blank fails 'lvs:', which names no item*}} -match glob

test catalogue-signoff-named {a [[cell]], a spec's cell and a drawn fault's cell count; a fault on a spec names no cell} -body {
    check::confirm_signoff {pair quad} [file join $cases signoff listed.toml]
} -result {{listed.toml names mirror in fault short, and the catalogue holds no such cell} {listed.toml lists mirror, and the catalogue holds no such cell}}

cleanupTests
