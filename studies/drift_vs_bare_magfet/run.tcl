namespace eval drift_study {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable work [file join $root build studies drift_vs_bare_magfet]
    variable agreement 1.0     ;# ppm/C, box from the rows against the deck's own
}
source [file join $drift_study::root studies fit.tcl]

# BARE FIELD MODEL

proc drift_study::bare_reading {log} {
    variable agreement
    set rows [study::rows $log FIELD 2]
    set figures [study::figures $log {bare_a_per_t + drift_ppm +}]
    if {[llength $rows] != 86} {
        error "drift_study: ngspice printed [llength $rows] FIELD rows, not one a degree from 0 to 85 C"
    }
    set box [study::box [study::column $rows 0] [study::column $rows 1]]
    decks::agree "box of the bare model" $box [dict get $figures drift_ppm] $agreement
    return [dict create box $box a_per_t [dict get $figures bare_a_per_t]]
}

proc drift_study::bare {folder} {
    variable here
    return [bare_reading [decks::execute $folder [file join $here bare.sp] {}]]
}

# AMPLIFIER AT A CORNER

proc drift_study::bench_reading {log} {
    return [study::figures $log {field_mv_per_t - drift_ppm + iq_ua +}]
}

proc drift_study::bench {folder deck corner} {
    return [bench_reading [decks::run $folder $deck $corner]]
}

# RUN

proc drift_study::main {} {
    variable work
    variable root
    file delete -force $work
    set predictions [study::predictions]
    set bare [bare [file join $work bare]]
    set bare_box [dict get $bare box]
    set fixed_deck [study::fixed_bias [file join $work fixed_field.sp]]
    set compensated_deck [file join $root benches field.sp]

    puts [format "bare field model: box %.1f ppm/C, hand %.1f ppm/C, %.5g A/T into Y at 27 C" \
        $bare_box [lindex [dict get $predictions bare any] 2] [dict get $bare a_per_t]]
    puts [format "%-8s %-12s %-10s %-10s %-12s %-14s %-10s %-12s %-14s" corner "fixed" "hand" \
        "fixed/bare" "Iq (uA)" "compensated" "hand" "Iq (uA)" "S (mV/T)"]
    foreach corner [study::corners] {
        set name [dict get $corner name]
        set fixed [bench [file join $work fixed_$name] $fixed_deck $corner]
        set compensated [bench [file join $work compensated_$name] $compensated_deck $corner]
        puts [format "%-8s %-12.0f %-10.0f %-10.3f %-12.4g %-14.0f %-10.0f %-12.4g %-14.4g" $name \
            [dict get $fixed drift_ppm] [lindex [dict get $predictions fixed_kit $name] 2] \
            [expr {[dict get $fixed drift_ppm] / $bare_box}] [dict get $fixed iq_ua] \
            [dict get $compensated drift_ppm] [lindex [dict get $predictions compensated_kit $name] 2] \
            [dict get $compensated iq_ua] [dict get $compensated field_mv_per_t]]
    }
    puts [format "paper: fixed over bare %.3f by the box (%.0f over %.0f ppm/C), 0.5 by the slope at 300 K" \
        [expr {[lindex [dict get $predictions fixed_paper any] 2] / [lindex [dict get $predictions bare any] 2]}] \
        [lindex [dict get $predictions fixed_paper any] 2] [lindex [dict get $predictions bare any] 2]]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {drift_study::main} message]} {
        puts stderr $message
        exit 1
    }
}
