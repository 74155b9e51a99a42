namespace eval op {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable top magamp_top
    variable blocks {design/magamp_top.spice design/magamp_bias.spice design/magamp_core.spice}
    variable instance xdut
    variable parallel 2                 ;# ngspice processes at once
    variable seconds 600                ;# backstop for a hung ngspice, per process
    variable spread_limit 1.0           ;# %, Ibias from any initial guess against the plain op
    variable hand_limit 3.0             ;# %, Ibias at tt against the hand analysis
    variable guesses {
        vbp {0 0.4 0.8 1.2 vdd}
        xbias.o1 {0 0.6 1.2}
    }
    # The start-up branch sits in triode or off once the generator runs.
    variable startup {Xpullup1 Xpullup2 Xpullup3 Xsense Xpulldown}

    # Budget: quantity and the groups of devices it is taken over
    variable budgets {
        tail_mv     {margin    {{Xcore Xsources A}}}
        op1_out_mv  {margin    {{Xbias Xop1_pair B}}}
        op1_in_mv   {margin    {{Xbias Xop1_pair A}}}
        op1_tail_mv {margin    {{Xbias Xop1_tail B}}}
        m1b_vov_mv  {overdrive {{Xbias Xgenerator A}}}
        pair_vov_mv {gm_ratio  {{Xcore Xpair A} {Xcore Xpair B}}}
    }
    variable currents {
        ibias_ua    {Xbias Xgenerator A}
        m5_ua       {Xcore Xsources A}
        m7_ua       {Xcore Xsources B}
        op1_tail_ua {Xbias Xop1_tail B}
    }
}
source [file join $op::root analysis magamp.tcl]
source [file join $op::root checks jobs.tcl]

# NETLIST

# Subcircuits of the files and of everything they include: name -> {ports body}
proc op::subcircuits {paths} {
    set subcircuits [dict create]
    set read {}
    set queue [lmap path $paths {file normalize $path}]
    while {[llength $queue] > 0} {
        set queue [lassign $queue path]
        if {$path in $read} {
            continue
        }
        lappend read $path
        set name ""
        foreach statement [pelgrom::statements [pelgrom::slurp $path]] {
            set words [regexp -all -inline {\S+} $statement]
            set keyword [string tolower [lindex $words 0]]
            switch -- $keyword {
                .include {
                    set target [string trim [lindex $words 1] {"'}]
                    lappend queue [file normalize [file join [file dirname $path] $target]]
                }
                .subckt {
                    if {$name ne ""} {
                        error "op: $path opens [lindex $words 1] inside $name"
                    }
                    set name [lindex $words 1]
                    set ports [lrange $words 2 end]
                    set body {}
                }
                .ends {
                    if {$name eq ""} {
                        error "op: $path has a stray .ends"
                    }
                    set entry [list $ports $body]
                    if {[dict exists $subcircuits $name] && [dict get $subcircuits $name] ne $entry} {
                        error "op: two different subcircuits named $name"
                    }
                    dict set subcircuits $name $entry
                    set name ""
                }
                default {
                    if {$name ne ""} {
                        lappend body $words
                    } elseif {[string index $keyword 0] ne "."} {
                        error "op: $path has '$statement' outside a subcircuit"
                    }
                }
            }
        }
        if {$name ne ""} {
            error "op: subcircuit $name in $path has no .ends"
        }
    }
    return $subcircuits
}

# Every MOS device under CELL: a list of {path model}, the path a list of
# instance names below CELL
proc op::devices {subcircuits cell {path {}}} {
    if {![dict exists $subcircuits $cell]} {
        error "op: no subcircuit $cell"
    }
    set devices {}
    foreach words [lindex [dict get $subcircuits $cell] 1] {
        set name [lindex $words 0]
        if {![string match -nocase x* $name]} {
            error "op: $cell holds '$name', which is no subcircuit instance"
        }
        set nodes [lsearch -all -inline -not [lrange $words 1 end] *=*]
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        if {[dict exists $subcircuits $model]} {
            set ports [lindex [dict get $subcircuits $model] 0]
            if {[llength $nodes] != [llength $ports]} {
                error "op: $name in $cell has [llength $nodes] nodes, $model has [llength $ports] ports"
            }
            lappend devices {*}[devices $subcircuits $model [list {*}$path $name]]
        } elseif {[regexp {^sky130_fd_pr__[np]fet_01v8$} $model]} {
            lappend devices [list [list {*}$path $name] $model]
        } elseif {![string match sky130_fd_pr__* $model]} {
            error "op: $name in $cell is a $model, which no file defines"
        }
    }
    return $devices
}

proc op::display {path} {
    return [join $path .]
}

# ngspice's name for a device under the bench's instance of the top cell
proc op::vector {device} {
    variable instance
    lassign $device path model
    return "@m.$instance.[string tolower [join $path .]].m$model"
}

proc op::role {path} {
    variable startup
    foreach name $path {
        if {[string match -nocase xdummy* $name]} {
            return dummy
        }
    }
    if {[string equal -nocase [lindex $path 0] Xbias] && [lsearch -nocase $startup [lindex $path 1]] >= 0} {
        return startup
    }
    return active
}

# Member of a group {BLOCK TILE LETTER}: the unit's name in the tile is the
# letter followed by its number
proc op::member {path group} {
    lassign $group block tile letter
    return [expr {[string equal -nocase [lindex $path 0] $block] \
        && [string equal -nocase [lindex $path 1] $tile] \
        && [regexp -nocase "^X${letter}\\d+\$" [lindex $path 2]]}]
}

# DECKS

proc op::bench {corner} {
    variable root
    variable blocks
    variable top
    variable instance
    lassign $hand::feedback r1 r2
    set common $hand::common_mode
    set lines [list "* $top operating point at [dict get $corner name]"]
    lappend lines {*}[kit::header [pelgrom::kit_dir] $corner]
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    foreach block $blocks {
        lappend lines ".include [file join $root $block]"
    }

    # reference chosen so that OUT sits at mid-supply
    lappend lines "" "Vsup vdd 0 {vdd}" "Vq vssq 0 0" "Vinp inp 0 $common" \
        "Vref ref 0 {$common - (vdd / 2 - $common) * [expr {double($r1) / $r2}]}" \
        "R1 inn ref $r1" "R2 out inn $r2" "Cload out 0 $hand::load" \
        "$instance vdd 0 vssq inp inn out $top"
    return $lines
}

proc op::deck {corner devices} {
    set lines [bench $corner]
    lappend lines "" .control "set num_threads=1" op \
        {echo "SUPPLY $&i(vsup)"} {echo "QUAD $&i(vq)"}
    foreach device $devices {
        set vector [vector $device]
        set fields [lmap quantity {id vds vgs vdsat vth gm} {format {$&%s[%s]} $vector $quantity}]
        lappend lines "echo \"DEV [display [lindex $device 0]] [join $fields { }]\""
    }
    lappend lines {echo "END"} .endc .end
    return "[join $lines \n]\n"
}

# Guesses as {vbp o1} pairs, VDD taken at the corner's supply
proc op::guesses {vdd} {
    variable guesses
    set result {}
    foreach vbp [dict get $guesses vbp] {
        foreach o1 [dict get $guesses xbias.o1] {
            lappend result [list [string map [list vdd $vdd] $vbp] $o1]
        }
    }
    return $result
}

# Every guess in one process: alterparam changes the nodeset's parameters and
# reset reloads the circuit with them.
proc op::state_deck {corner m1b} {
    variable instance
    set lines [bench $corner]
    lappend lines ".param vbp_guess=0 o1_guess=0" \
        ".nodeset v($instance.vbp)={vbp_guess} v($instance.xbias.o1)={o1_guess}" \
        "" .control "set num_threads=1"
    set vector [vector $m1b]
    foreach guess [guesses [dict get $corner vdd]] {
        lassign $guess vbp o1
        lappend lines "alterparam vbp_guess=$vbp" "alterparam o1_guess=$o1" reset op \
            "echo \"STATE $vbp $o1 \$&$vector\[id\]\""
    }
    lappend lines {echo "END"} .endc .end
    return "[join $lines \n]\n"
}

# PARSING

proc op::number {value what} {
    if {![pelgrom::is_number $value]} {
        error "op: ngspice gave '$value' for $what"
    }
    return $value
}

proc op::errors {text} {
    foreach line [split $text \n] {
        if {[regexp {(^|[^A-Za-z])(Error|ERROR|Fatal)\M|\merror:} $line]} {
            error "op: ngspice says '[string trim $line]'"
        }
    }
}

proc op::screen {output} {
    if {[string trim $output] eq ""} {
        error "op: ngspice printed nothing"
    }
    errors $output
    if {![regexp -line {^END\s*$} $output]} {
        error "op: ngspice output ends early"
    }
}

# Plain op: {supply A quad A devices {name {id vds vgs vdsat vth gm}}}
proc op::parse {output devices} {
    screen $output
    set result [dict create devices [dict create]]
    foreach line [split $output \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            SUPPLY - QUAD {
                set key [string tolower [lindex $fields 0]]
                if {[llength $fields] != 2} {
                    error "op: unparsed ngspice line '$line'"
                }
                if {[dict exists $result $key]} {
                    error "op: ngspice printed $key twice"
                }
                dict set result $key [number [lindex $fields 1] $key]
            }
            DEV {
                set name [lindex $fields 1]
                if {[llength $fields] != 8} {
                    error "op: unparsed ngspice line '$line'"
                }
                if {[dict exists $result devices $name]} {
                    error "op: ngspice printed $name twice"
                }
                set values [lmap value [lrange $fields 2 end] quantity {id vds vgs vdsat vth gm} {
                    number $value "$name $quantity"
                }]
                dict set result devices $name $values
            }
        }
    }
    foreach key {supply quad} {
        if {![dict exists $result $key]} {
            error "op: ngspice printed no [string toupper $key] line"
        }
    }
    foreach device $devices {
        set name [display [lindex $device 0]]
        if {![dict exists $result devices $name]} {
            error "op: ngspice printed no DEV line for $name"
        }
    }
    if {[dict size [dict get $result devices]] != [llength $devices]} {
        error "op: ngspice printed [dict size [dict get $result devices]] devices, the netlist has [llength $devices]"
    }
    return $result
}

# Guessed ops: a list of {vbp o1 ibias}, one for each guess
proc op::parse_states {output guesses} {
    screen $output
    set states {}
    foreach line [split $output \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "STATE"} {
            continue
        }
        if {[llength $fields] != 4} {
            error "op: unparsed ngspice line '$line'"
        }
        lappend states [lmap value [lrange $fields 1 end] {number $value "state Ibias"}]
    }
    if {[llength $states] != [llength $guesses]} {
        error "op: ngspice printed [llength $states] guessed states, the bench has [llength $guesses]"
    }
    foreach state $states guess $guesses {
        foreach have [lrange $state 0 1] want $guess {
            if {abs($have - $want) > 1e-9} {
                error "op: guessed state {[lrange $state 0 1]} where {$guess} was due"
            }
        }
    }
    return $states
}

# FIGURES

proc op::quantities {values} {
    lassign [lmap value $values {expr {abs($value)}}] id vds vgs vdsat vth gm
    return [dict create \
        region [expr {$vds >= $vdsat ? "saturation" : "triode"}] \
        weak [expr {$vgs < $vth}] \
        margin [expr {1e3 * ($vds - $vdsat)}] \
        overdrive [expr {1e3 * ($vgs - $vth)}] \
        gm_ratio [expr {$gm > 0 ? 2e3 * $id / $gm : "none"}] \
        id $id]
}

# Least of a quantity over the devices of some groups: {value device}
proc op::least {result devices groups quantity} {
    set least ""
    foreach device $devices {
        set path [lindex $device 0]
        set inside 0
        foreach group $groups {
            set inside [expr {$inside || [member $path $group]}]
        }
        if {!$inside} {
            continue
        }
        set name [display $path]
        set value [dict get [quantities [dict get $result devices $name]] $quantity]
        if {![string is double -strict $value]} {
            error "op: $name has no $quantity"
        }
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value $name]
        }
    }
    if {$least eq ""} {
        error "op: no device in [join $groups {, }]"
    }
    return $least
}

proc op::group_current {result devices group} {
    set total 0.0
    set count 0
    foreach device $devices {
        if {[member [lindex $device 0] $group]} {
            set total [expr {$total + abs([lindex [dict get $result devices [display [lindex $device 0]]] 0])}]
            incr count
        }
    }
    if {$count == 0} {
        error "op: no device in $group"
    }
    return $total
}

# One corner's figures from its parsed op
proc op::figures {result devices} {
    variable budgets
    variable currents
    set figures [dict create \
        supply_ua [expr {-1e6 * [dict get $result supply]}] \
        quad_ua [expr {1e6 * [dict get $result quad]}]]
    dict for {name group} $currents {
        dict set figures $name [expr {1e6 * [group_current $result $devices $group]}]
    }
    dict for {name entry} $budgets {
        lassign $entry quantity groups
        dict set figures budgets $name [least $result $devices $groups $quantity]
    }

    set least ""
    set triode {}
    set rows {}
    foreach device $devices {
        set path [lindex $device 0]
        set name [display $path]
        set role [role $path]
        set quantities [quantities [dict get $result devices $name]]
        dict with quantities {}
        lappend rows [list $name [string range [lindex $device 1] 14 17] $role $region $margin $id $weak]
        if {$role ne "active"} {
            continue
        }
        if {$region ne "saturation"} {
            lappend triode [list $name $margin]
        }
        if {$least eq "" || $margin < [lindex $least 0]} {
            set least [list $margin $name]
        }
    }
    dict set figures saturation $least
    dict set figures triode $triode
    dict set figures rows $rows
    return $figures
}

# Worst corner of a budget, the least value: {value corner device}
proc op::worst {figures name} {
    set worst ""
    dict for {corner entry} $figures {
        lassign [dict get $entry budgets $name] value device
        if {$worst eq "" || $value < [lindex $worst 0]} {
            set worst [list $value $corner $device]
        }
    }
    if {$worst eq ""} {
        error "op: no corner to judge $name on"
    }
    return $worst
}

# Greatest departure of a guessed state's Ibias from the plain op's, in %
proc op::spread {ibias states} {
    if {!($ibias > 0)} {
        error "op: Ibias of the plain op is $ibias"
    }
    set spread 0.0
    set guess ""
    foreach state $states {
        lassign $state vbp o1 current
        set departure [expr {100.0 * abs($current / $ibias - 1)}]
        if {$guess eq "" || $departure > $spread} {
            set spread $departure
            set guess [list $vbp $o1]
        }
    }
    return [list $spread $guess]
}

proc op::limit {name} {
    if {![dict exists $hand::budgets $name]} {
        error "op: the hand analysis has no limit for $name"
    }
    return [dict get $hand::budgets $name]
}

# Failure lines of every corner: figures and states keyed by corner, hand by
# corner the hand analysis's budget dict
proc op::verdict {figures states hand} {
    variable budgets
    variable spread_limit
    variable hand_limit
    set failures {}
    dict for {corner entry} $figures {
        foreach item [dict get $entry triode] {
            lassign $item device margin
            lappend failures "$device at $corner is in triode (Vds - Vdsat [format %.1f $margin] mV)"
        }
        foreach name [dict keys $budgets] {
            lassign [limit $name] bound limit unit
            lassign [dict get $entry budgets $name] value device
            if {$bound eq "max" ? $value > $limit : $value < $limit} {
                lappend failures "$name at $corner is [format %.4g $value] $unit on $device, [expr {$bound eq "max" ? "above" : "below"}] $limit $unit"
            }
        }
        if {![dict exists $states $corner]} {
            lappend failures "no guessed states at $corner"
        } else {
            lassign [spread [dict get $entry ibias_ua] [lmap state [dict get $states $corner] {
                lreplace $state 2 2 [expr {1e6 * [lindex $state 2]}]
            }]] spread guess
            if {$spread > $spread_limit} {
                lappend failures "Ibias at $corner moves by [format %.2f $spread] % from the guess vbp [lindex $guess 0] V, o1 [lindex $guess 1] V, beyond $spread_limit %"
            }
        }
    }
    if {[dict exists $figures tt]} {
        if {![dict exists $hand tt ibias_ua]} {
            lappend failures "no hand Ibias at tt"
        } else {
            set simulated [dict get $figures tt ibias_ua]
            set expected [dict get $hand tt ibias_ua]
            set departure [expr {100.0 * ($simulated / $expected - 1)}]
            if {abs($departure) > $hand_limit} {
                lappend failures "Ibias at tt is [format %.3f $simulated] uA, [format %+.2f $departure] % from the hand value [format %.3f $expected] uA, beyond $hand_limit %"
            }
        }
    }
    return $failures
}

# REPORT

proc op::row {cells} {
    return "| [join $cells { | }] |"
}

proc op::report {figures states hand} {
    set lines {}
    dict for {corner entry} $figures {
        lappend lines "DEVICES $corner" \
            [row {Device Type Role Region "Vds - Vdsat (mV)" "Id (uA)" Inversion}]
        foreach device [dict get $entry rows] {
            lassign $device name type role region margin id weak
            lappend lines [row [list $name $type $role $region [format %.1f $margin] \
                [format %.4g [expr {1e6 * $id}]] [expr {$weak ? "weak" : "strong"}]]]
        }
        lappend lines ""
    }

    lappend lines "CURRENTS" [row {Corner "Supply (uA)" "Supply, hand" "Ibias (uA)" "Ibias, hand" \
        "Quad (uA)" "M5 (uA)" "M7 (uA)" "OP1 tail (uA)"}]
    dict for {corner entry} $figures {
        set cells [list $corner]
        foreach name {supply_ua ibias_ua} {
            lappend cells [format %.4g [dict get $entry $name]] [hand_cell $hand $corner $name]
        }
        foreach name {quad_ua m5_ua m7_ua op1_tail_ua} {
            lappend cells [format %.4g [dict get $entry $name]]
        }
        lappend lines [row $cells]
    }

    lappend lines "" "BUDGETS" [row {Budget Limit Corner Simulated Hand Device}]
    foreach name [budget_names] {
        dict for {corner entry} $figures {
            lassign [dict get $entry budgets $name] value device
            lappend lines [row [list $name [limit_text $name] $corner \
                [format %.4g $value] [hand_cell $hand $corner $name] $device]]
        }
    }

    lappend lines "" "WORST CORNERS" [row {Budget Limit Least Corner Device}]
    foreach name [budget_names] {
        lassign [limit $name] bound limit unit
        lassign [worst $figures $name] value corner device
        lappend lines [row [list $name "$limit $unit" [format %.4g $value] $corner $device]]
    }

    lappend lines "" {*}[saturation_table $figures]

    lappend lines "" "STATES" [row {Corner "Ibias (uA)" Guesses "Least (uA)" "Greatest (uA)" "Spread (%)"}]
    dict for {corner entry} $figures {
        if {![dict exists $states $corner]} {
            lappend lines [row [list $corner [format %.4g [dict get $entry ibias_ua]] 0 - - -]]
            continue
        }
        set currents [lmap state [dict get $states $corner] {expr {1e6 * [lindex $state 2]}}]
        set spread [lindex [spread [dict get $entry ibias_ua] [lmap state [dict get $states $corner] current $currents {
            lreplace $state 2 2 $current
        }]] 0]
        lappend lines [row [list $corner [format %.4g [dict get $entry ibias_ua]] [llength $currents] \
            [format %.4g [tcl::mathfunc::min {*}$currents]] [format %.4g [tcl::mathfunc::max {*}$currents]] \
            [format %.3f $spread]]]
    }
    return [join $lines \n]
}

# The part of the report that the step prints: each budget at every corner,
# and the least saturation margin of each corner
proc op::summary {figures} {
    set lines [list "BUDGETS" [row [list Budget Limit {*}[dict keys $figures]]]]
    foreach name [budget_names] {
        set cells [list $name [limit_text $name]]
        dict for {corner entry} $figures {
            lappend cells [format %.4g [lindex [dict get $entry budgets $name] 0]]
        }
        lappend lines [row $cells]
    }
    lappend lines "" {*}[saturation_table $figures]
    return [join $lines \n]
}

proc op::budget_names {} {
    variable budgets
    return [dict keys $budgets]
}

proc op::limit_text {name} {
    lassign [limit $name] bound limit unit
    return "[expr {$bound eq "max" ? "<=" : ">="}] $limit $unit"
}

proc op::saturation_table {figures} {
    set lines [list "SATURATION" [row {Corner "Least Vds - Vdsat (mV)" Device "In triode"}]]
    dict for {corner entry} $figures {
        lassign [dict get $entry saturation] margin device
        set triode [lmap item [dict get $entry triode] {lindex $item 0}]
        lappend lines [row [list $corner [format %.1f $margin] $device [expr {[llength $triode] ? [join $triode {, }] : "none"}]]]
    }
    return $lines
}

proc op::hand_cell {hand corner name} {
    if {![dict exists $hand $corner $name]} {
        return -
    }
    return [format %.4g [dict get $hand $corner $name]]
}

# RUNS

# Runs every job {name deck work}, PARALLEL at a time: name -> {status output
# errors}. Standard error goes to its own file because ngspice's notes there
# would otherwise land inside the lines printed on standard output.
proc op::run_jobs {jobs parallel} {
    variable seconds
    foreach tool {ngspice timeout} {
        if {[auto_execok $tool] eq ""} {
            error "op: $tool is not on the PATH"
        }
    }
    set commands [lmap job $jobs {
        lassign $job name deck work
        list env SPICE_USERINIT_DIR=$work timeout -k 10 $seconds ngspice -b $deck < /dev/null 2> [file rootname $deck].err
    }]
    set results [dict create]
    foreach job $jobs outcome [jobs::run $commands $parallel] {
        lassign $job name deck
        lassign $outcome status output
        dict set results $name [list $status $output [pelgrom::slurp [file rootname $deck].err]]
    }
    return $results
}

proc op::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Output of a finished job, or an error when it failed or timed out
proc op::output {results name} {
    variable seconds
    lassign [dict get $results $name] status output errors
    if {$status == 124 || $status == 137} {
        error "op: ngspice timed out after $seconds s"
    }
    if {$status != 0} {
        error "op: ngspice exited with status $status: [lindex [split [string trim $errors$output] \n] end]"
    }
    errors $errors
    return $output
}

proc op::reason {message} {
    return [regsub {^op: } $message {}]
}

# Runs the corners in WORK: {report failures summary}
proc op::check {work corners} {
    variable root
    variable top
    variable blocks
    variable parallel

    set devices [devices [subcircuits [lmap block $blocks {file join $root $block}]] $top]
    set m1b [lsearch -inline -index 0 -glob $devices {Xbias Xgenerator XA* *}]
    if {$m1b eq ""} {
        error "op: $top has no M1b (Xbias.Xgenerator group A)"
    }

    set kit [hand::read_kit [file join $root analysis kit.txt] $corners]
    set hand [dict create]
    foreach corner $corners {
        dict set hand [dict get $corner name] [hand::budget $kit $corner]
    }

    file mkdir $work
    write [file join $work .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
    set jobs {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach {kind text} [list op [deck $corner $devices] state [state_deck $corner $m1b]] {
            set deck [file join $work $name $kind.sp]
            write $deck $text
            lappend jobs [list $name/$kind $deck $work]
        }
    }
    set results [run_jobs $jobs $parallel]

    set failures {}
    set figures [dict create]
    set states [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        foreach kind {op state} {
            write [file join $work $name $kind.out] [lindex [dict get $results $name/$kind] 1]
        }
        if {[catch {
            figures [parse [output $results $name/op] $devices] $devices
        } entry]} {
            lappend failures "$name, plain op: [reason $entry]"
            continue
        }
        dict set figures $name $entry
        if {[catch {
            parse_states [output $results $name/state] [guesses [dict get $corner vdd]]
        } entry]} {
            lappend failures "$name, guessed states: [reason $entry]"
            continue
        }
        dict set states $name $entry
    }
    if {[dict size $figures] == 0} {
        return [list "" $failures ""]
    }
    lappend failures {*}[verdict $figures $states $hand]
    return [list [report $figures $states $hand] $failures [summary $figures]]
}

proc op::main {arguments} {
    variable root
    if {[llength $arguments] > 1} {
        error "usage: tclsh benches/op.tcl ?WORK_FOLDER?"
    }
    set work [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $root build op]}]
    set corners [kit::corners [file join $root signoff magamp.limits.toml]]
    lassign [check [file normalize $work] $corners] text failures summary
    if {$text ne ""} {
        write [file join $work report.md] $text\n
        puts $summary
        puts ""
        puts "op: every device at every corner in [file join $work report.md]"
    }
    foreach failure $failures {
        puts "op: FAILS $failure"
    }
    if {[llength $failures] == 0} {
        puts "op: every budget holds at every corner"
    }
    return [expr {[llength $failures] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {op::main $argv} status]} {
        puts "op: FAILS [op::reason $status]"
        exit 1
    }
    exit $status
}
