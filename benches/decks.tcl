# Runs a bench deck of magamp_top on the schematic at one locked corner, as
# signoff would, for the second simulations that the benches are held
# against: tclsh benches/decks.tcl WORK DECK ?CORNER? prints every figure.

namespace eval decks {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}
source [file join $decks::root analysis kit_fit.tcl]
source [file join $decks::here bias_loop.tcl]

# The locked corner of that name, as a dict
proc decks::corner {name} {
    variable root
    foreach corner [kit::corners [file join $root signoff magamp.limits.toml]] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "decks: no corner named '$name'"
}

# The deck's title, then the given lines, then the rest of the deck, written
# into WORK
proc decks::write {work deck lines} {
    file mkdir $work
    set body [split [pelgrom::slurp $deck] \n]
    set path [file join $work [file tail $deck]]
    set channel [open $path w]
    puts $channel [join [concat [lrange $body 0 0] $lines [lrange $body 1 end]] \n]
    close $channel
    return $path
}

# The corner's models, temperature and supply, and the cells of the block
# netlists, as include lines
proc decks::schematic {work corner} {
    lassign [loop::schematic $work $corner] header cells
    return [list ".include $header" ".include $cells"]
}

# ngspice's output of a deck with the given lines, run in WORK; a run that
# fails or prints an error line fails
proc decks::execute {work deck lines} {
    set path [write $work $deck $lines]
    set log [file rootname $path].log
    set failed [catch {exec sh -c "cd '$work' && exec timeout 900 ngspice -b '$path'" > $log 2>@1} message]
    set text [expr {[file exists $log] ? [pelgrom::slurp $log] : ""}]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\y|fatal|failed|out of interval} $line]} {
            error "decks: [file tail $deck]: ngspice: [string trim $line]"
        }
    }
    if {$failed} {
        error "decks: ngspice failed on [file tail $deck] ($message); see $log"
    }
    return $text
}

# A deck on the schematic at one locked corner
proc decks::run {work deck corner} {
    return [execute $work $deck [schematic $work $corner]]
}

# Every "name = number" line of a log, as a dict; a name printed twice or a
# value that is no number fails, and so does a wanted name that is missing
proc decks::figures {log {wanted {}}} {
    set result [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line - name value]} {
            continue
        }
        if {![pelgrom::is_number $value]} {
            error "decks: $name is not a number: $value"
        }
        if {[dict exists $result $name]} {
            error "decks: $name printed twice"
        }
        dict set result $name $value
    }
    foreach name $wanted {
        if {![dict exists $result $name]} {
            error "decks: ngspice printed no $name"
        }
    }
    return $result
}

# Two figures agree when they differ by at most TOLERANCE; the difference is
# returned, and an error names both
proc decks::agree {what first second tolerance} {
    foreach value [list $first $second $tolerance] {
        if {![pelgrom::is_number $value]} {
            error "decks: $what: '$value' is not a number"
        }
    }
    set difference [expr {abs($first - $second)}]
    if {$difference > $tolerance} {
        error "decks: $what: $first and $second differ by [format %.4g $difference], more than $tolerance"
    }
    return $difference
}

# RMS over LOW to HIGH of a density in V/sqrt(Hz), from lines of frequency
# and density in rising frequency. Between two points the power goes as a
# power of the frequency, and is integrated as such.
proc decks::band_rms {text low high} {
    set points {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![pelgrom::is_number [lindex $words 0]] || ![pelgrom::is_number [lindex $words 1]]} {
            error "decks: density line $number is not a frequency and a density: '[string trim $line]'"
        }
        lassign $words frequency density
        if {$frequency <= 0 || $density <= 0} {
            error "decks: density line $number is not positive: '[string trim $line]'"
        }
        if {[llength $points] && $frequency <= [lindex $points end-1]} {
            error "decks: density line $number does not rise in frequency"
        }
        lappend points $frequency $density
    }
    if {[llength $points] < 4} {
        error "decks: the density has fewer than two points"
    }
    if {$low >= $high || $low < [lindex $points 0] * (1 - 1e-9) || $high > [lindex $points end-1] * (1 + 1e-9)} {
        error "decks: the band $low to $high Hz is not within the density's [lindex $points 0] to [lindex $points end-1] Hz"
    }

    set power 0.0
    foreach {f1 d1} [lrange $points 0 end-2] {f2 d2} [lrange $points 2 end] {
        set from [expr {max($f1, $low)}]
        set to [expr {min($f2, $high)}]
        if {$to <= $from} {
            continue
        }
        set s1 [expr {$d1 ** 2}]
        set slope [expr {log($d2 ** 2 / $s1) / log(double($f2) / $f1)}]
        if {abs($slope + 1) < 1e-9} {
            set power [expr {$power + $s1 * $f1 * log(double($to) / $from)}]
        } else {
            set power [expr {$power + $s1 * $f1 / ($slope + 1) \
                * ((double($to) / $f1) ** ($slope + 1) - (double($from) / $f1) ** ($slope + 1))}]
        }
    }
    return [expr {sqrt($power)}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh benches/decks.tcl WORK DECK ?CORNER?"
        exit 2
    }
    lassign $argv work deck corner
    if {$corner eq ""} {
        set corner tt
    }
    if {[catch {
        dict for {name value} [decks::figures [decks::run [file normalize $work] [file normalize $deck] [decks::corner $corner]]] {
            puts "$name = $value"
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
