package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set suites [file join $root tests cases suites]
set scratch [tcltest::temporaryDirectory]

# The runner on the fixture files: {exit-code printed-lines record}
proc run_suites {name args} {
    global root suites scratch
    set log [file join $scratch $name.log]
    set code [catch {exec [info nameofexecutable] [file join $root tests all.tcl] -dir $suites \
        -work [file join $scratch $name] -log $log {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    set handle [open $log]
    set record [read $handle]
    close $handle
    return [list $code [split [string trim $output] \n] $record]
}

test runner-stopped {a file that exits midway and one that fails at its own top level fail the run, with both named} -body {
    lassign [run_suites all] code lines
    list $code [lrange $lines 0 1]
} -result {1 {{Test file error: stops.test stopped early (status 3): } {Test file error: a line of the file itself fails}}}

test runner-misses {a listed failing case is printed and passes, an unlisted one fails, and the count covers every file} -body {
    lassign [run_suites misses] code lines
    lrange $lines 2 end
} -match glob -result {{listed miss: suite-listed} {unlisted failure: suite-unlisted} {3 passed, 2 failed in 4 files; full record in *misses.log}}

test runner-order {the record joins the files in the order of their names, whichever ends first} -body {
    lassign [run_suites order] code lines record
    lmap name [regexp -all -inline -line {^(?:errors|fails|passes|stops)\.test$} $record] {file rootname $name}
} -result {errors fails passes stops}

test runner-one-file {a file named alone runs alone and passes} -body {
    lassign [run_suites alone passes.test] code lines
    list $code $lines
} -match glob -result {0 {{1 passed, 0 failed in 1 files; full record in *alone.log}}}

test runner-no-file {a file name that does not exist fails the run} -body {
    set code [catch {exec [info nameofexecutable] [file join $root tests all.tcl] -dir $suites \
        -work [file join $scratch none] -log [file join $scratch none.log] nokit.test} output]
    list $code [lindex [split $output \n] 0]
} -result {1 {no test file nokit.test}}

cleanupTests
