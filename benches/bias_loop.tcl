# Generator loop gain: cuts MN's gate off OP1's output in the netlist under
# test and runs benches/bias_loop.sp on the cut copy. signoff runs it as a
# command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR); with
# --corners FOLDER it runs the five corners on the schematic itself and
# holds the margins to 45 degrees and 10 dB.

namespace eval loop {
    variable here [file dirname [file normalize [info script]]]
    variable bias magamp_bias
    variable top magamp_top
    variable figures {phase_margin_deg gain_margin_db}
    variable limits {phase_margin_deg 45 gain_margin_db 10}
}
source [file join $loop::here tiles pelgrom.tcl]

proc loop::words {line} {
    return [regexp -all -inline {\S+} $line]
}

# Lines of one subcircuit, .subckt to .ends, and their first and last index
proc loop::block {lines name} {
    set first -1
    set index 0
    foreach line $lines {
        set words [words $line]
        set keyword [string tolower [lindex $words 0]]
        if {$first < 0 && $keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set first $index
        } elseif {$first >= 0 && $keyword eq ".ends"} {
            return [list $first $index]
        }
        incr index
    }
    if {$first < 0} {
        error "bias_loop: the netlist holds no .subckt $name"
    }
    error "bias_loop: .subckt $name has no .ends"
}

# Index of the one instance line of a subcircuit body that the test accepts,
# given its words
proc loop::instance {body test what} {
    set found {}
    set index 0
    foreach line $body {
        set words [words $line]
        if {[string match -nocase x* [lindex $words 0]] && [apply $test $words]} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] != 1} {
        error "bias_loop: [lindex [words [lindex $body 0]] 1] has [llength $found] $what, not one"
    }
    return [lindex $found 0]
}

# The body renamed NAME_loop, with O1 and O1_LOOP added to its pins
proc loop::renamed {body name} {
    set header [words [lindex $body 0]]
    lset body 0 [join [list .subckt ${name}_loop {*}[lrange $header 2 end] O1 O1_LOOP]]
    lset body end ".ends ${name}_loop"
    return $body
}

# The one instance with its first node on VBP and its second on O1 (MN:
# drain on vbp, gate on OP1's output) gets its gate on O1_LOOP, and both
# nets become pins of the copy.
proc loop::cut {text} {
    variable bias
    variable top
    set lines [split $text \n]
    lassign [block $lines $bias] first last
    set body [lrange $lines $first $last]
    set index [instance $body {{words} {
        expr {[llength $words] >= 4 && [string equal -nocase [lindex $words 1] VBP]
            && [string equal -nocase [lindex $words 2] O1]}
    }} "instances with drain on VBP and gate on O1"]
    lset body $index [join [lreplace [words [lindex $body $index]] 2 2 O1_LOOP]]
    set body [renamed $body $bias]

    lassign [block $lines $top] first last
    set wrapper [lrange $lines $first $last]
    set index [instance $wrapper [list {words} "string equal -nocase \[lindex \$words end\] $bias"] \
        "instances of $bias"]
    set words [words [lindex $wrapper $index]]
    lset wrapper $index [join [list {*}[lrange $words 0 end-1] O1 O1_LOOP ${bias}_loop]]
    set wrapper [renamed $wrapper $top]

    return [join [concat $body [list ""] $wrapper] \n]
}

# Figures from the ngspice log; a missing, repeated or garbled one, an error
# line or a loop that is positive at DC fails
proc loop::figures {log} {
    variable figures
    set result [dict create]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\y|fatal|failed|out of interval} $line]} {
            error "bias_loop: ngspice: [string trim $line]"
        }
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line - name value]} {
            if {$name in [concat $figures dc_loop_db dc_loop_deg]} {
                if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                    error "bias_loop: $name is not a number: $value"
                }
                if {[dict exists $result $name]} {
                    error "bias_loop: $name printed twice"
                }
                dict set result $name $value
            }
        }
    }
    foreach name [concat $figures dc_loop_db dc_loop_deg] {
        if {![dict exists $result $name]} {
            error "bias_loop: ngspice printed no $name"
        }
    }
    if {abs([dict get $result dc_loop_deg]) > 90} {
        error "bias_loop: the loop is positive at DC (phase [dict get $result dc_loop_deg] deg)"
    }
    if {[dict get $result dc_loop_db] <= 0} {
        error "bias_loop: the DC loop gain is [dict get $result dc_loop_db] dB, so it never crosses unity"
    }
    return $result
}

# One run: cut the netlist, write the deck, run ngspice, read the margins
proc loop::run {work header netlist} {
    variable here
    file mkdir $work
    set cut [file join $work bias_loop_cut.spice]
    set channel [open $cut w]
    puts $channel [cut [pelgrom::slurp $netlist]]
    close $channel

    set lines [split [pelgrom::slurp [file join $here bias_loop.sp]] \n]
    set deck [file join $work bias_loop_run.sp]
    set channel [open $deck w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel ".include $cut"
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel

    set log [file join $work bias_loop_run.log]
    if {[catch {exec timeout 600 ngspice -b $deck > $log 2>@1} message]} {
        error "bias_loop: ngspice failed ($message); see $log"
    }
    return [figures [pelgrom::slurp $log]]
}

# signoff's command bench: one corner, figures printed for signoff to judge
proc loop::bench {} {
    variable figures
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "bias_loop: $name is not set"
        }
    }
    set result [run $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    foreach name $figures {
        puts "$name = [dict get $result $name]"
    }
}

# CORNERS
# The least margin of each kind over the corners, as {value corner}
proc loop::worst {results} {
    variable figures
    variable limits
    set worst [dict create]
    dict for {corner result} $results {
        foreach name $figures {
            set value [dict get $result $name]
            if {![dict exists $worst $name] || $value < [lindex [dict get $worst $name] 0]} {
                dict set worst $name [list $value $corner]
            }
        }
    }
    set problems {}
    foreach name $figures {
        if {![dict exists $worst $name]} {
            error "bias_loop: no corner gave $name"
        }
        lassign [dict get $worst $name] value corner
        if {$value < [dict get $limits $name]} {
            lappend problems "$name $value at $corner is under [dict get $limits $name]"
        }
    }
    return [list $worst $problems]
}

# Cells for a run outside signoff: the tile library and the block netlists
# without their include lines
proc loop::cells {root path} {
    set text [pelgrom::slurp [file join $root build spice magamp_tiles.spice]]
    foreach block {magamp_bias magamp_core magamp_top} {
        foreach line [split [pelgrom::slurp [file join $root design $block.spice]] \n] {
            if {![string match -nocase .include* [string trim $line]]} {
                append text $line \n
            }
        }
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The corner's models, temperature and supply, and the cells, written into
# WORK as header.spice and cells.spice; kit_fit.tcl must be loaded
proc loop::schematic {work corner} {
    variable here
    file mkdir $work
    set header [file join $work header.spice]
    set channel [open $header w]
    puts $channel [join [kit::header [pelgrom::kit_dir] $corner] \n]
    puts $channel ".temp [dict get $corner temp]"
    puts $channel ".param vdd=[dict get $corner vdd]"
    close $channel
    set netlist [file join $work cells.spice]
    cells [file dirname $here] $netlist
    return [list $header $netlist]
}

proc loop::corners {work} {
    variable here
    variable figures
    set root [file dirname $here]
    uplevel #0 [list source [file join $root analysis kit_fit.tcl]]

    set results [dict create]
    foreach corner [kit::corners [file join $root signoff magamp.limits.toml]] {
        set name [dict get $corner name]
        set folder [file join $work $name]
        lassign [schematic $folder $corner] header netlist
        dict set results $name [run $folder $header $netlist]
        puts [format "%-8s phase margin %6.1f deg, gain margin %5.1f dB" $name \
            [dict get $results $name phase_margin_deg] [dict get $results $name gain_margin_db]]
    }
    lassign [worst $results] worst problems
    foreach problem $problems {
        puts "bias_loop: FAILS: $problem"
    }
    if {[llength $problems]} {
        return 1
    }
    puts "bias_loop: least phase margin [lindex [dict get $worst phase_margin_deg] 0] deg at [lindex [dict get $worst phase_margin_deg] 1],\
least gain margin [lindex [dict get $worst gain_margin_db] 0] dB at [lindex [dict get $worst gain_margin_db] 1]"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "--corners"} {
        if {[catch {loop::corners [lindex $argv 1]} status]} {
            puts stderr $status
            exit 1
        }
        exit $status
    }
    if {[catch loop::bench message]} {
        puts stderr $message
        exit 1
    }
}
