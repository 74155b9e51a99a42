set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks jobs.tcl]

# Test files come from -dir, run folders go under -work and the joined record
# to -log; the defaults are tests/, build/tests and build/tests.log.
set options [dict create -dir [file join $root tests] -work [file join $root build tests] \
    -log [file join $root build tests.log] -file ""]
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    if {![dict exists $options $option]} {
        puts "unknown option $option"
        exit 1
    }
    dict set options $option [file normalize $value]
}
set here [dict get $options -dir]
set folder [dict get $options -work]

# ONE FILE
# A child runs one test file in its own folder, WORK/NAME, which is also the
# file's scratch folder, and keeps the record there.
if {[dict get $options -file] ne ""} {
    package require tcltest
    namespace eval suite {
        variable name [file tail [dict get $::options -file]]
        variable work [file join $::folder [file rootname $name]]
    }
    tcltest::workingDirectory $suite::work
    tcltest::configure -testdir $here -file $suite::name -singleproc 1 -tmpdir $suite::work \
        -verbose {start pass body error} -outfile [file join $suite::work record.log]
    tcltest::runAllTests
    puts "suite complete: $suite::name"
    exit 0
}

# EVERY FILE
# Each test file runs in a tclsh of its own, as many at once as there are
# cores. The records are joined in the order of the file names, so the log
# reads the same on every run. Names given on the command line run alone.
set names [expr {[llength $argv] ? $argv : [lsort [lmap path [glob -directory $here *.test] {file tail $path}]]}]
set commands {}
foreach name $names {
    if {![file exists [file join $here $name]]} {
        puts "no test file $name"
        exit 1
    }
    set work [file join $folder [file rootname $name]]
    file delete -force $work
    file mkdir $work
    lappend commands [list [info nameofexecutable] [info script] -dir $here -work $folder -file $name 2>@1]
}
set outcomes [jobs::run $commands]

# RESULTS
# The full record stays in the log; only the verdicts are printed.
set log [dict get $options -log]
set output ""
set broken {}
foreach name $names outcome $outcomes {
    lassign $outcome status printed
    set record [file join $folder [file rootname $name] record.log]
    if {[file readable $record]} {
        set handle [open $record]
        append output [read $handle]
        close $handle
    }
    if {$status ne "0" || ![regexp -line "^suite complete: [string map {. \\.} $name]\$" $printed]} {
        set last [lindex [split [string trim $printed] \n] end]
        lappend broken "Test file error: $name stopped early (status $status): $last"
    }
}
file mkdir [file dirname $log]
set handle [open $log w]
puts -nonewline $handle $output
close $handle

set passed {}
set failed {}
foreach line [split $output \n] {
    if {[regexp {^Test file error: } $line]} {
        lappend broken $line
    } elseif {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
        lappend passed $name
    } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
        lappend failed $name
    }
}
if {[llength $passed] + [llength $failed] == 0} {
    puts "no test ran"
    exit 1
}

# Cases listed in tests/misses are known failures; they are printed, not gated.
set misses {}
set handle [open [file join $here misses]]
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line ne "" && ![string match #* $line]} {
        lappend misses [lindex $line 0]
    }
}
close $handle

# A test file that stops early hides its remaining cases.
set status 0
foreach line $broken {
    puts $line
    set status 1
}
foreach name $failed {
    if {$name ni $misses} {
        puts "unlisted failure: $name"
        set status 1
    } else {
        puts "listed miss: $name"
    }
}
if {[llength $argv] == 0} {
    foreach name $misses {
        if {$name in $passed} {
            puts "listed miss now passes: $name"
        } elseif {$name ni $failed} {
            puts "listed miss did not run: $name"
            set status 1
        }
    }
}
puts "[llength $passed] passed, [llength $failed] failed in [llength $names] files; full record in [regsub "^$root/" $log {}]"
exit $status
