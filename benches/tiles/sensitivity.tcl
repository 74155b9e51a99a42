source [file join [file dirname [file normalize [info script]]] pelgrom.tcl]

namespace eval sensitivity {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable offset 1e-3                ;# gate offset of a shifted unit, V
    variable tolerance 0.02             ;# measured change over predicted, either way
    variable vdd 1.8
    variable benches {
        pair   {deck pair.sp   cell abba_pfet_8     figure vos_mv}
        mirror {deck mirror.sp cell mirror_nfet_4_4 figure error_pct current 10e-6}
    }
    variable gm_cache {}
}

# NETLISTS

# Instances of CELL's own subcircuit in a built netlist: a dict of
# {group {names} gates {name index}} where the index is the gate node of the
# instance, found through the port G of its leaf.
proc sensitivity::read_cell {path cell} {
    set statements [pelgrom::statements [pelgrom::slurp $path]]
    set leaves {}
    set body {}
    set inside ""
    foreach statement $statements {
        set words [regexp -all -inline {\S+} $statement]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$inside ne ""} {
                error "sensitivity: $path nests a subcircuit in $inside"
            }
            set inside [lindex $words 1]
            dict set leaves $inside [lrange $words 2 end]
        } elseif {$keyword eq ".ends"} {
            if {$inside eq ""} {
                error "sensitivity: $path has a stray .ends"
            }
            set inside ""
        } elseif {$inside eq $cell} {
            lappend body $words
        }
    }
    if {$inside ne ""} {
        error "sensitivity: subcircuit $inside in $path has no .ends"
    }
    if {![dict exists $leaves $cell]} {
        error "sensitivity: $path has no subcircuit $cell"
    }

    set groups {}
    set gates {}
    foreach words $body {
        set name [lindex $words 0]
        if {[regexp {^XDUMMY\d+$} $name]} {
            continue
        }
        if {![regexp {^X([A-Z])\d+$} $name -> group]} {
            error "sensitivity: $cell in $path holds '$name', which is no matched unit"
        }
        set leaf [lindex $words end]
        if {![dict exists $leaves $leaf]} {
            error "sensitivity: $name of $cell is a $leaf, which $path does not define"
        }
        set ports [dict get $leaves $leaf]
        set index [lsearch -exact $ports G]
        if {$index < 0 || [llength $words] != [llength $ports] + 2} {
            error "sensitivity: $name of $cell does not fit the ports of $leaf"
        }
        dict lappend groups $group $name
        dict set gates $name [expr {$index + 1}]
    }
    foreach group {A B} {
        if {![dict exists $groups $group]} {
            error "sensitivity: $cell in $path has no $group units"
        }
    }
    return [dict create groups $groups gates $gates]
}

proc sensitivity::count {path cell group} {
    return [llength [dict get [read_cell $path $cell] groups $group]]
}

# Copy of a built netlist in which the gate of every matched unit of CELL is
# fed through a zero-volt source Vshift_<unit>, plus side at the unit
proc sensitivity::shifted_netlist {source cell target} {
    set gates [dict get [read_cell $source $cell] gates]
    set lines {}
    set inside ""
    foreach statement [pelgrom::statements [pelgrom::slurp $source]] {
        set words [regexp -all -inline {\S+} $statement]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [lindex $words 1]
        } elseif {$keyword eq ".ends"} {
            set inside ""
        }
        set name [lindex $words 0]
        if {$inside ne $cell || ![dict exists $gates $name]} {
            lappend lines $statement
            continue
        }
        set index [dict get $gates $name]
        set gate [lindex $words $index]
        lappend lines [join [lreplace $words $index $index shift_$name] " "]
        lappend lines "Vshift_$name shift_$name $gate dc 0"
    }
    file mkdir [file dirname $target]
    set handle [open $target w]
    puts $handle [join $lines \n]
    close $handle
    return [lsort [dict keys $gates]]
}

# DECKS

# Title, netlist lines, control lines and the instance of CELL of a bench deck
proc sensitivity::split_deck {path cell} {
    set lines [split [string trimright [pelgrom::slurp $path] \n] \n]
    set title [lindex $lines 0]
    set netlist {}
    set control {}
    set part netlist
    set blocks 0
    set instances {}
    foreach line [lrange $lines 1 end] {
        set trimmed [string trim $line]
        set keyword [string tolower [lindex [regexp -all -inline {\S+} $trimmed] 0]]
        if {$part eq "control"} {
            if {$keyword eq ".endc"} {
                set part done
            } else {
                lappend control $line
            }
            continue
        }
        switch -- $keyword {
            .control {
                if {[incr blocks] > 1} {
                    error "sensitivity: $path has more than one .control block"
                }
                set part control
            }
            .end {
                set part done
            }
            .lib - .include - .inc - .subckt - .model {
                error "sensitivity: $path brings its own $keyword"
            }
            default {
                if {$part eq "done" && $trimmed ne ""} {
                    error "sensitivity: $path has lines after its .end or .endc"
                }
                if {[regexp -nocase {^x\S*\s.*\s(\S+)$} $trimmed -> subcircuit]
                        && $subcircuit eq $cell} {
                    lappend instances [string tolower [lindex $trimmed 0]]
                }
                lappend netlist $line
            }
        }
    }
    if {$part eq "control"} {
        error "sensitivity: the .control block of $path has no .endc"
    }
    if {$blocks == 0} {
        error "sensitivity: $path has no .control block"
    }
    if {[llength $instances] != 1} {
        error "sensitivity: $path places $cell [llength $instances] times, not once"
    }
    return [dict create title $title netlist $netlist control $control instance [lindex $instances 0]]
}

# One ngspice run of the bench with its control block repeated for every
# variant, a variant being the list of units whose gate is offset
proc sensitivity::simulate {deck netlist cell figure variants work} {
    variable offset
    variable vdd
    set kit [pelgrom::kit_dir]
    set library [file join $kit sky130.lib.spice]
    pelgrom::slurp $library
    set parts [split_deck $deck $cell]
    file mkdir $work
    set shifted [file join $work $cell.spice]
    set units [shifted_netlist $netlist $cell $shifted]
    set instance [dict get $parts instance]

    set lines [list [dict get $parts title] ".lib $library tt" ".temp 27" ".param vdd=$vdd" ".include $shifted"]
    lappend lines {*}[dict get $parts netlist] .control
    foreach {name shifted_units} $variants {
        lappend lines "echo sensitivity variant $name"
        foreach unit $units {
            set value [expr {$unit in $shifted_units ? $offset : 0}]
            lappend lines [format "alter @v.%s.vshift_%s\[dc\] = %.9g" $instance [string tolower $unit] $value]
        }
        lappend lines {*}[dict get $parts control]
    }
    lappend lines .endc .end

    set handle [open [file join $work .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $handle
    set path [file join $work [file tail $deck]]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle

    set failed [catch {exec env SPICE_USERINIT_DIR=$work ngspice -b $path 2>@1} output]
    set handle [open [file join $work ngspice.log] w]
    puts -nonewline $handle $output
    close $handle
    if {$failed} {
        set lines [split [string trim $output] \n]
        set index [lsearch -regexp $lines {(?i)error|undefined|cannot|unknown}]
        error "sensitivity: ngspice failed on $path: [string trim [lindex $lines [expr {$index < 0 ? "end" : $index}]]]"
    }
    return [read_figures $output $figure [dict keys $variants]]
}

# The figure of every variant, exactly once each
proc sensitivity::read_figures {output figure names} {
    set current ""
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^\s*((Error|ERROR|Fatal)\M|error:)} $line]} {
            error "sensitivity: ngspice says '[string trim $line]'"
        }
        if {[regexp {^sensitivity variant (\S+)\s*$} $line -> current]} {
            continue
        }
        if {![regexp "^\\s*$figure\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            continue
        }
        if {$current eq ""} {
            error "sensitivity: ngspice printed $figure before any variant"
        }
        if {![pelgrom::is_number $value]} {
            error "sensitivity: ngspice printed $figure = $value for $current"
        }
        if {[dict exists $values $current]} {
            error "sensitivity: ngspice printed $figure twice for $current"
        }
        dict set values $current $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "sensitivity: ngspice printed no $figure for $name"
        }
    }
    return $values
}

# PREDICTIONS
# Every shifted unit sees its gate dVt above the cell's gate net, which to
# first order is a delvto of -dVt. The offset is not applied through delvto
# because the pfet unit's current responds about 2 % more to delvto than to
# its gate, which would use up the band.

# gm/Id of one nfet unit at I, cached for the run
proc sensitivity::gm_over_id {current work} {
    variable gm_cache
    set key [format %.6g $current]
    if {![dict exists $gm_cache $key]} {
        dict set gm_cache $key [pelgrom::gm_over_id [pelgrom::kit_dir] $work $current]
    }
    return [dict get $gm_cache $key]
}

# Variants and predicted changes of the pair: {name units change ...}. The
# loop holds I(DA) = I(DB), so an offset on every A unit moves gate B by
# exactly dVt and one unit of NA moves it by dVt / NA.
proc sensitivity::pair_cases {built cell} {
    variable offset
    set groups [dict get [read_cell $built $cell] groups]
    set a [lsort -dictionary [dict get $groups A]]
    set b [dict get $groups B]
    set units [llength $a]
    return [list \
        a $a [expr {1e3 * $offset}] \
        b $b [expr {-1e3 * $offset}] \
        [string tolower [lindex $a 0]] [list [lindex $a 0]] [expr {1e3 * $offset / $units}]]
}

# Variants and predicted changes of the mirror. An offset on the input units
# lowers v(G) by dVt to first order, so the output current falls by gm/Id dVt.
# DB is held at v(DA), so gds moves both halves alike and drops out.
proc sensitivity::mirror_cases {built cell current work} {
    variable offset
    set groups [dict get [read_cell $built $cell] groups]
    set a [dict get $groups A]
    set b [dict get $groups B]
    set gm [gm_over_id [expr {$current / [llength $a]}] $work]
    return [list \
        a $a [expr {-100.0 * $gm * $offset}] \
        b $b [expr {100.0 * $gm * $offset}]]
}

proc sensitivity::agrees {predicted measured} {
    variable tolerance
    if {![pelgrom::is_number $predicted] || $predicted == 0} {
        error "sensitivity: bad predicted change '$predicted'"
    }
    set ratio [expr {double($measured) / $predicted}]
    return [expr {abs($ratio - 1.0) <= $tolerance}]
}

# MAIN

# One bench, printed change by change. Returns the number of changes that
# disagree with their predictions.
proc sensitivity::check {bench built work deck netlist} {
    variable benches
    variable offset
    set setting [dict get $benches $bench]
    set cell [dict get $setting cell]
    set figure [dict get $setting figure]
    set reference [file join $built $cell.spice]
    if {![file isfile $reference]} {
        error "sensitivity: no built netlist $reference, run make tiles"
    }

    if {$bench eq "pair"} {
        set cases [pair_cases $reference $cell]
    } else {
        set current [dict get $setting current]
        set cases [mirror_cases $reference $cell $current [file join $work op]]
        set unit_current [expr {$current / [count $reference $cell A]}]
        puts [format "%-7s gm/Id %.3f /V at %.4g uA a unit" $bench \
            [gm_over_id $unit_current [file join $work op]] [expr {1e6 * $unit_current}]]
    }
    set variants [list nominal {}]
    foreach {name units change} $cases {
        lappend variants $name $units
    }
    set missing {}
    set present [dict get [read_cell $netlist $cell] gates]
    foreach unit [dict keys [dict get [read_cell $reference $cell] gates]] {
        if {![dict exists $present $unit]} {
            lappend missing $unit
        }
    }
    if {[llength $missing] > 0} {
        puts "$bench: [file tail $netlist] lacks [join $missing { }] of $reference"
    }

    set values [simulate $deck $netlist $cell $figure $variants [file join $work $bench]]
    set nominal [dict get $values nominal]
    puts [format "%-7s %s as built %.6f (%s, %s)" $bench $figure $nominal \
        [file tail $deck] [file tail $netlist]]
    set failures 0
    foreach {name units change} $cases {
        set measured [expr {[dict get $values $name] - $nominal}]
        set verdict [expr {[agrees $change $measured] ? "agrees" : "DISAGREES"}]
        if {$verdict ne "agrees"} {
            incr failures
        }
        set shifted 0
        foreach unit $units {
            if {[dict exists $present $unit]} {
                incr shifted
            }
        }
        puts [format "%-7s %-4s %d unit(s) at %+g mV: change %+.6f, predicted %+.6f, ratio %.4f, %s" \
            $bench $name $shifted [expr {1e3 * $offset}] $measured $change \
            [expr {$measured / $change}] $verdict]
    }
    return $failures
}

proc sensitivity::usage {} {
    error "usage: sensitivity.tcl ?-only BENCH? ?-built DIR? ?-work DIR? ?-deck BENCH=PATH? ?-netlist BENCH=PATH?"
}

proc sensitivity::main {arguments} {
    variable here
    variable root
    variable benches
    variable tolerance
    set built [file join $root build spice]
    set work [file join $root build sensitivity]
    set only [dict keys $benches]
    set decks {}
    set netlists {}
    if {[llength $arguments] % 2 != 0} {
        usage
    }
    foreach {option value} $arguments {
        switch -- $option {
            -only {
                if {![dict exists $benches $value]} {
                    usage
                }
                set only [list $value]
            }
            -built {set built $value}
            -work {set work $value}
            -deck - -netlist {
                if {![regexp {^(\w+)=(.+)$} $value -> bench path] || ![dict exists $benches $bench]} {
                    usage
                }
                dict set [expr {$option eq "-deck" ? "decks" : "netlists"}] $bench $path
            }
            default usage
        }
    }

    set failures 0
    foreach bench $only {
        set deck [file join $here [dict get $benches $bench deck]]
        if {[dict exists $decks $bench]} {
            set deck [dict get $decks $bench]
        }
        set netlist [file join $built [dict get $benches $bench cell].spice]
        if {[dict exists $netlists $bench]} {
            set netlist [dict get $netlists $bench]
        }
        incr failures [check $bench $built $work $deck $netlist]
    }
    if {$failures > 0} {
        puts "sensitivity: $failures change(s) outside [expr {100 * $tolerance}] % of the prediction"
        return 1
    }
    puts "sensitivity: every change within [expr {100 * $tolerance}] % of the prediction"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sensitivity::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
