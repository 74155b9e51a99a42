namespace eval res {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable temperatures {0 27 85}
    variable current 5e-6            ;# the generator's branch current
    variable units 4
    variable limits {35000 40000}    ;# string at tt, 27 C, in ohms
}

# DECK
# One unit and a string of units, each fed from its own current source, read at
# every temperature by one ngspice run.

proc res::deck {library twin units temperatures current} {
    if {![string is integer -strict $units] || $units < 1} {
        error "res: units must be a positive integer, got '$units'"
    }
    set lines [list "* res_high_unit and a string of $units at tt" \
        ".lib $library tt" ".include $twin" \
        "Iunit 0 unit $current" "Xunit unit 0 0 res_high_unit" \
        "Istring 0 s0 $current"]
    for {set i 1} {$i <= $units} {incr i} {
        set low [expr {$i == $units ? "0" : "s$i"}]
        lappend lines "Xs$i s[expr {$i - 1}] $low 0 res_high_unit"
    }
    lappend lines .control "set num_threads=1"
    foreach temperature $temperatures {
        lappend lines "option temp=$temperature" op \
            "let unit_ohm = v(unit) / $current" \
            "let string_ohm = v(s0) / $current" \
            "echo \"RESULT $temperature \$&unit_ohm \$&string_ohm\""
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# RESULTS
# ngspice output to a dict: temperature -> {unit_ohm string_ohm}

proc res::parse {output temperatures} {
    set results [dict create]
    foreach line [split $output \n] {
        if {![string match RESULT* [string trim $line]]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "res: unparsed result line '$line'"
        }
        lassign $fields tag temperature unit chain
        # string is double takes nan and inf, which ngspice prints for a failed op
        foreach value [list $temperature $unit $chain] {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                error "res: unparsed result line '$line'"
            }
        }
        if {$unit <= 0 || $chain <= 0} {
            error "res: resistance not positive in '$line'"
        }
        if {[dict exists $results $temperature]} {
            error "res: temperature $temperature reported twice"
        }
        dict set results $temperature [list $unit $chain]
    }
    if {[dict size $results] == 0} {
        error "res: ngspice printed no result"
    }
    foreach temperature $temperatures {
        if {![dict exists $results $temperature]} {
            error "res: no result at $temperature C"
        }
    }
    if {[dict size $results] != [llength $temperatures]} {
        error "res: results at {[dict keys $results]}, expected {$temperatures}"
    }
    return $results
}

# Slope at the middle temperature of the parabola through three points, in
# ppm/C of the value there, its curvature in ppm/C^2, and the box figure
# (max - min) / (value at the middle x span) in ppm/C.
proc res::coefficient {points} {
    if {[llength $points] != 3} {
        error "res: a coefficient needs three {temperature value} points"
    }
    set points [lsort -real -index 0 $points]
    lassign $points first middle last
    lassign $first t0 r0
    lassign $middle t1 r1
    lassign $last t2 r2
    if {$t0 == $t1 || $t1 == $t2} {
        error "res: temperatures must differ"
    }
    set slope [expr {$r0 * ($t1 - $t2) / (($t0 - $t1) * ($t0 - $t2)) \
        + $r1 * (2.0 * $t1 - $t0 - $t2) / (($t1 - $t0) * ($t1 - $t2)) \
        + $r2 * ($t1 - $t0) / (($t2 - $t0) * ($t2 - $t1))}]
    set curvature [expr {$r0 / (($t0 - $t1) * ($t0 - $t2)) \
        + $r1 / (($t1 - $t0) * ($t1 - $t2)) \
        + $r2 / (($t2 - $t0) * ($t2 - $t1))}]
    set values [lsort -real [list $r0 $r1 $r2]]
    set box [expr {([lindex $values end] - [lindex $values 0]) / ($r1 * ($t2 - $t0))}]
    return [dict create slope [expr {1e6 * $slope / $r1}] \
        curvature [expr {1e6 * $curvature / $r1}] box [expr {1e6 * $box}]]
}

# String resistance against the limits; returns the failures
proc res::judge {results limits} {
    lassign $limits low high
    if {![dict exists $results 27]} {
        error "res: no result at 27 C"
    }
    set chain [lindex [dict get $results 27] 1]
    if {$chain < $low || $chain > $high} {
        return [list [format "string is %.0f ohm at 27 C, outside %g to %g ohm" $chain $low $high]]
    }
    return {}
}

# RUN

proc res::main {} {
    variable root
    variable temperatures
    variable current
    variable units
    variable limits
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "res: PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech ngspice sky130.lib.spice]
    set twin [file join $root leaf res_high_unit.spice]
    foreach path [list $library $twin] {
        if {![file readable $path]} {
            error "res: cannot read $path"
        }
    }
    set work [file join $root build studies res_high_unit]
    file mkdir $work
    set path [file join $work unit.sp]
    set handle [open $path w]
    puts -nonewline $handle [deck $library $twin $units $temperatures $current]
    close $handle
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "res: ngspice failed: [string range $output end-400 end]"
    }
    set results [parse $output $temperatures]

    puts [format "%-6s %12s %12s" "T (C)" "unit (ohm)" "string (ohm)"]
    set unit_points {}
    set chain_points {}
    foreach temperature $temperatures {
        lassign [dict get $results $temperature] unit chain
        puts [format "%-6s %12.1f %12.1f" $temperature $unit $chain]
        lappend unit_points [list $temperature $unit]
        lappend chain_points [list $temperature $chain]
    }
    foreach name {unit string} points [list $unit_points $chain_points] {
        set figures [coefficient $points]
        puts [format "%-6s slope at 27 C %.1f ppm/C, curvature %.3f ppm/C^2, box %.1f ppm/C" \
            $name [dict get $figures slope] [dict get $figures curvature] [dict get $figures box]]
    }
    set failures [judge $results $limits]
    foreach failure $failures {
        puts "FAIL: $failure"
    }
    return [expr {[llength $failures] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {res::main} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
