package require tcltest

set here [file dirname [file normalize [info script]]]
set log [file join [file dirname $here] build tests.log]
file mkdir [file dirname $log]
file delete $log

tcltest::configure -testdir $here -file *.test -singleproc 1 \
    -tmpdir [file dirname $log] -verbose {start pass body error} -outfile $log
tcltest::runAllTests

# RESULTS
# The full record stays in build/tests.log; only the verdicts are printed.
set handle [open $log]
set output [read $handle]
close $handle

set passed {}
set failed {}
set broken {}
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
foreach name $misses {
    if {$name in $passed} {
        puts "listed miss now passes: $name"
    } elseif {$name ni $failed} {
        puts "listed miss did not run: $name"
        set status 1
    }
}
puts "[llength $passed] passed, [llength $failed] failed; full record in build/tests.log"
exit $status
