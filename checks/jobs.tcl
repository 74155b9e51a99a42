namespace eval jobs {
    variable running [dict create]
    variable finished ""
}

# Processes to run at once: CUE_JOBS when it is set, otherwise the cores
proc jobs::cores {} {
    global env
    if {[info exists env(CUE_JOBS)]} {
        set count $env(CUE_JOBS)
        if {![string is integer -strict $count] || $count < 1} {
            error "jobs: CUE_JOBS is '$count', not a positive whole number"
        }
        return $count
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "jobs: nproc gave '$count'"
    }
    return $count
}

# Runs every command, each an argument list for open |, PARALLEL at a time,
# and returns {status output} of each in the order given. The status is the
# exit code, or a message when the process could not start or was killed.
# Standard error must be redirected in the command, since Tcl would otherwise
# turn it into an error on close.
proc jobs::run {commands {parallel ""}} {
    variable running
    variable finished
    if {$parallel eq ""} {
        set parallel [cores]
    }
    if {![string is integer -strict $parallel] || $parallel < 1} {
        error "jobs: cannot run '$parallel' processes at once"
    }
    set results [lrepeat [llength $commands] {}]
    set next 0
    set count [llength $commands]
    while {$next < $count || [dict size $running] > 0} {
        while {$next < $count && [dict size $running] < $parallel} {
            if {[catch {open |[lindex $commands $next] r} channel]} {
                lset results $next [list "did not start: $channel" ""]
            } else {
                fconfigure $channel -blocking 0
                dict set running $channel [list $next ""]
                fileevent $channel readable [list jobs::collect $channel]
            }
            incr next
        }
        if {[dict size $running] > 0} {
            vwait jobs::finished
            lassign $finished index status output
            lset results $index [list $status $output]
        }
    }
    return $results
}

proc jobs::collect {channel} {
    variable running
    variable finished
    lassign [dict get $running $channel] index output
    append output [read $channel]
    if {![eof $channel]} {
        dict set running $channel [list $index $output]
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status [lindex $code 2] }
            CHILDKILLED { set status "killed by [lindex $code 2]" }
            default     { set status $message }
        }
    }
    dict unset running $channel
    set finished [list $index $status $output]
}
