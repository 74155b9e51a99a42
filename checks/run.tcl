source [file join [file dirname [file normalize [info script]]] ring.tcl]
source [file join [file dirname [file normalize [info script]]] orientation.tcl]
source [file join [file dirname [file normalize [info script]]] grid.tcl]
source [file join [file dirname [file normalize [info script]]] centroid.tcl]
source [file join [file dirname [file normalize [info script]]] dummies.tcl]
source [file join [file dirname [file normalize [info script]]] units.tcl]
source [file join [file dirname [file normalize [info script]]] catalogue.tcl]
source [file join [file dirname [file normalize [info script]]] jobs.tcl]
source [file join [file dirname [file normalize [info script]]] block.tcl]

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
    set files [dict create]
    foreach line [split $output \n] {
        foreach pattern $magic_faults {
            if {[regexp $pattern $line]} {
                error "magic on $layout: [string trim $line]"
            }
        }
        if {[regexp {^Cell (\S+) read from path (\S+)$} [string trim $line] -> cell folder]} {
            dict set files $cell [file join [file normalize $folder] $cell.mag]
        }
    }
    source_lines $layout $files $leaves
    foreach file {uses cue_flat.mag} {
        if {![file readable [file join $work $file]]} {
            error "magic wrote no $file for $layout"
        }
    }
    set handle [open [file join $work uses]]
    set uses [split [string trim [read $handle]] \n]
    close $handle
    set placed [placements $layout]
    if {[lsort [lmap use $uses {lindex $use 0}]] ne [lsort [lmap use $placed {lindex $use 0}]]} {
        error "magic on $layout: its instances {[lsort [lmap use $uses {lindex $use 0}]]} differ from the file's"
    }
    set handle [open [file join $work cue_flat.mag]]
    set text [read $handle]
    close $handle
    return [list [connect [parse_mag $text]] $placed]
}

# The top cell's instances as {instance cell transform box}, from its use
# blocks: transform {a b d e} maps a leaf's x and y to (a x + b y, d x + e y),
# and box is the leaf's bounding box placed in the tile, in nm
proc check::placements {layout} {
    set handle [open $layout]
    set lines [split [read $handle] \n]
    close $handle
    set scale 10
    set placed {}
    set use ""
    foreach line $lines {
        set line [regsub -all {[ \t]+} [string trim $line] " "]
        if {[regexp {^magscale (\d+) (\d+)$} $line -> num den]} {
            set scale [expr {10.0 * $num / $den}]
        } elseif {[regexp {^use (\S+) (\S+)} $line -> cell instance]} {
            set use [dict create instance $instance cell $cell]
        } elseif {$use ne "" && [regexp {^array } $line]} {
            error "layout $layout: [dict get $use instance] is an array, which the checks do not read"
        } elseif {$use ne "" && [regexp {^transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> a b c d e f]} {
            dict set use transform [list $a $b $d $e]
            dict set use offset [list $c $f]
        } elseif {$use ne "" && [regexp {^box (\S+) (\S+) (\S+) (\S+)$} $line -> x0 y0 x1 y1]} {
            if {![dict exists $use transform]} {
                error "layout $layout: [dict get $use instance] has no transform"
            }
            lassign [dict get $use transform] a b d e
            lassign [dict get $use offset] c f
            set xs {}
            set ys {}
            foreach {x y} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1] {
                lappend xs [expr {$a * $x + $b * $y + $c}]
                lappend ys [expr {$d * $x + $e * $y + $f}]
            }
            set box [to_nm $scale [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
            lappend placed [list [dict get $use instance] [dict get $use cell] [dict get $use transform] $box]
            set use ""
        }
    }
    if {$use ne ""} {
        error "layout $layout: [dict get $use instance] has no box"
    }
    return $placed
}

# Magic skips a rect or label line it cannot parse without a word, so the
# layout and every leaf it uses are read here line by line as well. Magic reads
# the numbers of a line with sscanf, so runs of blanks between words count as
# one, as they do here. It also drops a rect whose corners are inverted, or
# that has no area, so such a rect is refused. Each leaf is read from the file
# that Magic says it read (files: cell -> path, from its "Cell X read from path
# P" lines), which may be the path of a use line rather than a leaf folder; a
# leaf that Magic read from outside the leaf folders, or from no file, is
# refused.
proc check::source_lines {layout {files {}} {leaves {}} {seen {}}} {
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

    # each leaf once, from the file that Magic read
    set folders [lmap folder $leaves {file normalize $folder}]
    foreach cell $cells {
        if {![dict exists $files $cell]} {
            error "layout $layout uses $cell, and Magic read it from no file"
        }
        set path [dict get $files $cell]
        if {[file dirname $path] ni $folders} {
            error "layout $layout uses $cell, which Magic read from [file dirname $path], outside the leaf folders {[join $folders]}"
        }
        if {$path ni $seen} {
            lappend seen $path
            set seen [source_lines $path $files $leaves $seen]
        }
    }
    return $seen
}

# Runs the named checks on one layout and its netlist, and with a catalogue
# call holds the netlist's units, dummies and nets to it first. Returns a list
# of {check failures}; a check that cannot judge fails with its error, and an
# empty list of checks fails.
proc check::judge {layout netlist leaves work checks {call ""}} {
    if {[llength $checks] == 0} {
        return [list checks [list "no check named for $layout"]]
    }
    set results {}
    if {[catch {
        lassign [flatten $layout $leaves $work] flat uses
        set parsed [load_netlist $netlist]
        if {$call ne ""} {
            confirm_units $parsed $call
            confirm_nets $parsed $call
        }
        if {"mim" in $checks || "pair" in $checks} {
            set own [own_rects $layout]
        }
    } message]} {
        foreach name $checks {
            lappend results $name [list $message]
        }
        return $results
    }
    foreach name $checks {
        switch -- $name {
            ring        { set command [list ring $flat $parsed] }
            orientation { set command [list orientation $flat $parsed $uses] }
            grid        { set command [list grid $flat $parsed $call] }
            centroid    { set command [list centroid $flat $parsed] }
            dummies     { set command [list dummies $flat $parsed] }
            units       { set command [list units $flat $parsed $call] }
            rails       { set command [list rails $flat $parsed $uses] }
            quad        { set command [list quad_fingers $flat $parsed $uses] }
            mim         { set command [list mim_clear $flat $parsed $uses $own] }
            pair        { set command [list pair_clear $flat $parsed $own] }
            default     { set command [list error "no check named $name"] }
        }
        if {[catch $command failures]} {
            set failures [list $failures]
        }
        lappend results $name $failures
    }
    return $results
}

# Judges every job {layout netlist leaves work checks call} side by side, each
# in a tclsh of its own, and returns the results of each in the order given
proc check::judge_all {jobs} {
    variable root
    set commands {}
    foreach job $jobs {
        lassign $job layout netlist leaves work checks call
        file mkdir $work
        file delete [file join $work results]
        lappend commands [list [info nameofexecutable] [file join $root checks run.tcl] \
            -layout $layout -netlist $netlist -leaves $leaves -work $work -call $call \
            -results [file join $work results] {*}$checks 2>@1]
    }
    set all {}
    foreach job $jobs outcome [jobs::run $commands] {
        lassign $job layout netlist leaves work checks
        lassign $outcome status output
        lappend all [job_results $layout $checks $status $output [file join $work results]]
    }
    return $all
}

# The results that one judging process wrote, or a failure of every check when
# it stopped early or wrote something else. Exit codes 0 and 1 are a run that
# ended, with or without failures.
proc check::job_results {layout checks status output file} {
    if {[llength $checks] == 0} {
        return [list checks [list "no check named for $layout"]]
    }
    set problem ""
    if {$status ni {0 1}} {
        set problem "stopped with status $status"
    } elseif {[catch {
        set handle [open $file]
        set results [read $handle]
        close $handle
    }]} {
        set problem "wrote no results"
    } else {
        if {[catch {dict keys $results} names]} {
            set names {}
        }
        if {$names ne $checks || [llength $results] != 2 * [llength $checks]} {
            set problem "wrote results for {$names}, not for {$checks}"
        }
    }
    if {$problem eq ""} {
        return [lrange $results 0 end]
    }
    set last [lindex [split [string trim $output] \n] end]
    set message "the judging process of $layout $problem[expr {$last ne "" ? ": $last" : ""}]"
    set results {}
    foreach name $checks {
        lappend results $name [list $message]
    }
    return $results
}

# One line per failure and one for the checks a cell passes: {lines failed},
# failed being the count of checks that failed
proc check::report_lines {cell results} {
    set lines {}
    set failed 0
    set passed {}
    foreach {name failures} $results {
        if {[llength $failures] == 0} {
            lappend passed $name
        } else {
            incr failed
            foreach failure $failures {
                lappend lines "FAIL $name $cell: $failure"
            }
        }
    }
    if {[llength $passed] > 0} {
        lappend lines "pass $cell: [join $passed]"
    }
    return [list $lines $failed]
}

# Prints the report lines of a cell; returns the count of checks that failed
proc check::report {cell results} {
    lassign [report_lines $cell $results] lines failed
    foreach line $lines {
        puts $line
    }
    return $failed
}

# Judges the cells of a catalogue file from the layouts and netlists of a
# build folder, each by the checks that the catalogue names and by those that
# its procedure asks for, and the sign-off configuration's cell lists against
# the catalogue. Every cell's check list is held to its procedure; the layouts
# judged are those of every cell, or of the cells that the given procedures
# draw. Writes the whole report to checks/report.txt of the build folder and
# prints its failures; returns {failed total}.
proc check::judge_catalogue {file build leaves config {procedures ""}} {
    source $file
    set cells {}
    set jobs {}
    set judged {}
    foreach {cell call checks} $catalogue {
        lappend cells $cell
        if {$procedures eq "" || [lindex $call 0] in $procedures} {
            lappend judged $cell
            lappend jobs [list [file join $build mag $cell.mag] [file join $build spice $cell.spice] \
                [list $leaves] [file join $build checks $cell] $checks $call]
        }
    }
    set drawn [lmap {cell call checks} $catalogue {lindex $call 0}]
    foreach procedure $procedures {
        if {$procedure ni $drawn} {
            error "no catalogue cell is drawn by $procedure"
        }
    }

    set judgements [dict create]
    foreach cell $judged results [judge_all $jobs] {
        dict set judgements $cell $results
    }
    set failed 0
    set total 0
    set lines {}
    foreach {cell call checks} $catalogue {
        set results [list catalogue [confirm_checks $call $checks]]
        if {[dict exists $judgements $cell]} {
            lappend results {*}[dict get $judgements $cell]
        }
        lassign [report_lines $cell $results] more count
        lappend lines {*}$more
        incr failed $count
        incr total [expr {[llength $results] / 2}]
    }
    lassign [report_lines [file tail $config] [list lists [confirm_signoff $cells $config]]] more count
    lappend lines {*}$more
    incr failed $count
    incr total

    write_report [file join $build checks report.txt] $lines
    return [list $failed $total]
}

# Writes the report lines to a file and prints the failures among them
proc check::write_report {path lines} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    foreach line $lines {
        if {[string match FAIL* $line]} {
            puts $line
        }
    }
}

# BLOCKS
# Each block's layout and LVS netlist from build/, its tiles read from build/mag,
# judged by the block checks side by side. Writes build/checks/blocks.txt and
# prints its failures; returns {failed total}.

namespace eval check {
    variable block_checks {grid rails quad mim pair}
}

proc check::judge_blocks {build leaves blocks} {
    variable block_checks
    if {[llength $blocks] == 0} {
        error "no block named"
    }
    set jobs {}
    foreach block $blocks {
        lappend jobs [list [file join $build mag $block.mag] [file join $build spice $block.spice] \
            [list {*}$leaves [file join $build mag]] [file join $build checks $block] $block_checks ""]
    }
    set failed 0
    set total 0
    set lines {}
    foreach block $blocks results [judge_all $jobs] {
        lassign [report_lines $block $results] more count
        lappend lines {*}$more
        incr failed $count
        incr total [expr {[llength $results] / 2}]
    }
    write_report [file join $build checks blocks.txt] $lines
    return [list $failed $total]
}

# COMMAND LINE
# With no layout, the catalogue's cells from build/, every one or those that
# the procedures given draw, and the blocks given; otherwise one layout, whose
# results go to a file as a Tcl list when -results names one:
#   tclsh checks/run.tcl ?-procedures {cue::quad ...}? ?-blocks {magamp_core ...}? ?-catalogue 0?
#   tclsh checks/run.tcl -layout F.mag -netlist F.spice -leaves DIR -work DIR ?-call CALL? ?-results FILE? CHECK ...

proc check::main {arguments} {
    variable root
    set build [file join $root build]
    set options [dict create -layout "" -netlist "" -leaves [file join $root leaf] -work [file join $build checks one] \
        -call "" -results "" -procedures "" -blocks "" -catalogue 1]
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        if {![dict exists $options $option]} {
            error "unknown option $option"
        }
        dict set options $option $value
    }
    if {[dict get $options -layout] eq ""} {
        if {[llength $arguments] > 0} {
            error "checks are named only with -layout"
        }
        if {[dict get $options -catalogue] ni {0 1}} {
            error "-catalogue takes 0 or 1"
        }
        if {![dict get $options -catalogue] && [dict get $options -blocks] eq ""} {
            error "nothing to judge: no catalogue and no block"
        }
        set failed 0
        if {[dict get $options -catalogue]} {
            lassign [judge_catalogue [file join $root tiles catalogue.tcl] $build [file join $root leaf] \
                [file join $root signoff tiles.toml] [dict get $options -procedures]] failed total
            set which [expr {[dict get $options -procedures] eq "" ? "" : " (layouts of [join [dict get $options -procedures] {, }] only)"}]
            puts "checks: $failed of $total failed$which; report in build/checks/report.txt"
        }
        if {[dict get $options -blocks] ne ""} {
            lassign [judge_blocks $build [list [file join $root leaf]] [dict get $options -blocks]] block_failed total
            puts "checks: $block_failed of $total failed on the blocks [join [dict get $options -blocks] {, }]; report in build/checks/blocks.txt"
            incr failed $block_failed
        }
        return $failed
    }
    if {[llength $arguments] == 0} {
        error "no check named"
    }
    set results [judge [dict get $options -layout] [dict get $options -netlist] \
        [dict get $options -leaves] [dict get $options -work] $arguments [dict get $options -call]]
    if {[dict get $options -results] ne ""} {
        set handle [open [dict get $options -results] w]
        puts $handle $results
        close $handle
    }
    set failed [report [file rootname [file tail [dict get $options -layout]]] $results]
    puts "checks: $failed of [llength $arguments] failed"
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {check::main $argv} failed]} {
        puts "checks: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
