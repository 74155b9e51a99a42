package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks run.tcl]
set scratch [tcltest::temporaryDirectory]

# PROCESS POOL

test jobs-order {results come back in the order given, also when the first ends last} -body {
    lmap result [jobs::run [list {sh -c {sleep 1; echo first} 2>@1} {sh -c {echo second} 2>@1} {sh -c {echo third} 2>@1}] 2] {
        lassign $result status output
        list $status [string trim $output]
    }
} -result {{0 first} {0 second} {0 third}}

test jobs-status {an exit code is kept, and a command that cannot start is named} -body {
    lassign [jobs::run [list {sh -c {echo out; exit 3} 2>@1} {nokit-no-such-tool 2>@1}] 2] failed absent
    list $failed [string match "did not start: *nokit-no-such-tool*" [lindex $absent 0]]
} -result {{3 {out
}} 1}

test jobs-one-at-a-time {one process at a time still runs every command} -body {
    llength [jobs::run [lrepeat 3 {sh -c {exit 0} 2>@1}] 1]
} -result 3

test jobs-refused {a count of processes that is no positive whole number is refused, from the caller or CUE_JOBS} -body {
    set refused [lmap count {0 -1 x 1.5} {catch {jobs::run {} $count}}]
    set saved [array get env CUE_JOBS]
    set env(CUE_JOBS) two
    lappend refused [catch {jobs::cores} message] $message
    set env(CUE_JOBS) 3
    lappend refused [jobs::cores]
    unset env(CUE_JOBS)
    array set env $saved
    set refused
} -result {1 1 1 1 1 {jobs: CUE_JOBS is 'two', not a positive whole number} 3}

# JUDGING PROCESSES

proc results_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

test judge-results-read {a process that ended, with or without failures, gives the results it wrote} -body {
    set file [results_file good {ring {} grid {{pin off}}}]
    list [check::job_results cell.mag {ring grid} 0 "" $file] [check::job_results cell.mag {ring grid} 1 "" $file]
} -result {{ring {} grid {{pin off}}} {ring {} grid {{pin off}}}}

test judge-results-stopped {a process that stopped, wrote nothing or wrote other checks fails every check it was given} -body {
    set good [results_file good {ring {} grid {}}]
    list [check::job_results cell.mag {ring grid} 2 "checks: crashed\n" $good] \
        [check::job_results cell.mag {ring} 0 "" [file join $scratch absent]] \
        [check::job_results cell.mag {ring grid centroid} 0 "" $good] \
        [check::job_results cell.mag {ring} 0 "" [results_file odd {ring {} grid}]]
} -result {{ring {{the judging process of cell.mag stopped with status 2: checks: crashed}} grid {{the judging process of cell.mag stopped with status 2: checks: crashed}}} {ring {{the judging process of cell.mag wrote no results}}} {ring {{the judging process of cell.mag wrote results for {ring grid}, not for {ring grid centroid}}} grid {{the judging process of cell.mag wrote results for {ring grid}, not for {ring grid centroid}}} centroid {{the judging process of cell.mag wrote results for {ring grid}, not for {ring grid centroid}}}} {ring {{the judging process of cell.mag wrote results for {}, not for {ring}}}}}

test judge-results-none {a job that names no check fails without a process} -body {
    check::job_results cell.mag {} 0 "" [file join $scratch absent]
} -result {checks {{no check named for cell.mag}}}

# SPATIAL INDEX

test spatial-near {boxes that overlap, share an edge on a square's boundary or a corner, also below zero, are near; a far one is not} -body {
    set boxes {{0 0 2000 100} {2000 0 2500 100} {-3000 -3000 -2000 -2000} {-2000 -2000 -1000 -1000} {9000 9000 9100 9100}}
    set index [check::spatial_index $boxes]
    list [check::near $index {0 0 2000 100}] [check::near $index {-2000 -2000 -1000 -1000}] [check::near $index {4500 4500 4600 4600}]
} -result {{0 1} {2 3} {}}

test spatial-long {a box that spans many squares is found from each end} -body {
    set index [check::spatial_index {{0 0 20000 100} {19990 50 20100 60} {-10 0 0 100}}]
    list [check::near $index {19990 50 20100 60}] [check::near $index {-10 0 0 100}]
} -result {{0 1} {0 2}}

cleanupTests
