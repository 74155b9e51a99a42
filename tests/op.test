package require tcltest
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] benches op.tcl]

namespace eval optest {
    variable cases [file join $op::root tests cases op]
    variable work [tcltest::temporaryDirectory]
    variable tt {name tt process tt vdd 1.8 temp 27}
}

proc optest::text {name} {
    variable cases
    return [pelgrom::slurp [file join $cases $name]]
}

proc optest::write {name text} {
    variable work
    set path [file join $work $name]
    op::write $path $text
    return $path
}

# fixture text with one edit
proc optest::variant {name from to} {
    set text [text $name]
    if {[string first $from $text] < 0} {
        error "optest: '$from' is not in $name"
    }
    return [string map [list $from $to] $text]
}

proc optest::devices {} {
    variable cases
    return [op::devices [op::subcircuits [list [file join $cases small.spice]]] magamp_top]
}

proc optest::figures {{output ""}} {
    if {$output eq ""} {
        set output [text op.out]
    }
    set devices [devices]
    return [dict create tt [op::figures [op::parse $output $devices] $devices]]
}

proc optest::states {{ibias 4.90324e-6}} {
    set states [op::parse_states [text state.out] [op::guesses 1.8]]
    return [dict create tt [lmap state $states {lreplace $state 2 2 $ibias}]]
}

proc optest::hand {{ibias 4.90324}} {
    return [dict create tt [dict create ibias_ua $ibias]]
}

proc optest::verdict {args} {
    set figures [figures]
    set states [states]
    set hand [hand]
    foreach {name value} $args {
        set $name $value
    }
    return [op::verdict $figures $states $hand]
}

proc optest::close_to {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# NETLIST

test op-walk-small {the walk finds every MOS device under magamp_top and none of the resistor or capacitor} -body {
    set devices [optest::devices]
    list [llength $devices] [op::display [lindex $devices 0 0]] [op::display [lindex $devices end 0]] \
        [lsort -unique [lmap device $devices {lindex $device 1}]]
} -result {16 Xbias.Xgenerator.XA1.X0 Xcore.Xsources.XDUMMY1.X0 {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}}

test op-roles {dummies, the start-up branch and the rest are told apart} -body {
    lmap path {{Xbias Xgenerator XDUMMY1 X0} {Xbias Xpullup1 X1 X0} {Xbias Xsense X1 X0}
        {Xbias Xpulldown X1 X0} {Xbias Xgenerator XA1 X0} {Xcore Xpair XB4 X0} {Xbias Xmn X1 X0}} {
        op::role $path
    }
} -result {dummy startup startup startup active active active}

test op-vector {a device is read through the kit's inner instance under the bench's xdut} -body {
    op::vector {{Xbias Xgenerator XA1 X0} sky130_fd_pr__nfet_01v8}
} -result {@m.xdut.xbias.xgenerator.xa1.x0.msky130_fd_pr__nfet_01v8}

test op-walk-design {every group that a budget or a current is taken over holds devices in the design} -body {
    set devices [op::devices [op::subcircuits [lmap block $op::blocks {file join $op::root $block}]] magamp_top]
    set empty {}
    set groups [dict values $op::currents]
    dict for {name entry} $op::budgets {
        lappend groups {*}[lindex $entry 1]
    }
    foreach group $groups {
        if {[llength [lsearch -all -inline -index 0 -glob $devices [list {*}[lrange $group 0 1] X[lindex $group 2]*]]] == 0} {
            lappend empty $group
        }
    }
    set startup [lsearch -all [lmap device $devices {op::role [lindex $device 0]}] startup]
    list $empty [llength [lsearch -all -inline -index 0 -glob $devices {Xbias Xgenerator XA* X0}]] [llength $startup]
} -result {{} 1 5}

test op-walk-bench-element {a resistor drawn in the design rather than in the bench fails} -body {
    set path [optest::write resistor.spice [optest::variant small.spice "Xrb RB VSS VSS res_unit" "Rb RB VSS 40k"]]
    op::devices [op::subcircuits [list $path]] magamp_top
} -returnCodes error -match glob -result {*'Rb', which is no subcircuit instance*}

test op-walk-ports {an instance with a node too few for its subcircuit fails} -body {
    set path [optest::write ports.spice [optest::variant small.spice "Xpullup1 SU VSS VDD VDD ring_pfet" "Xpullup1 SU VSS VDD ring_pfet"]]
    op::devices [op::subcircuits [list $path]] magamp_top
} -returnCodes error -match glob -result {*Xpullup1 in magamp_bias has 3 nodes, ring_pfet has 4 ports*}

test op-walk-undefined {an instance of a subcircuit that no file defines fails} -body {
    set path [optest::write undefined.spice [optest::variant small.spice "VDD VDD ring_pfet" "VDD VDD ring_pfet_wide"]]
    op::devices [op::subcircuits [list $path]] magamp_top
} -returnCodes error -match glob -result {*ring_pfet_wide, which no file defines*}

# PARSING

test op-parse-figures {currents and budgets of the small netlist's op, each on the device it is least on} -body {
    set figures [dict get [optest::figures] tt]
    set result {}
    foreach {name expected} {supply_ua 57.7658 quad_ua 9.81742 ibias_ua 4.90324 m5_ua 0.490871
            m7_ua 1.479 op1_tail_ua 0.4812} {
        lappend result [optest::close_to [dict get $figures $name] $expected]
    }
    foreach {name expected device} {
            tail_mv 379.504 Xcore.Xsources.XA1.X0
            op1_out_mv 598.7 Xbias.Xop1_pair.XB1.X0
            op1_in_mv 397.3 Xbias.Xop1_pair.XA1.X0
            op1_tail_mv 206.1 Xbias.Xop1_tail.XB1.X0
            m1b_vov_mv 455.35 Xbias.Xgenerator.XA1.X0
            pair_vov_mv 208.136 Xcore.Xpair.XA1.X0} {
        lassign [dict get $figures budgets $name] value least
        lappend result [expr {[optest::close_to $value $expected 1e-4] && $least eq $device}]
    }
    list $result [dict get $figures saturation] [dict get $figures triode]
} -result {{1 1 1 1 1 1 1 1 1 1 1 1} {206.1 Xbias.Xop1_tail.XB1.X0} {}}

test op-pfet-signs {a pfet read with negative Vds, Vdsat, Vgs and Vth gives the same figures as with positive ones} -body {
    set negative [op::quantities {-1.2e-6 -0.62 -1.13 -0.12 -1.02 1.17e-5}]
    set positive [op::quantities {1.2e-6 0.62 1.13 0.12 1.02 1.17e-5}]
    expr {$negative eq $positive && [dict get $positive region] eq "saturation" && ![dict get $positive weak]}
} -result 1

test op-baseline-holds {the small netlist's op, with the start-up pull-up and the dummies in triode, holds} -body {
    optest::verdict
} -result {}

test op-missing-dev {an op output without one device's DEV line fails} -body {
    set line "DEV Xcore.Xpair.XB1.X0 -1.22600E-06 -0.620000 -1.130000 -0.120000 -1.020000 1.17000E-05\n"
    op::parse [optest::variant op.out $line ""] [optest::devices]
} -returnCodes error -match glob -result {*no DEV line for Xcore.Xpair.XB1.X0*}

test op-garbled-number {a DEV line with a garbled number fails} -body {
    op::parse [optest::variant op.out "0.497498 1.12134" "0.4974.98 1.12134"] [optest::devices]
} -returnCodes error -match glob -result {*'0.4974.98' for Xcore.Xsources.XA1.X0 vds*}

test op-error-line {an ngspice Error line fails, even when it follows other text on its line} -body {
    set line "Error: no such device or model name m.xdut.xcore.xpair.xb1.x0.msky130_fd_pr__pfet_01v8"
    list [catch {op::parse [optest::variant op.out "No. of Data Rows : 1" "No. of Data Rows : 1\n$line"] [optest::devices]} message] \
        [string match "*ngspice says*" $message] \
        [catch {op::parse [optest::variant op.out "No. of Data Rows : 1" "Reference value :  0.00000e+00$line"] [optest::devices]}] \
        [catch {op::errors "Warning: redefinition of .subckt pfet_unit, ignored\n$line\n"}]
} -result {1 1 1 1}

test op-empty-output {a run that printed nothing fails} -body {
    op::parse "\n  \n" [optest::devices]
} -returnCodes error -match glob -result {*printed nothing*}

test op-cut-short {an op output cut before its END line fails} -body {
    set text [optest::text op.out]
    op::parse [string range $text 0 [string first "DEV Xcore" $text]-1] [optest::devices]
} -returnCodes error -match glob -result {*ends early*}

test op-states-missing {a guessed-state output with a state too few fails} -body {
    op::parse_states [optest::variant state.out "STATE 1.2 0.6 4.90324E-06\n" ""] [op::guesses 1.8]
} -returnCodes error -match glob -result {*14 guessed states, the bench has 15*}

# JUDGING

test op-budget-limits {every budget fails just past its limit and holds just inside it} -body {
    set result {}
    foreach name [dict keys $op::budgets] {
        lassign [dict get $hand::budgets $name] bound limit
        set step [expr {1e-6 * abs($limit)}]
        foreach {side value} [list past [expr {$bound eq "max" ? $limit + $step : $limit - $step}] \
                inside [expr {$bound eq "max" ? $limit - $step : $limit + $step}]] {
            set figures [optest::figures]
            dict set figures tt budgets $name [list $value Xdevice]
            set failures [optest::verdict figures $figures]
            set failed [expr {[lsearch -glob $failures "$name at tt is * on Xdevice, *"] >= 0}]
            if {$failed != ($side eq "past") || [llength $failures] > $failed} {
                lappend result "$name $side"
            }
        }
    }
    set result
} -result {}

test op-triode {a device meant to be saturated that sits in triode fails with its name and corner} -body {
    set output [optest::variant op.out "1.47900E-06 0.898000" "1.47900E-06 0.100000"]
    optest::verdict figures [optest::figures $output]
} -result {{Xcore.Xsources.XB1.X0 at tt is in triode (Vds - Vdsat -18.0 mV)}}

test op-least-both-orders {the least device is picked whichever way round the devices are listed} -body {
    set devices [optest::devices]
    set result [op::parse [optest::text op.out] $devices]
    set swapped [op::parse [optest::variant op.out "1.17000E-05" "1.19000E-05"] $devices]
    set groups {{Xcore Xpair A} {Xcore Xpair B}}
    list [op::least $result $devices $groups gm_ratio] [op::least $result [lreverse $devices] $groups gm_ratio] \
        [lindex [op::least $swapped $devices $groups gm_ratio] 1] [lindex [op::least $swapped [lreverse $devices] $groups gm_ratio] 1]
} -match glob -result {{208.13559* Xcore.Xpair.XA1.X0} {208.13559* Xcore.Xpair.XA1.X0} Xcore.Xpair.XB1.X0 Xcore.Xpair.XB1.X0}

test op-worst-both-orders {the worst corner of a budget is its least value, in either order} -body {
    set up [dict create ss_cold {budgets {tail_mv {128.9 Xa}}} ff_cold {budgets {tail_mv {515.3 Xb}}}]
    set down [dict create ff_cold [dict get $up ff_cold] ss_cold [dict get $up ss_cold]]
    list [op::worst $up tail_mv] [op::worst $down tail_mv]
} -result {{128.9 ss_cold Xa} {128.9 ss_cold Xa}}

test op-state-spread {one guess 1.2 % away from the plain op's Ibias fails and 0.8 % away holds} -body {
    set result {}
    foreach factor {1.012 0.988 1.008 0.992} {
        set states [optest::states]
        dict set states tt [lreplace [dict get $states tt] 7 7 [list 0.8 0.6 [expr {4.90324e-6 * $factor}]]]
        set failures [optest::verdict states $states]
        lappend result [llength $failures]
        if {[llength $failures]} {
            lappend result [string match "Ibias at tt moves by 1.20 % from the guess vbp 0.8 V, o1 0.6 V*" [lindex $failures 0]]
        }
    }
    set result
} -result {1 1 1 1 0 0}

test op-hand-ibias {Ibias at tt 3.5 % off the hand value fails either way, and 2.5 % off holds} -body {
    lmap factor {1.035 0.965 1.025 0.975} {
        llength [optest::verdict hand [optest::hand [expr {4.90324 / $factor}]]]
    }
} -result {1 1 0 0}

test op-no-states {a corner without its guessed states fails} -body {
    optest::verdict states {}
} -result {{no guessed states at tt}}

test op-summary {the printed summary holds each budget at every corner in corner order, and each corner's least saturation margin} -body {
    set figures [optest::figures]
    set entry [dict get $figures tt]
    dict set entry budgets tail_mv {12.5 Xcore.Xsources.XA1.X0}
    dict set entry saturation {3.5 Xbias.Xmn.X1.X0}
    dict set figures ss_cold $entry
    set text [op::summary $figures]
    list [llength [split $text \n]] [regexp -line {^\| Budget \| Limit \| tt \| ss_cold \|$} $text] \
        [regexp -line {^\| tail_mv \| >= 50 mV \| [0-9.]+ \| 12.5 \|$} $text] \
        [regexp -line {^\| ss_cold \| 3.5 \| Xbias.Xmn.X1.X0 \| none \|$} $text]
} -result {13 1 1 1}

# DECKS

test op-decks {the op deck reads every device once and the state deck runs every guess in one process} -body {
    set devices [optest::devices]
    set deck [op::deck $optest::tt $devices]
    set states [op::state_deck $optest::tt [lindex $devices 0]]
    list [llength [regexp -all -inline -line {^echo "DEV } $deck]] \
        [expr {[string first "set num_threads=1" $deck] >= 0 && [string first "Vsup vdd 0 {vdd}" $deck] >= 0}] \
        [expr {[string first ".temp 27\n.param vdd=1.8\n" $deck] >= 0}] \
        [llength [regexp -all -inline -line {^op$} $states]] \
        [llength [regexp -all -inline -line {^reset$} $states]] \
        [regexp -line {^echo "STATE 1.8 1.2 \$&@m\.xdut\.xbias\.xgenerator\.xa1\.x0\.msky130_fd_pr__nfet_01v8\[id\]"$} $states]
} -result {16 1 1 15 15 1}

# SIMULATION

test op-tt-simulation {the MAGAMP at tt: every device meant to be saturated is, every budget holds, one operating state, and Ibias within 3 % of the hand value} -body {
    set tt_corners {}
    foreach corner [kit::corners [file join $op::root signoff magamp.limits.toml]] {
        if {[dict get $corner name] eq "tt"} {
            lappend tt_corners $corner
        }
    }
    lassign [op::check [file join $optest::work simulation] $tt_corners] report failures
    list [llength $tt_corners] $failures [regexp -line {^\| tt \| [0-9.]+ \| 15 \|} $report] \
        [regexp -line {^\| m1b_vov_mv \| >= 300 mV \| tt \|} $report]
} -result {1 {} 1 1}

cleanupTests
