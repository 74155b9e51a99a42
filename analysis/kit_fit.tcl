namespace eval kit {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable temperatures {0 27 55 85}
    variable noised {pair quad}         ;# devices whose gate noise the analysis adds up
    variable band {1 100e3}             ;# noise band, Hz
    variable band_1k {1e3 100e3}        ;# noise band without the lowest decades, Hz
    variable pair_vsd 0.63              ;# V, tail to X at the operating point
}
source [file join $kit::here design.tcl]
source [file join $kit::root benches tiles pelgrom.tcl]

# CORNERS
# The [[corner]] tables of a limits file, each a dict of its keys

proc kit::corners {path} {
    set corners {}
    set inside 0
    set number 0
    foreach line [split [pelgrom::slurp $path] \n] {
        incr number
        regsub {#.*$} $line {} line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> table]} {
            set inside [expr {$table eq "corner"}]
            if {$inside} {
                lappend corners [dict create]
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(?:"([^"]*)"|(\S+))$} $line -> key text value]} {
            error "kit: $path:$number: unparsed corner line '$line'"
        }
        lset corners end [dict replace [lindex $corners end] $key [expr {$text ne "" ? $text : $value}]]
    }

    if {[llength $corners] == 0} {
        error "kit: $path holds no corner"
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "kit: $path: a corner has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![pelgrom::is_number [dict get $corner $key]]} {
                error "kit: $path: corner [dict get $corner name] has $key '[dict get $corner $key]'"
            }
        }
        foreach key {res cap} {
            set value [expr {[dict exists $corner $key] ? [dict get $corner $key] : "nom"}]
            if {$value ni {nom low high}} {
                error "kit: $path: corner [dict get $corner name] has $key '$value'"
            }
        }
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            error "kit: $path: corner [dict get $corner name] has process '[dict get $corner process]'"
        }
    }
    return $corners
}

# JIG
# Every device is diode-connected and fed its own current, so its gate voltage,
# gm, gds and gate capacitance are those at its share of the design's current.

proc kit::jig {} {
    set bias $design::bias
    set sources $design::source_units
    set length $design::generator_length
    set width $design::generator_width
    set ratio $design::generator_ratio
    set pair [expr {4 * $design::pair_units}]
    set op1_share [expr {$bias / (4 * $design::op1_units)}]
    set load [expr {4 * $design::op1_load_units}]

    # key model w l current vsb
    return [list \
        [list pair pfet $pair 4 $bias 0] \
        [list pair_low pfet $pair 4 [expr {$bias / 2}] 0] \
        [list pair_high pfet $pair 4 [expr {$bias * 2}] 0] \
        [list pair_drain pfet $pair 4 $bias 0] \
        [list quad nfet 2 4 [expr {$bias / (2 * $design::quad_fingers)}] 0] \
        [list stage nfet 4 4 [expr {$bias / $design::quad_fingers}] 0] \
        [list source pfet 4 4 [expr {$bias / $sources}] 0] \
        [list m1b nfet $width $length $bias 0] \
        [list m2b nfet $width $length [expr {$bias / $ratio}] 0.19] \
        [list m2b_body nfet $width $length [expr {$bias / $ratio}] 0.29] \
        [list op1_pair nfet $design::op1_unit_width 4 $op1_share 0.25] \
        [list op1_load pfet $load 4 [expr {$bias / 4}] 0] \
        [list op1_bias nfet 4 4 [expr {$bias / $sources}] 0]]
}

# DECK

proc kit::header {kit corner} {
    set process [dict get $corner process]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "nom"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nom"}]
    set rescap [expr {$res eq "nom" ? "res_typical__cap_typical" : "res_${res}__cap_$cap"}]
    set lines {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    set continuous [file join $kit continuous]
    foreach name [list parameters_fet_$process parameters_res_$res parameters_cap_$cap \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        set path [file join $continuous $name.spice]
        pelgrom::slurp $path
        lappend lines ".include $path"
    }
    foreach name [list corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/$rescap.spice rescap/${rescap}__lin.spice] {
        set path [file join $kit $name]
        pelgrom::slurp $path
        lappend lines ".include $path"
    }
    return $lines
}

proc kit::deck {kit corner jig temperatures} {
    variable noised
    variable pair_vsd
    variable band
    variable band_1k
    set lines [list "* kit operating points at [dict get $corner name]"]
    lappend lines {*}[header $kit $corner]
    lappend lines "Vdd vdd 0 [dict get $corner vdd]"

    foreach device $jig {
        lassign $device key model w l current vsb
        set node d_$key
        if {$key eq "pair_drain"} {
            # a copy of the pair device on the diode's gate, drain held where X sits
            lappend lines "V_$key $node vdd -$pair_vsd" \
                "X_$key $node d_pair vdd vdd sky130_fd_pr__pfet_01v8 w=$w l=$l"
            continue
        }
        if {$model eq "pfet"} {
            lappend lines "I_$key $node 0 $current ac 1" \
                "X_$key $node $node vdd vdd sky130_fd_pr__pfet_01v8 w=$w l=$l"
        } else {
            set source [expr {$vsb == 0 ? "0" : "s_$key"}]
            if {$vsb != 0} {
                lappend lines "V_$key s_$key 0 $vsb"
            }
            lappend lines "I_$key vdd $node $current ac 1" \
                "X_$key $node $node $source 0 sky130_fd_pr__nfet_01v8 w=$w l=$l"
        }
    }
    # start-up pull-up with its gates on VSS, drain held where the running loop holds it
    lassign $design::startup_pullup width length count
    set node vdd
    for {set i 1} {$i <= $count} {incr i} {
        set next [expr {$i == $count ? "pull" : "pull$i"}]
        lappend lines "X_pull$i $next 0 $node vdd sky130_fd_pr__pfet_01v8 w=$width l=$length"
        set node $next
    }
    lappend lines "V_pull pull 0 0.2"

    lappend lines "Xres r 0 0 sky130_fd_pr__res_high_po_1p41 l=40" "I_res 0 r 5u" \
        "V_cap c 0 dc 0 ac 1" "Xcap c 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5"

    lappend lines .control "set num_threads=1"
    lappend lines "ac lin 1 1e6 1e6" \
        {let farads = -imag(i(v_cap)) / (2 * pi * 1e6)} {echo "MIM $&farads"}
    foreach temperature $temperatures {
        lappend lines "option temp=$temperature" op \
            {let ohms = v(r) / 5e-6} "echo \"RES $temperature \$&ohms\"" \
            {let amps = i(v_pull)} "echo \"PULLUP $temperature \$&amps\""
        foreach device $jig {
            lassign $device key model
            set instance "@m.x_$key.msky130_fd_pr__${model}_01v8"
            set gate [expr {$key eq "pair_drain" ? "d_pair" : "d_$key"}]
            set vgs [expr {$model eq "pfet" ? "v(vdd) - v($gate)" : "v($gate)"}]
            if {[lindex $device 5] != 0} {
                append vgs " - v(s_$key)"
            }
            lappend lines "let vgs = $vgs" \
                "echo \"OP $key $temperature \$&vgs \$&$instance\[gm\] \$&$instance\[gds\] \$&$instance\[cgg\]\""
        }
        foreach key $noised {
            lappend lines "noise v(d_$key) i_$key dec 10 [join $band { }]" \
                "echo \"NOISE $key $temperature \$&onoise_total\""
        }
        foreach key $noised {
            lappend lines "noise v(d_$key) i_$key dec 10 [join $band_1k { }]" \
                "echo \"NOISE_1K $key $temperature \$&onoise_total\""
        }
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# RESULTS

proc kit::numbers {line count first} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != $count} {
        error "kit: unparsed ngspice line '$line'"
    }
    foreach field [lrange $fields $first end] {
        if {![pelgrom::is_number $field]} {
            error "kit: unparsed ngspice line '$line'"
        }
    }
    return $fields
}

# ngspice output to a dict: op KEY TEMP -> {vgs gm gds cgg}, noise KEY TEMP,
# noise_1k KEY TEMP, res TEMP, mim
proc kit::parse {output jig temperatures} {
    variable noised
    set result [dict create]
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^((Error|ERROR|Fatal)\M|error:)} $line]} {
            error "kit: ngspice says '$line'"
        }
        switch -regexp -matchvar tag -- $line {
            {^OP\s} {
                lassign [numbers $line 7 3] - key temperature vgs gm gds cgg
                set entry [list op $key $temperature]
                set values [list $vgs $gm $gds $cgg]
            }
            {^NOISE\s} {
                lassign [numbers $line 4 2] - key temperature vrms
                set entry [list noise $key $temperature]
                set values $vrms
            }
            {^NOISE_1K\s} {
                lassign [numbers $line 4 2] - key temperature vrms
                set entry [list noise_1k $key $temperature]
                set values $vrms
            }
            {^RES\s} {
                lassign [numbers $line 3 1] - temperature ohms
                set entry [list res $temperature]
                set values $ohms
            }
            {^PULLUP\s} {
                lassign [numbers $line 3 1] - temperature amps
                set entry [list pullup $temperature]
                set values $amps
            }
            {^MIM\s} {
                lassign [numbers $line 2 1] - farads
                set entry mim
                set values $farads
            }
            default {
                continue
            }
        }
        if {[dict exists $result {*}$entry]} {
            error "kit: ngspice reported '$entry' twice"
        }
        dict set result {*}$entry $values
    }

    set expected [list mim]
    foreach temperature $temperatures {
        lappend expected [list res $temperature] [list pullup $temperature]
        foreach device $jig {
            lappend expected [list op [lindex $device 0] $temperature]
        }
        foreach key $noised {
            lappend expected [list noise $key $temperature] [list noise_1k $key $temperature]
        }
    }
    foreach entry $expected {
        if {![dict exists $result {*}$entry]} {
            error "kit: ngspice printed no '$entry'"
        }
    }
    foreach entry $expected {
        foreach value [dict get $result {*}$entry] {
            if {[lindex $entry 0] ne "op" && $value <= 0} {
                error "kit: '$entry' is not positive: $value"
            }
        }
    }
    return $result
}

# FITS

proc kit::kelvin {celsius} {
    return [expr {$celsius + 273.15}]
}

# Least-squares line through (x, y): {intercept slope}
proc kit::line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "kit: a fit needs two or more points, got [llength $xs] and [llength $ys]"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "kit: a fit needs two or more distinct points"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    return [list [expr {($sy - $slope * $sx) / $count}] $slope]
}

# Exponent of y against absolute temperature, from a log-log line
proc kit::exponent {temperatures values} {
    set xs {}
    set ys {}
    foreach temperature $temperatures value $values {
        if {$value <= 0} {
            error "kit: a power law needs positive values, got $value"
        }
        lappend xs [expr {log([kelvin $temperature])}]
        lappend ys [expr {log($value)}]
    }
    return [lindex [line $xs $ys] 1]
}

# Gain factor k = gm^2 / (2 I W/L) and threshold Vgs - 2 I / gm of a
# square-law device with the measured gm at the given current
proc kit::square_law {device vgs gm} {
    lassign $device key model w l current
    if {$gm <= 0} {
        error "kit: $key has gm $gm"
    }
    return [list [expr {$gm * $gm * $l / (2.0 * $current * $w)}] \
        [expr {$vgs - 2.0 * $current / $gm}]]
}

# Per device: k at 27 C, its temperature exponent, Vt at 27 C and its slope in V/C
proc kit::device_fit {result device temperatures} {
    set key [lindex $device 0]
    set ks {}
    set thresholds {}
    foreach temperature $temperatures {
        lassign [dict get $result op $key $temperature] vgs gm
        lassign [square_law $device $vgs $gm] k vt
        lappend ks $k
        lappend thresholds $vt
        if {$temperature == 27} {
            set k27 $k
            set vt27 $vt
        }
    }
    if {![info exists k27]} {
        error "kit: the fit needs 27 C among the temperatures"
    }
    set slope [lindex [line $temperatures $thresholds] 1]
    return [list $k27 [exponent $temperatures $ks] $vt27 $slope]
}

# Resistance R27 (1 + tc1 dT + tc2 dT^2) through the points, by least squares in dT
proc kit::resistor_fit {result temperatures} {
    set r27 [dict get $result res 27]
    lassign {0.0 0.0 0.0 0.0 0.0} s2 s3 s4 t1 t2
    foreach temperature $temperatures {
        set dt [expr {$temperature - 27.0}]
        set y [expr {[dict get $result res $temperature] / $r27 - 1.0}]
        set s2 [expr {$s2 + $dt ** 2}]
        set s3 [expr {$s3 + $dt ** 3}]
        set s4 [expr {$s4 + $dt ** 4}]
        set t1 [expr {$t1 + $y * $dt}]
        set t2 [expr {$t2 + $y * $dt ** 2}]
    }
    set determinant [expr {$s2 * $s4 - $s3 * $s3}]
    if {$determinant == 0} {
        error "kit: the resistor fit needs three distinct temperatures"
    }
    set tc1 [expr {($t1 * $s4 - $t2 * $s3) / $determinant}]
    set tc2 [expr {($s2 * $t2 - $s3 * $t1) / $determinant}]
    return [list $r27 $tc1 $tc2]
}

# Exponent of gm against drain current at 27 C, from the pair at half, one and two
# times its current
proc kit::gm_law {result jig} {
    set xs {}
    set ys {}
    foreach device $jig {
        lassign $device key model w l current
        if {$key in {pair_low pair pair_high}} {
            lappend xs [expr {log($current)}]
            lappend ys [expr {log([lindex [dict get $result op $key 27] 1])}]
        }
    }
    if {[llength $xs] != 3} {
        error "kit: the gm law needs pair_low, pair and pair_high"
    }
    return [lindex [line $xs $ys] 1]
}

# OUTPUT

proc kit::format_number {value} {
    return [format %.6g $value]
}

proc kit::report {corners results jig temperatures} {
    variable noised
    set lines [list \
        "# Generated by `tclsh analysis/kit_fit.tcl` from the sky130A models under PDK_ROOT. Do not edit." \
        "# jig KEY MODEL W_UM L_UM CURRENT_A VSB_V" \
        "# op CORNER KEY TEMP_C VGS_V GM_S GDS_S CGG_F (pair_drain: the pair device with Vsd = $kit::pair_vsd V)" \
        "# noise CORNER KEY TEMP_C VRMS (gate-referred, [join $kit::band { to }] Hz)" \
        "# noise_1k CORNER KEY TEMP_C VRMS (gate-referred, [join $kit::band_1k { to }] Hz)" \
        "# fit CORNER KEY K27_A_PER_V2 K_EXPONENT VT27_V VT_SLOPE_V_PER_C" \
        "# gmlaw CORNER EXPONENT (gm of the pair against its current at 27 C)" \
        "# res CORNER TEMP_C OHMS (one res_high_unit)" \
        "# pullup CORNER TEMP_C AMPS (start-up pull-up, drain at 0.2 V)" \
        "# resfit CORNER R27_OHMS TC1_PER_C TC2_PER_C2" \
        "# mim CORNER FARADS (one mim_unit, 1 MHz)"]
    foreach device $jig {
        lappend lines "jig [join [lrange $device 0 1] { }] [join [lmap value [lrange $device 2 end] {format_number $value}] { }]"
    }
    foreach corner $corners {
        set name [dict get $corner name]
        set result [dict get $results $name]
        foreach device $jig {
            set key [lindex $device 0]
            foreach temperature $temperatures {
                lappend lines "op $name $key $temperature [join [lmap value [dict get $result op $key $temperature] {format_number $value}] { }]"
            }
        }
        foreach key $noised {
            foreach temperature $temperatures {
                lappend lines "noise $name $key $temperature [format_number [dict get $result noise $key $temperature]]"
            }
        }
        foreach key $noised {
            foreach temperature $temperatures {
                lappend lines "noise_1k $name $key $temperature [format_number [dict get $result noise_1k $key $temperature]]"
            }
        }
        foreach device $jig {
            lappend lines "fit $name [lindex $device 0] [join [lmap value [device_fit $result $device $temperatures] {format_number $value}] { }]"
        }
        lappend lines "gmlaw $name [format_number [gm_law $result $jig]]"
        foreach temperature $temperatures {
            lappend lines "res $name $temperature [format_number [dict get $result res $temperature]]"
        }
        foreach temperature $temperatures {
            lappend lines "pullup $name $temperature [format_number [dict get $result pullup $temperature]]"
        }
        lappend lines "resfit $name [join [lmap value [resistor_fit $result $temperatures] {format_number $value}] { }]"
        lappend lines "mim $name [format_number [dict get $result mim]]"
    }
    return "[join $lines \n]\n"
}

# MAIN

proc kit::run {deck work} {
    file mkdir $work
    set handle [open [file join $work .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $handle
    if {[catch {exec env SPICE_USERINIT_DIR=$work ngspice -b $deck 2>@1} output]} {
        error "kit: ngspice failed on $deck: [lindex [split [string trim $output] \n] end]"
    }
    return $output
}

proc kit::main {arguments} {
    variable root
    variable temperatures
    set target [file join $root analysis kit.txt]
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-o"} {
        set target [lindex $arguments 1]
    } elseif {[llength $arguments] != 0} {
        error "usage: tclsh analysis/kit_fit.tcl ?-o FILE?"
    }
    set kit [pelgrom::kit_dir]
    set corners [corners [file join $root signoff magamp.limits.toml]]
    foreach corner $corners {
        if {[dict get $corner temp] ni $temperatures} {
            error "kit: corner [dict get $corner name] runs at [dict get $corner temp] C, not among $temperatures"
        }
    }

    set jig [jig]
    set work [file join $root build analysis kit]
    set results [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set deck [file join $work $name.sp]
        file mkdir $work
        set handle [open $deck w]
        puts -nonewline $handle [deck $kit $corner $jig $temperatures]
        close $handle
        dict set results $name [parse [run $deck [file join $work $name]] $jig $temperatures]
    }

    set handle [open $target w]
    puts -nonewline $handle [report $corners $results $jig $temperatures]
    close $handle
    puts "kit: wrote $target"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kit::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
