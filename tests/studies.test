package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies fit.tcl]
source [file join $root studies sensitivity_vs_bias run.tcl]
source [file join $root studies drift_vs_bare_magfet run.tcl]
source [file join $root studies bias_exponent run.tcl]
set study_cases [file join $root tests cases studies]
set study_scratch [tcltest::temporaryDirectory]

proc stand_in {name} {
    global study_cases
    return [pelgrom::slurp [file join $study_cases $name]]
}

proc rounded {values {digits 6}} {
    return [lmap value $values {format %.${digits}f $value}]
}

set field_signs {field_mv_per_t - drift_ppm + iq_ua +}

# POWER LAWS

test study-power-exact {y = 3 x^0.4 gives exponent 0.4 and coefficient 3} -body {
    set xs {1 2.5 4 7 10}
    rounded [study::power $xs [lmap x $xs {expr {3 * $x ** 0.4}}]]
} -result {0.400000 3.000000}

test study-temperature-law-exact {a T^1.3 law in kelvin over 0 to 85 C gives 1.3} -body {
    set celsius {}
    for {set t 0} {$t <= 85} {incr t 5} {
        lappend celsius $t
    }
    rounded [study::temperature_law $celsius [lmap t $celsius {expr {2e-9 * ($t + 273.15) ** 1.3}}]]
} -result 1.300000

test study-temperature-law-falling {a T^-1.5 law gives -1.5, so the temperatures are taken in kelvin} -body {
    rounded [study::temperature_law {0 27 55 85} [lmap t {0 27 55 85} {expr {($t + 273.15) ** -1.5}}]]
} -result -1.500000

test study-power-two-points {two points are refused} -body {
    study::power {1 2} {3 4}
} -returnCodes error -result {study: a fit needs three or more points, got 2}

test study-temperature-law-two-points {two temperatures are refused} -body {
    study::temperature_law {0 85} {4.3e-6 6.3e-6}
} -returnCodes error -result {study: a fit needs three or more points, got 2}

test study-power-not-positive {a zero or negative value is refused} -body {
    list [catch {study::power {1 2 3} {1 0 2}} first] $first [catch {study::power {1 2 3} {1 -2 2}} second] $second
} -result {1 {study: value 0 is not positive} 1 {study: value -2 is not positive}}

test study-power-not-number {nan and a word are refused as values and as abscissae} -body {
    lmap case {{{1 2 3} {1 nan 2}} {{1 2 3} {1 2 mV}} {{1 inf 3} {1 2 3}}} {
        lassign $case xs ys
        catch {study::power $xs $ys} message
        set message
    }
} -result {{study: value 'nan' is not a number} {study: value 'mV' is not a number} {study: abscissa 'inf' is not a number}}

test study-power-repeated {an abscissa given twice is refused} -body {
    study::temperature_law {0 27 27 85} {1 2 3 4}
} -returnCodes error -match glob -result {study: an abscissa appears twice*}

# BOX METHOD

test study-box-both-orders {a rising and a falling drift of the same span give the same box} -body {
    rounded [list [study::box {0 27 85} {1.0 1.1 1.3}] [study::box {0 27 85} {1.3 1.1 1.0}] \
        [study::box {85 0 27} {1.0 1.3 1.1}]] 3
} -result {3208.556 3208.556 3208.556}

test study-box-inner-extremes {the greatest and least values are found away from the ends, in either order} -body {
    rounded [list [study::box {0 20 27 60 85} {1.0 0.9 1.0 1.2 1.1}] [study::box {0 20 27 60 85} {1.1 1.2 1.0 0.9 1.0}]] 3
} -result {3529.412 3529.412}

test study-box-closed-form {a T^-1.5 law a degree apart gives the hand analysis's bare MAGFET box} -body {
    set celsius {}
    for {set t 0} {$t <= 85} {incr t} {
        lappend celsius $t
    }
    set box [study::box $celsius [lmap t $celsius {expr {($t + 273.15) ** -1.5}}]]
    rounded [list $box [hand::box [hand::power_points -1.5]]] 3
} -result {4525.568 4525.568}

test study-box-no-room-temperature {a box without a point at 27 C is refused} -body {
    study::box {0 55 85} {1.0 1.1 1.2}
} -returnCodes error -result {study: the box method needs a point at 27 C, got {0 55 85}}

test study-box-other-span {a box over other temperatures than 0 to 85 C is refused} -body {
    study::box {0 27 55} {1.0 1.1 1.2}
} -returnCodes error -result {study: the box method spans 0 85 C, got 0 to 55 C}

# FIGURES

test study-figures {the field bench's log at tt gives its figures with their signs} -body {
    set figures [study::figures [stand_in field_tt.out] $field_signs]
    list [dict get $figures field_mv_per_t] [dict get $figures drift_ppm] [dict get $figures iq_ua]
} -result {-6.88681e+01 1.082116e+03 9.941969e+00}

test study-figures-aborted {a log whose sweep aborted fails on ngspice's line, though it printed figures} -body {
    study::figures [stand_in field_aborted.out] $field_signs
} -returnCodes error -result {study: ngspice: Warning: Dynamic gmin stepping failed}

test study-figures-error {a deck that never ran fails on ngspice's error line} -body {
    study::figures [stand_in field_no_cell.out] $field_signs
} -returnCodes error -result {study: ngspice: Error: unknown subckt: xdut vdd 0 vssq inp inn out magamp_top}

test study-figures-garbled {a figure printed as nan or as a word fails} -body {
    set log [stand_in field_tt.out]
    list [catch {study::figures [string map {1.082116e+03 nan} $log] $field_signs} first] $first \
        [catch {study::figures [string map {9.941969e+00 uA} $log] $field_signs} second] $second
} -result {1 {study: drift_ppm is not a number: nan} 1 {study: iq_ua is not a number: uA}}

test study-figures-missing {a wanted figure that the log lacks fails} -body {
    study::figures [regsub -line {^iq_ua = .*$} [stand_in field_tt.out] {}] $field_signs
} -returnCodes error -result {study: ngspice printed no iq_ua}

test study-figures-twice {a figure printed twice fails} -body {
    study::figures "[stand_in field_tt.out]drift_ppm = 1.1e+03\n" $field_signs
} -returnCodes error -result {study: drift_ppm printed twice}

test study-figures-sign {a field of the wrong sign, and a zero Iq, fail} -body {
    set log [stand_in field_tt.out]
    list [catch {study::figures [string map {-6.88681e+01 6.88681e+01} $log] $field_signs} first] $first \
        [catch {study::figures [string map {9.941969e+00 0.0} $log] $field_signs} second] $second
} -result {1 {study: field_mv_per_t is 6.88681e+01, where a negative value belongs} 1 {study: iq_ua is 0.0, where a positive value belongs}}

# ROWS

test study-rows {the bias sweep at tt gives 86 rows from 85 down to 0 C} -body {
    set rows [study::rows [stand_in ibias_tt.out] IBIAS 3]
    list [llength $rows] [lindex $rows 0] [lindex $rows end]
} -result {86 {85 6.34629E-06 6.34728E-06} {0 4.3418E-06 4.34803E-06}}

test study-rows-two {a log with two rows fails} -body {
    study::rows "IBIAS 0 4.3e-06 4.3e-06\nIBIAS 85 6.3e-06 6.3e-06\n" IBIAS 3
} -returnCodes error -result {study: ngspice printed 2 IBIAS rows, fewer than three}

test study-rows-garbled {a row with a word or nan for a value, or a value short, fails} -body {
    set log [stand_in ibias_tt.out]
    lmap change {{{IBIAS 27 4.97096E-06} {IBIAS 27 nan}} {{IBIAS 55 5.63376E-06} {IBIAS 55 mA}} {{ 4.97679E-06} {}}} {
        catch {study::rows [string map $change $log] IBIAS 3} message
        set message
    }
} -result {{study: IBIAS value 'nan' is not a number} {study: IBIAS value 'mA' is not a number} {study: IBIAS row with 2 values, not 3: 'IBIAS 27 4.97096E-06'}}

test study-rows-twice {a temperature printed twice fails} -body {
    study::rows "[stand_in ibias_tt.out]IBIAS 27.0 4.9e-06 4.9e-06\n" IBIAS 3
} -returnCodes error -result {study: IBIAS row for 27.0 printed twice}

test study-rows-error {a row log with an ngspice error line fails} -body {
    study::rows "[stand_in ibias_tt.out]Error: no such vector celsius\n" IBIAS 3
} -returnCodes error -result {study: ngspice: Error: no such vector celsius}

# DECKS

test study-control {the field bench keeps its set-up and loses its own control block} -body {
    set bench [pelgrom::slurp [file join $root benches field.sp]]
    set text [study::control $bench {op {print i(Vq)}}]
    list [string first [string range $bench 0 [string first .control $bench]-1] $text] \
        [regexp -all {\ndc temp} $text] [string match "*\n.control\nop\nprint i(Vq)\n.endc\n\n.end*" $text]
} -result {0 0 1}

test study-control-count {a deck without a control block, or with two, is refused} -body {
    list [catch {study::control "t\nR1 a 0 1\n.end\n" op} first] $first \
        [catch {study::control "t\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n" op} second] $second
} -result {1 {study: the deck holds 0 .control and 0 .endc lines, not one of each} 1 {study: the deck holds 2 .control and 2 .endc lines, not one of each}}

test study-fixed-bias {the field bench with the fixed_bias fault's circuit gives one fixed current, then a parameter} -body {
    set path [study::fixed_bias [file join $study_scratch fixed_field.sp]]
    set text [pelgrom::slurp $path]
    list [regexp -all -line {^Ifix VBP VSS 15.93u$} $text] [regexp -all -line {^Xdut .* fixed_top$} $text] \
        [regexp -all -line {^Ifix VBP VSS \{ifix\}$} [study::current_parameter $text]]
} -result {1 1 1}

test study-fixed-bias-no-instance {a field bench without its magamp_top instance is refused} -body {
    set path [file join $study_scratch no_instance.sp]
    study::write $path "field\nXother vdd 0 vssq inp inn out magamp_top\n.end\n"
    set saved $study::root
    set study::root $study_scratch
    file mkdir [file join $study_scratch benches]
    file copy -force $path [file join $study_scratch benches field.sp]
    set failed [catch {study::fixed_bias [file join $study_scratch out.sp]} message]
    set study::root $saved
    list $failed $message
} -result {1 {study: the field bench holds 0 instances of magamp_top as Xdut, not one}}

test study-current-parameter-missing {a deck without the fixed current is refused} -body {
    study::current_parameter [pelgrom::slurp [file join $root benches field.sp]]
} -returnCodes error -result {study: the deck holds 0 fixed current sources Ifix VBP VSS, not one}

test study-bare-model {the bare deck carries the field bench's source expression and tolerances} -body {
    set bench [pelgrom::slurp [file join $root benches field.sp]]
    set bare [pelgrom::slurp [file join $root studies drift_vs_bare_magfet bare.sp]]
    lmap pattern {{^Bfield \S+ \S+ (I = .*)$} {^(\.option .*)$} {^(dc temp .*)$}} {
        regexp -line $pattern $bench - first
        regexp -line $pattern $bare - second
        expr {$first eq $second}
    }
} -result {1 1 1}

# STUDY READINGS

test study-sensitivity-reading {a fixed-bias point at Iq = 10 uA gives its sensitivity and gm} -body {
    set figures [sensitivity_study::reading [stand_in fixed_iq_10.out]]
    list [dict get $figures field_mv_per_t] [dict get $figures pair_gm_us] \
        [format %.3f [sensitivity_study::from_gm [dict get $figures iq_ua] [dict get $figures pair_gm_us]]]
} -result {-6.88709e+01 4.755908e+01 -68.940}

test study-sensitivity-laws {laws over a range take only the points set inside it} -body {
    set points {}
    foreach target {3.15 5.00 10.0 20.0} exponent {0.3 0.3 0.3 0.9} {
        set iq [expr {$target * 0.99}]
        lappend points [dict create target $target iq $iq sensitivity [expr {-2.0 * $iq ** 0.4}] \
            expected [expr {-2.0 * $iq ** $exponent}]]
    }
    lassign [sensitivity_study::laws $points {3.15 10.0}] count measured second
    list $count [rounded [list $measured $second]]
} -result {3 {0.400000 0.300000}}

test study-bare-reading {the bare model's rows give the deck's own box} -body {
    set result [drift_study::bare_reading [stand_in bare.out]]
    format %.1f [dict get $result box]
} -result 4525.6

test study-bare-reading-disagree {a deck box that the rows do not give fails} -body {
    drift_study::bare_reading [string map {drift_ppm\ =\ 4.525568e+03 drift_ppm\ =\ 4.5e+03} [stand_in bare.out]]
} -returnCodes error -match glob -result {decks: box of the bare model: * differ by 25.*, more than 1.0}

test study-bias-reading {the bias sweep at tt gives both exponents and Ibias at 27 C} -body {
    set result [bias_study::reading [stand_in ibias_tt.out]]
    list [rounded [list [dict get $result half_iq] [dict get $result m1b]] 3] [dict get $result at 27]
} -result {{1.402 1.397} 4.97096E-06}

test study-bias-reading-short {a bias sweep cut short fails} -body {
    bias_study::reading [regsub -all -line {^IBIAS [0-9] .*$} [stand_in ibias_tt.out] {}]
} -returnCodes error -result {bias_study: ngspice printed 76 IBIAS rows, not one a degree from 0 to 85 C}

# SIMULATION

test study-bare-simulation {the bare deck in ngspice gives the closed-form box and theta Iq / 2 at 27 C} -body {
    set result [drift_study::bare [file join $study_scratch bare]]
    list [format %.1f [dict get $result box]] [format %.1f [hand::box [hand::power_points -1.5]]] \
        [expr {abs([dict get $result a_per_t] / ([hand::theta 27] * 10e-6 / 2) - 1) < 1e-5}]
} -result {4525.6 4525.6 1}

cleanupTests
