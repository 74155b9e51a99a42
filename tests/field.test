package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches decks.tcl]
source [file join $root analysis magamp.tcl]
set field_cases [file join $root tests cases benches]
set field_scratch [tcltest::temporaryDirectory]
file mkdir $field_scratch

# Bench on the field stand-in at 1.8 V with the given values
proc field_stub {name bench values} {
    global root field_cases field_scratch
    set work [file join $field_scratch $name]
    file mkdir $work
    set stub [file join $work field_stub.spice]
    set channel [open $stub w]
    puts -nonewline $channel [string map $values [pelgrom::slurp [file join $field_cases field_stub.spice]]]
    close $channel
    return [decks::execute $work [file join $root benches $bench] [list ".param vdd=1.8" ".include $stub"]]
}

# The stand-in's output sensitivity in mV/T at CELSIUS: the field current
# 0.03 B (T / 300 K)^-1.5 Iq / 2 drops across 1 kOhm on X and on Y, SHIFT
# turns the difference into input offset, and the loop's gain is 11 less
# 11 / 1e6 and the 10 Ohm output into 110 kOhm
proc field_expected {shift iq law celsius} {
    set kelvin [expr {$celsius + 273.15}]
    set current [expr {0.03 * ($kelvin / 300.0) ** -1.5 * $iq * ($kelvin / 300.15) ** $law / 2}]
    set loop [expr {1e6 * 110e3 / (110e3 + 10)}]
    return [expr {-1e3 * $shift * 2 * 1e3 * $current * $loop / (1 + $loop / 11)}]
}

# Box figure of the stand-in over 0 to 85 C, from its ends (a monotonic law)
proc field_box {shift iq law} {
    set ends [list [field_expected $shift $iq $law 0] [field_expected $shift $iq $law 85]]
    return [expr {1e6 * abs([lindex $ends 0] - [lindex $ends 1]) / (abs([field_expected $shift $iq $law 27]) * 85)}]
}

# FIELD BENCH ON THE STAND-IN

test field-stub-falling {a sensitivity falling as T^-1.5 (fixed Iq) gives its value at 27 C and its box figure within 0.1 %} -body {
    set result [decks::figures [field_stub falling field.sp {IQ 10u LAW 0 SHIFT 10 OFFSET 0 GAIN 1e6}] {field_mv_per_t drift_ppm iq_ua}]
    list [decks::agree "sensitivity" 1 [expr {[dict get $result field_mv_per_t] / [field_expected 10 10e-6 0 27]}] 1e-3] \
        [decks::agree "drift" 1 [expr {[dict get $result drift_ppm] / [field_box 10 10e-6 0]}] 1e-3] \
        [decks::agree "Iq" 1 [expr {[dict get $result iq_ua] / 10.0}] 1e-6] \
        [expr {[dict get $result field_mv_per_t] < 0}]
} -match glob -result {* * * 1}

test field-stub-rising {a sensitivity rising as T^+1.5 gives its box figure within 0.1 %, so the greatest and least are taken in either order} -body {
    set result [decks::figures [field_stub rising field.sp {IQ 10u LAW 3 SHIFT 10 OFFSET 0 GAIN 1e6}] {field_mv_per_t field_0c_mv_per_t field_85c_mv_per_t drift_ppm}]
    list [decks::agree "drift" 1 [expr {[dict get $result drift_ppm] / [field_box 10 10e-6 3]}] 1e-3] \
        [expr {abs([dict get $result field_85c_mv_per_t]) > abs([dict get $result field_0c_mv_per_t])}]
} -match glob -result {* 1}

test field-stub-temperatures {the printed sensitivities at 0, 55 and 85 C are those of their temperatures} -body {
    set result [decks::figures [field_stub points field.sp {IQ 10u LAW 0 SHIFT 10 OFFSET 0 GAIN 1e6}]]
    foreach celsius {0 55 85} {
        decks::agree "sensitivity at $celsius C" 1 [expr {[dict get $result field_${celsius}c_mv_per_t] / [field_expected 10 10e-6 0 $celsius]}] 1e-3
    }
    expr {1}
} -result 1

test field-stub-sign {a stand-in whose field acts as a rise of INP reads positive, with the same drift} -body {
    set down [decks::figures [field_stub down field.sp {IQ 10u LAW 0 SHIFT 10 OFFSET 0 GAIN 1e6}]]
    set up [decks::figures [field_stub up field.sp {IQ 10u LAW 0 SHIFT -10 OFFSET 0 GAIN 1e6}]]
    list [expr {[dict get $up field_mv_per_t] > 0}] \
        [decks::agree "sensitivity" [dict get $up field_mv_per_t] [expr {-[dict get $down field_mv_per_t]}] 1e-6] \
        [decks::agree "drift" [dict get $up drift_ppm] [dict get $down drift_ppm] 1e-6]
} -match glob -result {1 * *}

test field-stub-offset {an input offset of 20 mV leaves the sensitivity as it is, because the two fields cancel it} -body {
    set plain [decks::figures [field_stub plain field.sp {IQ 10u LAW 0 SHIFT 10 OFFSET 0 GAIN 1e6}]]
    set offset [decks::figures [field_stub offset field.sp {IQ 10u LAW 0 SHIFT 10 OFFSET 0.02 GAIN 1e6}]]
    decks::agree "sensitivity" 1 [expr {[dict get $offset field_mv_per_t] / [dict get $plain field_mv_per_t]}] 1e-6
    expr {1}
} -result 1

test field-stub-none {a core with no field response voids the run} -body {
    field_stub none field.sp {IQ 10u LAW 0 SHIFT 0 OFFSET 0 GAIN 1e6}
} -returnCodes error -match glob -result {*no field response*}

test field-stub-no-core {a magamp_top without the core's X and Y voids the run} -body {
    global field_scratch
    set work [file join $field_scratch no_core]
    file mkdir $work
    set stub [file join $work flat.spice]
    set channel [open $stub w]
    puts $channel ".subckt magamp_top VDD VSS VSSQ INP INN OUT\nRq VSSQ VSS 1k\nEgain OUT VSS INP INN 1e4\n.ends"
    close $channel
    decks::execute $work [file join $::root benches field.sp] [list ".param vdd=1.8" ".include $stub"]
} -returnCodes error -match glob -result {decks: field.sp*}

# OFFSET BENCH ON THE STAND-IN

test offset-stub-signs {an offset of +2 mV and one of -3 mV in series with INP read as such within 1 uV} -body {
    set plus [decks::figures [field_stub plus offset.sp {IQ 10u LAW 0 SHIFT 0 OFFSET 2e-3 GAIN 1e6}] {vos_mv}]
    set minus [decks::figures [field_stub minus offset.sp {IQ 10u LAW 0 SHIFT 0 OFFSET -3e-3 GAIN 1e6}] {vos_mv}]
    list [decks::agree "+2 mV" [dict get $plus vos_mv] 2.0 1e-3] [decks::agree "-3 mV" [dict get $minus vos_mv] -3.0 1e-3]
} -match glob -result {* *}

test offset-stub-dead {an amplifier whose output is stuck at VSS voids the run} -body {
    global field_scratch
    set work [file join $field_scratch dead_offset]
    file mkdir $work
    set stub [file join $work dead.spice]
    set channel [open $stub w]
    puts $channel ".subckt magamp_top VDD VSS VSSQ INP INN OUT\nRout OUT VSS 1\n.ends"
    close $channel
    decks::execute $work [file join $::root benches offset.sp] [list ".param vdd=1.8" ".include $stub"]
} -returnCodes error -match glob -result {*loop does not hold*}

test offset-stub-gain-limit {an open-loop gain of 105 (closed-loop 9.96) voids the run, one of 115 (10.04) passes} -body {
    set low [catch {field_stub low_gain offset.sp {IQ 10u LAW 0 SHIFT 0 OFFSET 0 GAIN 105}} message]
    set high [decks::figures [field_stub high_gain offset.sp {IQ 10u LAW 0 SHIFT 0 OFFSET 0 GAIN 115}] {closed_gain}]
    list $low [string match {*loop does not hold*} $message] \
        [decks::agree "closed-loop gain" [dict get $high closed_gain] [expr {11.0 / (1 + 11.0 / 115)}] 1e-3]
} -match glob -result {1 1 *}

# MAGAMP_TOP AT TT AGAINST THE HAND ANALYSIS

test field-tt-hand {at tt the output's sensitivity at 27 C has the hand analysis's sign and lies within 5 % of 11 Vosm} -body {
    global root field_scratch
    set kit [hand::read_kit [file join $root analysis kit.txt] [kit::corners [file join $root signoff magamp.limits.toml]]]
    set hand [expr {11e3 * [hand::sensitivity $kit tt 27]}]
    set result [decks::figures [decks::run [file join $field_scratch tt_field] [file join $root benches field.sp] [decks::corner tt]] {field_mv_per_t}]
    set simulated [dict get $result field_mv_per_t]
    list [expr {$simulated * $hand > 0}] [decks::agree "sensitivity at tt" 1 [expr {$simulated / $hand}] 0.05]
} -match glob -result {1 *}

cleanupTests
