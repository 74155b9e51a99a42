package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies res_high_unit measure.tcl]

set good "noise\nRESULT 0 9340.7 37362.8\nRESULT 27 9459.83 37839.3\nRESULT 85 9771.09 39084.3\n"

# PARSING

test res-parse {three result lines give the unit and string at each temperature} -body {
    dict get [res::parse $good {0 27 85}] 27
} -result {9459.83 37839.3}

test res-parse-empty {output without a result line is refused} -body {
    res::parse "ngspice crashed\n" {0 27 85}
} -returnCodes error -match glob -result {*printed no result*}

test res-parse-missing {a missing temperature is refused} -body {
    res::parse "RESULT 0 9340.7 37362.8\nRESULT 27 9459.83 37839.3\n" {0 27 85}
} -returnCodes error -match glob -result {*no result at 85 C*}

test res-parse-extra {a temperature that was not asked for is refused} -body {
    res::parse "$good\nRESULT 50 9600 38400\n" {0 27 85}
} -returnCodes error -match glob -result {*expected {0 27 85}*}

test res-parse-garbled {a result line with a word for a value is refused} -body {
    res::parse "RESULT 0 9340.7 nan\nRESULT 27 9459.83 37839.3\nRESULT 85 9771.09 39084.3\n" {0 27 85}
} -returnCodes error -match glob -result {*unparsed result line*}

test res-parse-infinite {an infinite resistance is refused} -body {
    res::parse "RESULT 0 9340.7 37362.8\nRESULT 27 inf 37839.3\nRESULT 85 9771.09 39084.3\n" {0 27 85}
} -returnCodes error -match glob -result {*unparsed result line*}

test res-parse-short {a result line with a value left out is refused} -body {
    res::parse "RESULT 0 9340.7\nRESULT 27 9459.83 37839.3\nRESULT 85 9771.09 39084.3\n" {0 27 85}
} -returnCodes error -match glob -result {*unparsed result line*}

test res-parse-twice {a temperature reported twice is refused} -body {
    res::parse "$good\nRESULT 27 9459.83 37839.3\n" {0 27 85}
} -returnCodes error -match glob -result {*reported twice*}

test res-parse-zero {a zero resistance is refused} -body {
    res::parse "RESULT 0 0 37362.8\nRESULT 27 9459.83 37839.3\nRESULT 85 9771.09 39084.3\n" {0 27 85}
} -returnCodes error -match glob -result {*not positive*}

# COEFFICIENT

test res-coefficient-linear {a straight 500 ppm/C line gives 500 ppm/C, no curvature, and a box of 500} -body {
    set points {}
    foreach t {0 27 85} {
        lappend points [list $t [expr {1000.0 * (1 + 500e-6 * ($t - 27))}]]
    }
    set figures [res::coefficient $points]
    lmap key {slope curvature box} value {500 0 500} {expr {abs([dict get $figures $key] - $value) < 1e-6}}
} -result {1 1 1}

test res-coefficient-quadratic {tc1 400 ppm/C and tc2 2 ppm/C^2 about 27 C are recovered in any point order} -body {
    set points {}
    foreach t {85 0 27} {
        set d [expr {$t - 27}]
        lappend points [list $t [expr {1000.0 * (1 + 400e-6 * $d + 2e-6 * $d * $d)}]]
    }
    set figures [res::coefficient $points]
    lmap key {slope curvature} {format %.3f [dict get $figures $key]}
} -result {400.000 2.000}

test res-coefficient-falling {a falling resistor gives a negative slope and a positive box} -body {
    set figures [res::coefficient {{0 1100.0} {27 1000.0} {85 800.0}}]
    list [expr {[dict get $figures slope] < 0}] [format %.1f [dict get $figures box]]
} -result {1 3529.4}

test res-coefficient-two-points {two points are refused} -body {
    res::coefficient {{0 1000.0} {27 1010.0}}
} -returnCodes error -match glob -result {*three*}

# LIMITS

test res-judge-inside {35.0 and 40.0 kOhm strings pass} -body {
    list [res::judge {27 {8750 35000}} {35000 40000}] [res::judge {27 {10000 40000}} {35000 40000}]
} -result {{} {}}

test res-judge-low {a string one ohm under 35 kOhm fails} -body {
    llength [res::judge {27 {8749.75 34999}} {35000 40000}]
} -result 1

test res-judge-high {a string one ohm over 40 kOhm fails} -body {
    llength [res::judge {27 {10000.25 40001}} {35000 40000}]
} -result 1

test res-judge-no-room-temperature {results without 27 C are refused} -body {
    res::judge {0 {9340.7 37362.8}} {35000 40000}
} -returnCodes error -match glob -result {*no result at 27 C*}

# DECK

test res-deck-string {the deck chains the string's units from s0 to ground} -body {
    set deck [res::deck lib.spice twin.spice 3 {27} 5e-6]
    regexp -all -inline -line {^Xs\d .*$} $deck
} -result {{Xs1 s0 s1 0 res_high_unit} {Xs2 s1 s2 0 res_high_unit} {Xs3 s2 0 0 res_high_unit}}

test res-deck-zero {a string of zero units is refused} -body {
    res::deck lib.spice twin.spice 0 {27} 5e-6
} -returnCodes error -match glob -result {*positive integer*}

cleanupTests
