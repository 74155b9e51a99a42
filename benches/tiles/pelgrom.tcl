namespace eval pelgrom {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable band 1.4                   ;# measured over estimated sigma, either way
    variable functions {sqrt exp log abs min max pow}

    # Values that signoff writes into every mismatch sample deck. They are
    # applied over the kit files, as the deck's own .param lines are.
    variable switches {
        mc_mm_switch 1
        mc_pr_switch 0
        mismatch_factor 1
        corner_factor 1
        process_mc_factor 1
    }
}

# MODEL FILES

proc pelgrom::kit_dir {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "pelgrom: PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A libs.tech combined]
}

# Plain decimal numbers only: Tcl also takes nan, inf and hex as doubles
proc pelgrom::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc pelgrom::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "pelgrom: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Statements of a SPICE text, comments dropped and continuations joined
proc pelgrom::statements {text} {
    set result {}
    set current ""
    foreach line [split $text \n] {
        regsub {;.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            append current " " [string range $line 1 end]
            continue
        }
        if {$current ne ""} {
            lappend result $current
        }
        set current $line
    }
    if {$current ne ""} {
        lappend result $current
    }
    return $result
}

# NAME = VALUE pairs of one statement, names in lower case
proc pelgrom::assignments {statement} {
    set result {}
    set pattern {([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)}
    foreach {all name value} [regexp -all -inline $pattern $statement] {
        lappend result [string tolower $name] $value
    }
    return $result
}

proc pelgrom::global_scope {kit} {
    variable switches
    set scope {}
    foreach name {models_global.spice parameters_fet_tt.spice} {
        foreach statement [statements [slurp [file join $kit continuous $name]]] {
            if {[regexp -nocase {^\.param\s} $statement]} {
                set scope [dict merge $scope [assignments $statement]]
            }
        }
    }
    return [dict merge $scope $switches]
}

# Parameters of the device's subcircuit and of its one transistor
proc pelgrom::device_cards {kit device} {
    if {![regexp {^\w+$} $device]} {
        error "pelgrom: bad device name '$device'"
    }
    set path [file join $kit continuous models_fet.spice]
    set text [slurp $path]
    if {![regexp -nocase -line -indices "^\\.subckt\\s+$device\\s.*\$" $text header]} {
        error "pelgrom: $path has no subcircuit $device"
    }
    if {![regexp -nocase -line -indices -start [lindex $header 1] {^\.ends\M} $text ends]} {
        error "pelgrom: subcircuit $device in $path has no .ends"
    }
    set block [statements [string range $text [lindex $header 0] [lindex $ends 0]-1]]

    set scope {}
    set transistor {}
    foreach statement $block {
        if {[regexp -nocase {^\.(subckt|param)\s} $statement]} {
            set scope [dict merge $scope [assignments $statement]]
        } elseif {[regexp -nocase {^m} $statement]} {
            if {$transistor ne ""} {
                error "pelgrom: subcircuit $device holds more than one transistor"
            }
            set transistor [assignments $statement]
        }
    }
    if {![dict exists $transistor delvto]} {
        error "pelgrom: the transistor of $device has no delvto"
    }
    # Every AGAUSS call is its own draw, so one draw stands for the whole term.
    set draws [regexp -all -nocase {agauss\s*\(} [join $block \n]]
    if {$draws != 1} {
        error "pelgrom: $device makes $draws mismatch draws, not one"
    }
    return [list $scope $transistor]
}

# EXPRESSIONS
# A SPICE expression is turned into a Tcl one, name by name, so that an
# unknown name or a stray character fails instead of reading as zero.

proc pelgrom::evaluate {text scope {depth 0}} {
    variable functions
    if {$depth > 25} {
        error "pelgrom: parameters nest too deep at '$text'"
    }
    set text [string trim $text]
    if {[regexp {^\{(.*)\}$} $text -> inner] || [regexp {^'(.*)'$} $text -> inner]} {
        set text $inner
    }
    regsub -all -nocase {agauss\s*\(\s*0\s*,\s*1(?:\.0*)?\s*,\s*1\s*\)} $text { draw__ } text

    set tokens [regexp -all -inline {[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?|[A-Za-z_]\w*|\S} $text]
    set result ""
    for {set i 0} {$i < [llength $tokens]} {incr i} {
        set token [lindex $tokens $i]
        if {[string is digit -strict $token]} {
            append result $token.0
        } elseif {[is_number $token]} {
            append result $token
        } elseif {[regexp {^[A-Za-z_]\w*$} $token]} {
            set name [string tolower $token]
            if {[lindex $tokens $i+1] eq "("} {
                if {$name ni $functions} {
                    error "pelgrom: unknown function $token in '$text'"
                }
                append result $name
            } elseif {[dict exists $scope $name]} {
                append result ([evaluate [dict get $scope $name] $scope [expr {$depth + 1}]])
            } else {
                error "pelgrom: parameter $token not found"
            }
        } elseif {$token in {+ - * / ( ) ,}} {
            append result $token
        } else {
            error "pelgrom: cannot read '$text'"
        }
    }
    if {[catch {expr $result} value] || ![is_number $value]} {
        error "pelgrom: cannot evaluate '$text'"
    }
    return $value
}

# ESTIMATES

# Threshold sigma of one device of W x L um, in V
proc pelgrom::unit_sigma {kit device w l} {
    foreach value [list $w $l] {
        if {![is_number $value] || $value <= 0} {
            error "pelgrom: $device needs a positive area, not w=$w l=$l"
        }
    }
    lassign [device_cards $kit $device] local transistor
    set scope [dict merge [global_scope $kit] $local [dict create l $l w $w]]
    set delvto [dict get $transistor delvto]

    set shift {}
    foreach draw {-1 0 1} {
        dict set scope draw__ $draw
        lappend shift [evaluate $delvto $scope]
    }
    lassign $shift low middle high
    set sigma [expr {$high - $middle}]
    if {$sigma <= 0} {
        error "pelgrom: $device draws no threshold mismatch"
    }
    if {abs(($middle - $low) - $sigma) > 1e-6 * $sigma} {
        error "pelgrom: the threshold of $device is not linear in its draw"
    }
    return $sigma
}

proc pelgrom::check_units {units} {
    if {![string is integer -strict $units] || $units < 1} {
        error "pelgrom: bad unit count '$units'"
    }
}

# Offset sigma of two sides of UNITS devices each, in V
proc pelgrom::pair_sigma {unit units} {
    check_units $units
    return [expr {$unit * sqrt(2.0 / $units)}]
}

# Output current error sigma of a UNITS : UNITS mirror, in %
proc pelgrom::mirror_sigma {unit units gm_over_id} {
    check_units $units
    if {![is_number $gm_over_id] || $gm_over_id <= 0} {
        error "pelgrom: bad gm/Id '$gm_over_id'"
    }
    return [expr {100.0 * $gm_over_id * $unit * sqrt(2.0 / $units)}]
}

# OPERATING POINT

proc pelgrom::read_gm_over_id {output} {
    foreach line [split $output \n] {
        if {[regexp {^\s*((Error|ERROR|Fatal)\M|error:)} $line]} {
            error "pelgrom: ngspice says '[string trim $line]'"
        }
    }
    if {![regexp -line {^gm_over_id\s*=\s*(\S+)\s*$} $output -> value]
            || ![is_number $value] || $value <= 0} {
        error "pelgrom: ngspice printed no gm_over_id"
    }
    return $value
}

# gm/Id of the mirror's unit with the kit's typical models, at the deck's own
# 2.5 uA or at CURRENT in A
proc pelgrom::gm_over_id {kit work {current ""}} {
    variable here
    set library [file join $kit sky130.lib.spice]
    slurp $library
    set lines [split [slurp [file join $here unit_op.sp]] \n]
    if {$current ne ""} {
        if {![is_number $current] || $current <= 0} {
            error "pelgrom: bad unit current '$current'"
        }
        set index [lsearch -regexp $lines {^Iunit\s}]
        if {$index < 0} {
            error "pelgrom: unit_op.sp has no Iunit source"
        }
        set source [regexp -all -inline {\S+} [lindex $lines $index]]
        lset lines $index [join [lreplace $source 3 end $current] " "]
    }

    file mkdir $work
    set handle [open [file join $work .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $handle
    set deck [file join $work unit_op.sp]
    set handle [open $deck w]
    puts $handle [lindex $lines 0]
    puts $handle ".lib $library tt"
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle

    if {[catch {exec env SPICE_USERINIT_DIR=$work ngspice -b $deck 2>@1} output]} {
        error "pelgrom: ngspice failed on $deck: [lindex [split [string trim $output] \n] end]"
    }
    return [read_gm_over_id $output]
}

# MEASURED SIGMAS

proc pelgrom::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    foreach char [split $line ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "," && !$quoted} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "pelgrom: unbalanced quote in '$line'"
    }
    lappend fields $field
    return $fields
}

# Lines {row where value netlist} of signoff's values.csv files for the given rows
proc pelgrom::measured {paths rows} {
    set result {}
    foreach path $paths {
        set lines [split [string trim [slurp $path]] \n]
        set header [csv_fields [lindex $lines 0]]
        foreach column {row where value netlist} {
            set index($column) [lsearch -exact $header $column]
            if {$index($column) < 0} {
                error "pelgrom: $path has no $column column"
            }
        }
        foreach line [lrange $lines 1 end] {
            set fields [csv_fields $line]
            if {[llength $fields] != [llength $header]} {
                error "pelgrom: $path has a garbled line '$line'"
            }
            set row [lindex $fields $index(row)]
            if {$row ni $rows} {
                continue
            }
            set value [lindex $fields $index(value)]
            if {![is_number $value]} {
                error "pelgrom: $path gives $row a value of '$value'"
            }
            lappend result [list $row [lindex $fields $index(where)] $value [lindex $fields $index(netlist)]]
        }
    }
    return $result
}

proc pelgrom::agrees {estimate measured} {
    variable band
    if {$estimate <= 0 || $measured <= 0} {
        error "pelgrom: sigmas must be positive, not $estimate and $measured"
    }
    set ratio [expr {double($measured) / $estimate}]
    return [expr {$ratio <= $band && $ratio >= 1.0 / $band}]
}

# MAIN

proc pelgrom::main {arguments} {
    variable root
    set kit [kit_dir]
    set pfet [unit_sigma $kit sky130_fd_pr__pfet_01v8 4 4]
    set nfet [unit_sigma $kit sky130_fd_pr__nfet_01v8 4 4]
    set gm [gm_over_id $kit [file join $root build pelgrom]]
    set estimates [dict create \
        pair_offset_sigma [expr {1e3 * [pair_sigma $pfet 8]}] \
        mirror_error_sigma [mirror_sigma $nfet 4 $gm]]

    puts [format "pfet_01v8 4/4 unit    sigma(Vt) %.4f mV" [expr {1e3 * $pfet}]]
    puts [format "nfet_01v8 4/4 unit    sigma(Vt) %.4f mV, gm/Id %.3f /V at 2.5 uA" [expr {1e3 * $nfet}] $gm]
    puts [format "pair_offset_sigma     estimate %.4f mV" [dict get $estimates pair_offset_sigma]]
    puts [format "mirror_error_sigma    estimate %.4f %%" [dict get $estimates mirror_error_sigma]]
    if {[llength $arguments] == 0} {
        return 0
    }

    set status 0
    set seen {}
    foreach entry [measured $arguments [dict keys $estimates]] {
        lassign $entry row where value netlist
        set estimate [dict get $estimates $row]
        set verdict [expr {[agrees $estimate $value] ? "agrees" : "DISAGREES"}]
        puts [format "%-21s measured %.4f (%s, %s), ratio %.3f, %s" \
            $row $value $netlist $where [expr {$value / $estimate}] $verdict]
        if {$verdict ne "agrees"} {
            set status 1
        }
        lappend seen $row
    }
    foreach row [dict keys $estimates] {
        if {$row ni $seen} {
            puts "$row: no measured sigma in [join $arguments {, }]"
            set status 1
        }
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pelgrom::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
