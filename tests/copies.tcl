package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks run.tcl]
set cases [file join $root tests cases checks]
set faults [file join $root tests faults]
set scratch [tcltest::temporaryDirectory]

# Builds the catalogue in a copy of tiles/ and leaf/, with a patch applied
proc build_copy {name {patch ""}} {
    global root scratch env
    set copy [file join $scratch $name]
    if {[file exists [file join $copy build mag]]} {
        return $copy
    }
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root tiles] [file join $root leaf] $copy
    if {$patch ne ""} {
        exec patch -s -p1 -d $copy -i $patch
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec magic -dnull -noconsole -rcfile $rcfile [file join $copy tiles build.tcl] < /dev/null 2>@1
    return $copy
}

# The arguments of check::judge for a cell of a copy
proc copy_job {copy cell checks {netlist ""} {call ""}} {
    if {$netlist eq ""} {
        set netlist [file join $copy build spice $cell.spice]
    }
    return [list [file join $copy build mag $cell.mag] $netlist \
        [list [file join $copy leaf]] [file join $copy work $cell] $checks $call]
}

proc judge_copy {copy cell checks {netlist ""} {call ""}} {
    return [check::judge {*}[copy_job $copy $cell $checks $netlist $call]]
}

# judge_copy of several cells side by side, each job {cell checks ?call?}
proc judge_copies {copy jobs} {
    return [check::judge_all [lmap job $jobs {
        lassign $job cell checks call
        copy_job $copy $cell $checks "" $call
    }]]
}

# The catalogue's call for a cell, from the copy's catalogue
proc catalogue_call {copy cell} {
    source [file join $copy tiles catalogue.tcl]
    foreach {name call checks} $catalogue {
        if {$name eq $cell} {
            return $call
        }
    }
    error "no catalogue cell $cell"
}

# A hand-written flat case of tests/cases/checks, judged against one of its netlists
proc judge_case {layout netlist checks} {
    global cases scratch
    return [check::judge [file join $cases $layout] [file join $cases $netlist] {} \
        [file join $scratch cases [file rootname $layout]] $checks]
}

# {check pass} or {check count-of-failures}
proc verdict {results} {
    set result {}
    foreach {name failures} $results {
        lappend result $name [expr {[llength $failures] ? [llength $failures] : "pass"}]
    }
    return $result
}

proc failures {results} {
    set all {}
    foreach {name failures} $results {
        lappend all {*}$failures
    }
    return [join $all \n]
}

# square ring of four sides, inner edge 10 .. 90
set square {{0 0 100 10} {0 90 100 100} {0 10 10 90} {90 10 100 90}}
