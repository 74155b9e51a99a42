source [file join [file dirname [file normalize [info script]]] ring.tcl]
source [file join [file dirname [file normalize [info script]]] orientation.tcl]
source [file join [file dirname [file normalize [info script]]] grid.tcl]
source [file join [file dirname [file normalize [info script]]] centroid.tcl]

namespace eval check {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Magic says these when it reads less than the file holds; its exit code stays 0
    variable magic_faults {
        {couldn't be (read|found)}
        {Creating new cell}
        {format error}
        {Malformed}
        {Unrecognized layer}
        {\m[Ee]rror\M}
    }
}

# MAGIC
# Flattens a layout in Magic and reads the result: the parsed flat layout with
# its connectivity, and the top cell's instances.

proc check::flatten {layout leaves work} {
    variable root
    variable magic_faults
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    # only the files that flatten.tcl writes are cleared, since -work may name any folder
    file mkdir $work
    file delete [file join $work uses] [file join $work cue_flat.mag]
    set env(CUE_LAYOUT) [file normalize $layout]
    set env(CUE_LEAVES) [lmap folder $leaves {file normalize $folder}]
    set env(CUE_WORK) [file normalize $work]
    set script [file join $root checks flatten.tcl]
    if {[catch {exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null 2>@1} output]} {
        set reason [lsearch -inline -regexp [split $output \n] {^flatten: }]
        error "magic failed on $layout: [expr {$reason ne "" ? $reason : [string trim $output]}]"
    }
    foreach line [split $output \n] {
        foreach pattern $magic_faults {
            if {[regexp $pattern $line]} {
                error "magic on $layout: [string trim $line]"
            }
        }
    }
    source_lines $layout $leaves
    foreach file {uses cue_flat.mag} {
        if {![file readable [file join $work $file]]} {
            error "magic wrote no $file for $layout"
        }
    }
    set handle [open [file join $work uses]]
    set uses [split [string trim [read $handle]] \n]
    close $handle
    set handle [open [file join $work cue_flat.mag]]
    set text [read $handle]
    close $handle
    return [list [connect [parse_mag $text]] $uses]
}

# Magic skips a rect or label line it cannot parse without a word, so the
# layout and every leaf it uses are read here line by line as well. Magic reads
# the numbers of a line with sscanf, so runs of blanks between words count as
# one, as they do here. It also drops a rect whose corners are inverted, or
# that has no area, so such a rect is refused.
proc check::source_lines {layout leaves {seen {}}} {
    set handle [open $layout]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "magic" || [lindex $lines end] ne "<< end >>"} {
        error "layout $layout: not a complete .mag file"
    }
    set patterns {
        {^tech \S+$}
        {^magscale \d+ \d+$}
        {^timestamp \d+$}
        {^<< \S+ >>$}
        {^rect -?\d+ -?\d+ -?\d+ -?\d+$}
        {^use \S+ +\S+( \S+)?$}
        {^transform -?\d+ -?\d+ -?\d+ -?\d+ -?\d+ -?\d+$}
        {^box -?\d+ -?\d+ -?\d+ -?\d+$}
        {^array -?\d+ -?\d+ -?\d+ -?\d+ -?\d+ -?\d+$}
        {^rlabel \S+ (s )?-?\d+ -?\d+ -?\d+ -?\d+ -?\d+ \S+$}
        {^flabel \S+ (s )?-?\d+ -?\d+ -?\d+ -?\d+ -?\d+ \S+ \d+ -?\d+ -?\d+ -?\d+ \S+$}
        {^port \d+ \S+( \S+)*$}
        {^string \S+ }
    }
    set number 1
    set cells {}
    foreach text [lrange $lines 1 end-1] {
        incr number
        set line [regsub -all {[ \t]+} [string trimright $text] " "]
        set known 0
        foreach pattern $patterns {
            if {[regexp $pattern $line]} {
                set known 1
                break
            }
        }
        if {!$known} {
            error "layout $layout line $number: cannot read '$text'"
        }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)$} $line -> x0 y0 x1 y1] && ($x0 >= $x1 || $y0 >= $y1)} {
            error "layout $layout line $number: '$text' has [expr {$x0 > $x1 || $y0 > $y1 ? "inverted corners" : "no area"}], and Magic drops it"
        }
        if {[regexp {^use (\S+)} $line -> cell] && $cell ni $cells} {
            lappend cells $cell
        }
    }

    # leaves are read once each, from the first folder that holds them
    foreach cell $cells {
        foreach folder $leaves {
            set path [file join $folder $cell.mag]
            if {[file readable $path]} {
                if {$path ni $seen} {
                    lappend seen $path
                    set seen [source_lines $path $leaves $seen]
                }
                break
            }
        }
    }
    return $seen
}

# CATALOGUE COUNTS
# The units that a catalogue call asks for, as a dict GROUP -> count, with the
# groups A, B, C ... in the order of the call's ratios, or * for the one leaf of
# a ring wrapper. A quad's count is its fingers per quadrant, and A holds two
# quadrants. Dummies are the generator's choice and are not counted. A call
# that names no known procedure, or a count that is not a whole number above
# zero, is refused.

proc check::call_units {call} {
    set words [lassign $call command]
    set shapes {
        cue::quad     {1 2}
        cue::abba     {2 3}
        cue::mirror   {2 3}
        cue::mim      {2 2}
        cue::resistor {2 2}
        cue::wrap     {1 1}
    }
    if {![dict exists $shapes $command]} {
        error "catalogue: no unit count for the call {$call}"
    }
    lassign [dict get $shapes $command] least most
    if {[llength $words] < $least || [llength $words] > $most} {
        error "catalogue: the call {$call} has [llength $words] arguments, $command takes $least to $most"
    }
    switch -- $command {
        cue::quad     { set counts [lrepeat 2 [lindex $words 0]] }
        cue::abba     { set counts [lrepeat 2 [lindex $words 1]] }
        cue::mirror   { set counts [lindex $words 1] }
        cue::mim      { set counts [lindex $words 1] }
        cue::resistor { set counts [list [lindex $words 1]] }
        cue::wrap     { return [dict create * 1] }
    }
    if {[llength $counts] == 0 || [llength $counts] > 26} {
        error "catalogue: the call {$call} gives [llength $counts] groups"
    }
    set units [dict create]
    set letter 65
    foreach count $counts {
        if {![regexp {^[1-9][0-9]*$} $count]} {
            error "catalogue: the call {$call} gives the count '$count'"
        }
        if {$command eq "cue::quad"} {
            set count [expr {2 * $count}]
        }
        dict set units [format %c $letter] $count
        incr letter
    }
    return $units
}

# Units of the netlist's top cell by group, dummies left out; an instance named
# neither X<group><n> nor XDUMMY<n> counts under *
proc check::netlist_units {netlist} {
    set units [dict create]
    foreach instance [dict get $netlist instances] {
        set name [dict get $instance name]
        if {[regexp {^XDUMMY\d+$} $name]} {
            continue
        }
        dict incr units [expr {[regexp {^X([A-Z])\d+$} $name -> group] ? $group : "*"}]
    }
    return $units
}

proc check::units_text {units} {
    set parts {}
    foreach group [lsort [dict keys $units]] {
        set count [dict get $units $group]
        if {$group eq "*"} {
            lappend parts "$count [expr {$count == 1 ? "leaf" : "leaves"}]"
        } else {
            lappend parts "$group $count"
        }
    }
    return [expr {[llength $parts] ? [join $parts {, }] : "no unit"}]
}

# The netlist must hold the units that the catalogue's call asks for
proc check::confirm_units {netlist call} {
    set want [call_units $call]
    set have [netlist_units $netlist]
    if {[lsort -stride 2 $want] ne [lsort -stride 2 $have]} {
        error "the catalogue's call {$call} asks for [units_text $want], the netlist holds [units_text $have]"
    }
}

# Runs the named checks on one layout and its netlist, and with a catalogue
# call holds the netlist's units to it first. Returns a list of
# {check failures}; a check that cannot judge fails with its error.
proc check::judge {layout netlist leaves work checks {call ""}} {
    set results {}
    if {[catch {
        lassign [flatten $layout $leaves $work] flat uses
        set parsed [load_netlist $netlist]
        if {$call ne ""} {
            confirm_units $parsed $call
        }
    } message]} {
        foreach name $checks {
            lappend results $name [list $message]
        }
        return $results
    }
    foreach name $checks {
        switch -- $name {
            ring        { set call [list ring $flat $parsed] }
            orientation { set call [list orientation $flat $parsed $uses] }
            grid        { set call [list grid $flat $parsed] }
            centroid    { set call [list centroid $flat $parsed] }
            default     { set call [list error "no check named $name"] }
        }
        if {[catch $call failures]} {
            set failures [list $failures]
        }
        lappend results $name $failures
    }
    return $results
}

# Prints one line per failure and one for the checks a cell passes; returns
# the count of checks that failed
proc check::report {cell results} {
    set failed 0
    set passed {}
    foreach {name failures} $results {
        if {[llength $failures] == 0} {
            lappend passed $name
        } else {
            incr failed
            foreach failure $failures {
                puts "FAIL $name $cell: $failure"
            }
        }
    }
    if {[llength $passed] > 0} {
        puts "pass $cell: [join $passed]"
    }
    return $failed
}

# COMMAND LINE
# With no arguments, every catalogue cell from build/; otherwise one layout:
#   tclsh checks/run.tcl -layout F.mag -netlist F.spice -leaves DIR -work DIR ?-call CALL? CHECK ...

proc check::main {arguments} {
    variable root
    set build [file join $root build]
    set failed 0
    set total 0
    if {[llength $arguments] == 0} {
        source [file join $root tiles catalogue.tcl]
        foreach {cell call checks} $catalogue {
            set results [judge [file join $build mag $cell.mag] [file join $build spice $cell.spice] \
                [list [file join $root leaf]] [file join $build checks $cell] $checks $call]
            incr failed [report $cell $results]
            incr total [llength $checks]
        }
    } else {
        set options [dict create -layout "" -netlist "" -leaves [file join $root leaf] -work [file join $build checks one] -call ""]
        while {[string match -* [lindex $arguments 0]]} {
            set arguments [lassign $arguments option value]
            if {![dict exists $options $option]} {
                error "unknown option $option"
            }
            dict set options $option $value
        }
        if {[llength $arguments] == 0} {
            error "no check named"
        }
        set results [judge [dict get $options -layout] [dict get $options -netlist] \
            [dict get $options -leaves] [dict get $options -work] $arguments [dict get $options -call]]
        set failed [report [file rootname [file tail [dict get $options -layout]]] $results]
        set total [llength $arguments]
    }
    if {$total == 0} {
        error "no check ran"
    }
    puts "checks: $failed of $total failed"
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {check::main $argv} failed]} {
        puts "checks: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
