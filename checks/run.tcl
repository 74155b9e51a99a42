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
# layout and every leaf it uses are read here line by line as well.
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
    foreach line [lrange $lines 1 end-1] {
        incr number
        set known 0
        foreach pattern $patterns {
            if {[regexp $pattern $line]} {
                set known 1
                break
            }
        }
        if {!$known} {
            error "layout $layout line $number: cannot read '$line'"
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

# Runs the named checks on one layout and its netlist. Returns a list of
# {check failures}; a check that cannot judge fails with its error.
proc check::judge {layout netlist leaves work checks} {
    set results {}
    if {[catch {
        lassign [flatten $layout $leaves $work] flat uses
        set parsed [load_netlist $netlist]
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

# Prints one line per check, and one per failure; returns the count that failed
proc check::report {cell results} {
    set failed 0
    foreach {name failures} $results {
        if {[llength $failures] == 0} {
            puts "pass $name $cell"
        } else {
            incr failed
            foreach failure $failures {
                puts "FAIL $name $cell: $failure"
            }
        }
    }
    return $failed
}

# COMMAND LINE
# With no arguments, every catalogue cell from build/; otherwise one layout:
#   tclsh checks/run.tcl -layout F.mag -netlist F.spice -leaves DIR -work DIR CHECK ...

proc check::main {arguments} {
    variable root
    set build [file join $root build]
    set failed 0
    set total 0
    if {[llength $arguments] == 0} {
        source [file join $root tiles catalogue.tcl]
        foreach {cell call checks} $catalogue {
            set results [judge [file join $build mag $cell.mag] [file join $build spice $cell.spice] \
                [list [file join $root leaf]] [file join $build checks $cell] $checks]
            incr failed [report $cell $results]
            incr total [llength $checks]
        }
    } else {
        set options [dict create -layout "" -netlist "" -leaves [file join $root leaf] -work [file join $build checks one]]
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
            [dict get $options -leaves] [dict get $options -work] $arguments]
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
