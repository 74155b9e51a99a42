namespace eval sensitivity_study {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable work [file join $root build studies sensitivity_vs_bias]
    variable share [expr {20.0 / 32}]   ;# M5's units over the 32 units of the diode
    variable iq_tolerance 0.03          ;# measured Iq against its set value
    variable law_tolerance 0.05         ;# S against 11 theta Iq / gm1
    # Set values of Iq in uA, a third of an octave apart. Below 8/3 uA M7's
    # 3 Iq cannot carry the 8 uA that the feedback network takes at mid-supply,
    # so the loop opens, and the sweep starts at 3.15 uA.
    variable currents {3.15 3.97 5.00 6.30 7.94 10.0 12.6 15.9 20.0}
    # Ranges of the fit, in uA of set Iq: the span asked of the study, and the
    # kit fit's span (the pair at 2.5 to 10 uA a side)
    variable ranges {{3.15 10.0} {5.00 20.0}}
}
source [file join $sensitivity_study::root studies fit.tcl]

# DECK
# The field bench with the fixed_bias fault, its fixed current a parameter.
# A first control block takes the gm of M1 (the pair's A side, four units)
# from the operating point at 27 C and then clears its plot, so the bench's own
# sweep runs as it stands.

proc sensitivity_study::template {path} {
    study::fixed_bias $path
    return [study::write $path [study::current_parameter [pelgrom::slurp $path]]]
}

proc sensitivity_study::gm_block {} {
    set units [lmap unit {xa1 xa2 xa3 xa4} {
        format {@m.xdut.xcore.xpair.%s.x0.msky130_fd_pr__pfet_01v8[gm]} $unit
    }]
    return [list .control "set num_threads=1" op \
        "let pair_gm_us = 1e6 * ([join $units { + }])" \
        "print pair_gm_us" "destroy all" .endc]
}

# ONE POINT

proc sensitivity_study::reading {log} {
    return [study::figures $log {field_mv_per_t - iq_ua + pair_gm_us + drift_ppm +}]
}

# Field sensitivity at the output that the measured gm gives, mV/T
proc sensitivity_study::from_gm {iq_ua gm_us} {
    set gain [expr {1.0 + [lindex $hand::feedback 1] / [lindex $hand::feedback 0]}]
    return [expr {1e3 * $gain * [hand::field_offset [hand::theta 27] 1.0 [expr {$iq_ua * 1e-6}] [expr {$gm_us * 1e-6}]]}]
}

proc sensitivity_study::point {template folder target} {
    variable share
    variable iq_tolerance
    variable law_tolerance
    set ifix [expr {$target / $share}]
    set lines [concat [decks::schematic $folder [decks::corner tt]] \
        [list [format ".param ifix=%.6gu" $ifix]] [gm_block]]
    set figures [reading [decks::execute $folder $template $lines]]
    set iq [dict get $figures iq_ua]
    set sensitivity [dict get $figures field_mv_per_t]
    set expected [from_gm $iq [dict get $figures pair_gm_us]]
    if {abs($iq / $target - 1) > $iq_tolerance} {
        error "sensitivity_study: Iq is $iq uA where $target uA was set"
    }
    if {abs($sensitivity / $expected - 1) > $law_tolerance} {
        error "sensitivity_study: at Iq = $iq uA the output moves [format %.4g $sensitivity] mV/T,\
            where 11 theta Iq / gm1 gives [format %.4g $expected] mV/T; the closed loop does not hold"
    }
    return [dict create target $target ifix $ifix iq $iq sensitivity $sensitivity \
        gm [dict get $figures pair_gm_us] expected $expected drift [dict get $figures drift_ppm]]
}

# FITS

# Exponents of |S| and of |11 theta Iq / gm1| against measured Iq, over the
# points whose set Iq lies in RANGE
proc sensitivity_study::laws {points range} {
    lassign $range low high
    set chosen {}
    foreach point $points {
        set target [dict get $point target]
        if {$target >= $low * (1 - 1e-9) && $target <= $high * (1 + 1e-9)} {
            lappend chosen $point
        }
    }
    set iqs [lmap point $chosen {dict get $point iq}]
    set measured [lindex [study::power $iqs [lmap point $chosen {expr {abs([dict get $point sensitivity])}}]] 0]
    set second [lindex [study::power $iqs [lmap point $chosen {expr {abs([dict get $point expected])}}]] 0]
    return [list [llength $chosen] $measured $second]
}

# RUN

proc sensitivity_study::main {} {
    variable work
    variable currents
    variable ranges
    file delete -force $work
    set template [template [file join $work fixed_field.sp]]
    set points {}
    foreach target $currents {
        lappend points [point $template [file join $work iq_$target] $target]
    }

    puts [format "%-10s %-10s %-10s %-12s %-10s %-22s %-8s %-12s" "Iq set" Ifix Iq "S (mV/T)" \
        "gm1 (uS)" "11 theta Iq/gm1" ratio "drift (ppm/C)"]
    foreach point $points {
        dict with point {
            puts [format "%-10s %-10.4g %-10.4g %-12.5g %-10.4g %-22.5g %-8.4f %-12.0f" $target $ifix $iq \
                $sensitivity $gm $expected [expr {$sensitivity / $expected}] $drift]
        }
    }
    set law [lindex [dict get [study::predictions] sensitivity_law tt] 0]
    foreach range $ranges {
        lassign [laws $points $range] count measured second
        puts [format "exponent of |S| over Iq %s to %s uA (%d points): %.3f; of 11 theta Iq / gm1: %.3f" \
            {*}$range $count $measured $second]
    }
    puts [format "hand analysis, kit at tt: Iq^%.3f; paper: Iq^0.5" $law]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sensitivity_study::main} message]} {
        puts stderr $message
        exit 1
    }
}
