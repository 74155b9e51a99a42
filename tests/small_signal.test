package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches decks.tcl]
set signal_cases [file join $root tests cases benches]
set signal_scratch [tcltest::temporaryDirectory]
file mkdir $signal_scratch

# Bench on the stand-in amplifier at 1.8 V, 27 C, with the given values
proc stub_run {name bench values} {
    global root signal_cases signal_scratch
    set work [file join $signal_scratch $name]
    file mkdir $work
    set stub [file join $work amp_stub.spice]
    set channel [open $stub w]
    puts -nonewline $channel [string map $values [pelgrom::slurp [file join $signal_cases amp_stub.spice]]]
    close $channel
    return [decks::execute $work [file join $root benches $bench] [list ".param vdd=1.8" ".include $stub"]]
}

# Phase margin of the loop K / ((1 + jf/f1)(1 + jf/f2))
proc two_pole_margin {gain first second} {
    set low 1.0
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {$gain / hypot(1, $middle / $first) / hypot(1, $middle / $second) > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {180 - (atan($low / $first) + atan($low / $second)) * 180 / acos(-1)}]
}

# poles at 100 Hz and 200 kHz
set stub_values {GAIN 1e4 SUPPLY 1e-3 NOISE 10k FIRST 1.59155u SECOND 795.775p}

# the stand-in's gain into R1 + R2 through its 10 Ohm output
set stub_gain [expr {1e4 * 110e3 / (110e3 + 10)}]

# 4 k T R at 300.15 K
proc thermal {ohms} {
    return [expr {4 * 1.380649e-23 * 300.15 * $ohms}]
}

# FIGURES AND AGREEMENT

test decks-figures {a log's figures are read by name} -body {
    decks::figures "Circuit: x\nvn_uvrms = 3.798e+01\nNote: done\nugf_hz = 5.9e+06\n" {vn_uvrms ugf_hz}
} -result {vn_uvrms 3.798e+01 ugf_hz 5.9e+06}

test decks-figures-missing {a wanted figure that the log lacks fails} -body {
    decks::figures "vn_uvrms = 3.798e+01\n" {vn_uvrms vn_1k_uvrms}
} -returnCodes error -result {decks: ngspice printed no vn_1k_uvrms}

test decks-figures-garbled {a figure that is no number fails, as nan or a word} -body {
    list [catch {decks::figures "psrr_1k_db = nan\n"} first] $first \
        [catch {decks::figures "psrr_1k_db = 1.2e+02dB\n"} second] $second
} -result {1 {decks: psrr_1k_db is not a number: nan} 1 {decks: psrr_1k_db is not a number: 1.2e+02dB}}

test decks-figures-twice {a figure printed twice fails} -body {
    decks::figures "dc_gain_db = 7.3e+01\ndc_gain_db = 7.4e+01\n"
} -returnCodes error -result {decks: dc_gain_db printed twice}

test decks-agree-limit {1.01 dB apart fails a 1 dB tolerance in either order, 0.99 dB passes} -body {
    list [catch {decks::agree gain 73.00 74.01 1}] [catch {decks::agree gain 74.01 73.00 1}] \
        [format %.2f [decks::agree gain 73.00 73.99 1]] [format %.2f [decks::agree gain 73.99 73.00 1]]
} -result {1 1 0.99 0.99}

test decks-agree-garbled {a figure that is no number fails} -body {
    decks::agree gain 73.0 {} 1
} -returnCodes error -result {decks: gain: '' is not a number}

test decks-corner-unknown {a corner that the limits do not name fails} -body {
    decks::corner nokit_tt
} -returnCodes error -result {decks: no corner named 'nokit_tt'}

# HAND INTEGRATION

test band-white {a white density of 10 nV/sqrt(Hz) gives 10 nV times the root of the bandwidth} -body {
    set text "1 1e-8\n10 1e-8\n1000 1e-8\n100000 1e-8\n"
    list [format %.6g [decks::band_rms $text 1 1e5]] [format %.6g [expr {1e-8 * sqrt(1e5 - 1)}]] \
        [format %.6g [decks::band_rms $text 1e3 1e5]] [format %.6g [expr {1e-8 * sqrt(99e3)}]]
} -result {3.16226e-06 3.16226e-06 3.14643e-06 3.14643e-06}

test band-flicker {a density of 1 uV/sqrt(Hz) at 1 Hz falling as 1/f in power gives 1 uV times the root of ln(1e5)} -body {
    set text "1 1e-6\n100 1e-7\n100000 [expr {1e-6 / sqrt(1e5)}]\n"
    list [format %.6g [decks::band_rms $text 1 1e5]] [format %.6g [expr {1e-6 * sqrt(log(1e5))}]] \
        [format %.6g [decks::band_rms $text 10 1e3]] [format %.6g [expr {1e-6 * sqrt(log(100))}]]
} -result {3.39307e-06 3.39307e-06 2.14597e-06 2.14597e-06}

test band-outside {a band beyond the density's frequencies fails at either end} -body {
    set text "1 1e-8\n100000 1e-8\n"
    list [catch {decks::band_rms $text 0.5 1e5} first] $first [catch {decks::band_rms $text 1 2e5}]
} -result {1 {decks: the band 0.5 to 1e5 Hz is not within the density's 1 to 100000 Hz} 1}

test band-garbled {a garbled, falling, negative or single-point density fails} -body {
    list [catch {decks::band_rms "1 1e-8\n10 nan\n" 1 10} first] $first \
        [catch {decks::band_rms "1 1e-8\n10 1e-8\n5 1e-8\n" 1 5} second] $second \
        [catch {decks::band_rms "1 1e-8\n10 -1e-8\n" 1 10}] \
        [catch {decks::band_rms "1 1e-8\n" 1 1} third] $third
} -result {1 {decks: density line 2 is not a frequency and a density: '10 nan'} 1 {decks: density line 3 does not rise in frequency} 1 1 {decks: the density has fewer than two points}}

# BENCHES ON A KNOWN AMPLIFIER

test loopgain-known {on a two-pole amplifier of 80 dB into R1 + R2, the probe gives its gain within 0.01 dB and the analytic margin within 0.2 degree} -body {
    global stub_values stub_gain
    set result [decks::figures [stub_run known_loop loopgain.sp $stub_values] {dc_gain_db phase_margin_deg}]
    set margin [two_pole_margin [expr {$stub_gain / 11}] 100 200e3]
    list [expr {abs([dict get $result dc_gain_db] - 20 * log10($stub_gain)) < 0.01}] \
        [expr {abs([dict get $result phase_margin_deg] - $margin) < 0.2}] [format %.1f $margin]
} -result {1 1 67.3}

test loopgain-positive {an amplifier with its inputs swapped is refused as a loop positive at DC} -body {
    global stub_values
    stub_run positive_loop loopgain.sp [dict replace $stub_values GAIN -1e4]
} -returnCodes error -match glob -result {decks: loopgain.sp: ngspice: Error: the loop is positive at DC*}

test loopgain-phase-limit {a loop 90.6 degrees from zero at 1 Hz (poles at 0.01 and 50 Hz) is refused, one 89.7 degrees away (0.01 and 200 Hz) passes} -body {
    global stub_values
    set past [dict replace $stub_values FIRST 15.9155m SECOND 3.18310u]
    set within [dict replace $stub_values FIRST 15.9155m SECOND 795.775n]
    list [catch {stub_run past_phase loopgain.sp $past} message] [string match {*the loop is positive at DC (phase -90.5*} $message] \
        [format %.1f [dict get [decks::figures [stub_run within_phase loopgain.sp $within] {dc_loop_deg}] dc_loop_deg]]
} -result {1 1 -89.7}

test decks-missing-deck {a deck that is not there fails} -body {
    global signal_scratch
    decks::execute [file join $signal_scratch missing] [file join $signal_scratch missing nokit.sp] {}
} -returnCodes error -match glob -result {pelgrom: cannot read *nokit.sp}

# ngspice integrates the input-referred noise from the output noise and the
# gain point by point, which reads 0.7 % high for this white source when the
# closed loop's corner lies near 100 kHz (GAIN 1e4). The amplifier's corner
# lies near 1 MHz. With GAIN 1e6 it lies far above the band.
test noise-known {10 kOhm in series with INP gives its thermal noise over both bands within 0.5 %} -body {
    global stub_values
    set result [decks::figures [stub_run known_noise noise.sp [dict replace $stub_values GAIN 1e6]] {vn_uvrms vn_1k_uvrms density_1khz_nv}]
    set white [thermal 10e3]
    list [expr {abs([dict get $result vn_uvrms] / (1e6 * sqrt($white * (1e5 - 1))) - 1) < 0.005}] \
        [expr {abs([dict get $result vn_1k_uvrms] / (1e6 * sqrt($white * 99e3)) - 1) < 0.005}] \
        [expr {abs([dict get $result density_1khz_nv] / (1e9 * sqrt($white)) - 1) < 0.005}]
} -result {1 1 1}

test psrr-known {a coupling of 1e-3 from VDD after both poles gives the gain at 1 kHz over 1e-3 within 0.05 dB} -body {
    global stub_values stub_gain
    set result [decks::figures [stub_run known_psrr psrr.sp $stub_values] {psrr_1k_db}]
    set gain [expr {$stub_gain / hypot(1, 1e3 / 100.0) / hypot(1, 1e3 / 200e3)}]
    list [expr {abs([dict get $result psrr_1k_db] - 20 * log10($gain / 1e-3)) < 0.05}] \
        [format %.1f [expr {20 * log10($gain / 1e-3)}]]
} -result {1 120.0}

test psrr-known-sense {a coupling ten times stronger reads 20 dB less} -body {
    global stub_values
    set weak [dict get [decks::figures [stub_run weak_psrr psrr.sp $stub_values] {psrr_1k_db}] psrr_1k_db]
    set strong [dict get [decks::figures [stub_run strong_psrr psrr.sp [dict replace $stub_values SUPPLY 1e-2]] {psrr_1k_db}] psrr_1k_db]
    expr {abs($weak - $strong - 20) < 0.05}
} -result 1

# SECOND SIMULATIONS OF MAGAMP_TOP AT TT

set tt [decks::corner tt]

test loopgain-open-loop {at tt, the probe's DC gain lies within 1 dB of the open-loop gain with the DC point held by 1 GH} -body {
    global root signal_scratch tt signal_cases
    set probe [decks::figures [decks::run [file join $signal_scratch tt_loopgain] [file join $root benches loopgain.sp] $tt] {dc_gain_db}]
    set open [decks::figures [decks::run [file join $signal_scratch tt_open] [file join $signal_cases openloop.sp] $tt] {open_gain_db}]
    decks::agree "DC gain" [dict get $probe dc_gain_db] [dict get $open open_gain_db] 1.0
    expr {[dict get $probe dc_gain_db] > 60}
} -result 1

test loopgain-voltage {at tt, the probe's phase margin lies within 3 degrees of voltage injection alone between OUT and R2} -body {
    global root signal_scratch tt signal_cases
    set probe [decks::figures [decks::run [file join $signal_scratch tt_margin] [file join $root benches loopgain.sp] $tt] {phase_margin_deg}]
    set voltage [decks::figures [decks::run [file join $signal_scratch tt_voltage] [file join $signal_cases loopgain_voltage.sp] $tt] {voltage_margin_deg}]
    decks::agree "phase margin" [dict get $probe phase_margin_deg] [dict get $voltage voltage_margin_deg] 3.0
    expr {[dict get $probe phase_margin_deg] > 0}
} -result 1

test noise-hand-integral {at tt, both bands lie within 1 % of the written density integrated by hand} -body {
    global root signal_scratch tt
    set work [file join $signal_scratch tt_noise]
    set result [decks::figures [decks::run $work [file join $root benches noise.sp] $tt] {vn_uvrms vn_1k_uvrms}]
    set density [pelgrom::slurp [file join $work noise_density.txt]]
    decks::agree "noise, 1 Hz to 100 kHz" 1 [expr {1e6 * [decks::band_rms $density 1 1e5] / [dict get $result vn_uvrms]}] 0.01
    decks::agree "noise, 1 kHz to 100 kHz" 1 [expr {1e6 * [decks::band_rms $density 1e3 1e5] / [dict get $result vn_1k_uvrms]}] 0.01
    expr {[dict get $result vn_uvrms] > [dict get $result vn_1k_uvrms]}
} -result 1

test psrr-ripple {at tt, a 1 mV, 1 kHz supply ripple moves OUT by the amount that psrr_1k_db gives, within 3 %} -body {
    global root signal_scratch tt signal_cases
    set result [decks::figures [decks::run [file join $signal_scratch tt_psrr] [file join $root benches psrr.sp] $tt] {psrr_1k_db closed_gain_1k_db}]
    set ripple [decks::figures [decks::run [file join $signal_scratch tt_ripple] [file join $signal_cases psrr_ripple.sp] $tt] {ripple_out_uv}]
    set predicted [expr {1e3 * 10 ** (([dict get $result closed_gain_1k_db] - [dict get $result psrr_1k_db]) / 20)}]
    decks::agree "ripple at OUT" 1 [expr {[dict get $ripple ripple_out_uv] / $predicted}] 0.03
    expr {$predicted > 0}
} -result 1

cleanupTests
