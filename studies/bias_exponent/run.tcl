namespace eval bias_study {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable work [file join $root build studies bias_exponent]
    variable diode {@m.xdut.xbias.xgenerator.xa1.x0.msky130_fd_pr__nfet_01v8[id]}   ;# M1b
}
source [file join $bias_study::root studies fit.tcl]

# DECK
# The field bench's closed-loop set-up with its own sweep: no field (Vb stays
# at 0 V), temperature from 85 down to 0 C as the bench steps it, and a row a
# degree with half the quad's current and M1b's drain current.

proc bias_study::sweep {} {
    variable diode
    return [list "set num_threads=1" "save all $diode" "dc temp 85 0 -1" \
        "let celsius = v(celsius)" "let half_iq = i(Vq) / 2" "let m1b = $diode" \
        "let k = 0" "while k < length(half_iq)" \
        "  let row_celsius = celsius\[k\]" "  let row_half_iq = half_iq\[k\]" "  let row_m1b = m1b\[k\]" \
        {  echo "IBIAS $&row_celsius $&row_half_iq $&row_m1b"} \
        "  let k = k + 1" "end"]
}

proc bias_study::template {path} {
    variable root
    return [study::write $path [study::control [pelgrom::slurp [file join $root benches field.sp]] [sweep]]]
}

# ONE CORNER

proc bias_study::reading {log} {
    set rows [study::rows $log IBIAS 3]
    if {[llength $rows] != 86} {
        error "bias_study: ngspice printed [llength $rows] IBIAS rows, not one a degree from 0 to 85 C"
    }
    set celsius [study::column $rows 0]
    set result [dict create \
        half_iq [study::temperature_law $celsius [study::column $rows 1]] \
        m1b [study::temperature_law $celsius [study::column $rows 2]]]
    foreach row $rows {
        dict set result at [expr {round([lindex $row 0])}] [lindex $row 1]
    }
    return $result
}

proc bias_study::corner {template folder corner} {
    set lines [concat [decks::schematic $folder $corner] [list "Bcelsius celsius 0 V = temper"]]
    return [reading [decks::execute $folder $template $lines]]
}

# RUN

proc bias_study::main {} {
    variable work
    file delete -force $work
    set template [template [file join $work ibias.sp]]
    set kit [study::kit]
    set predictions [study::predictions]
    puts [format "%-8s %-10s %-10s %-8s %-10s %-10s %-16s %-12s" corner "Ibias (uA)" hand "at (C)" \
        "Iq / 2" M1b "generator solve" "Equation 3"]
    foreach corner [study::corners] {
        set name [dict get $corner name]
        set temperature [dict get $corner temp]
        set result [corner $template [file join $work $name] $corner]
        if {![dict exists $result at $temperature]} {
            error "bias_study: no IBIAS row at $temperature C"
        }
        puts [format "%-8s %-10.4f %-10.4f %-8s %-10.3f %-10.3f %-16.3f %-12.3f" $name \
            [expr {1e6 * [dict get $result at $temperature]}] [expr {1e6 * [hand::bias $kit $name $temperature]}] \
            $temperature [dict get $result half_iq] [dict get $result m1b] \
            [lindex [dict get $predictions generator_kit $name] 0] [lindex [dict get $predictions equation3_kit $name] 0]]
    }
    puts "paper: T^1.5"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bias_study::main} message]} {
        puts stderr $message
        exit 1
    }
}
