namespace eval hand {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable theta 0.03                 ;# field model at 300 K, 1/T
    variable reference 300.0            ;# K
    variable feedback {10e3 100e3}      ;# R1, R2 of every closed-loop bench
    variable load 5e-12
    variable common_mode 0.10           ;# V, non-inverting input of the benches
    variable span {0 85}                ;# C, box method
    variable rb_window {35e3 40e3}      ;# bias resistor at tt, 27 C

    # Budgets: name, bound, limit, unit, where the limit comes from
    variable budgets {
        supply_ua       {max 150   uA     "specification, supply current"}
        dc_gain_db      {min 60    dB     "specification, DC gain"}
        phase_deg       {min 50    deg    "specification, phase margin"}
        drift_ppm       {max 1500  ppm/C  "specification, drift"}
        offset_mv       {max 4     mV     "specification, offset sigma"}
        noise_uv        {max 50    uVrms  "specification, noise"}
        tail_mv         {min 50    mV     "design, M5 out of triode"}
        op1_out_mv      {min 50    mV     "design, OP1 pair saturated at its output"}
        op1_in_mv       {min 50    mV     "design, OP1 pair saturated at its diode side"}
        op1_tail_mv     {min 50    mV     "design, OP1 tail out of triode"}
        pair_vov_mv     {min 150   mV     "design, M1 and M2 in strong inversion"}
        m1b_vov_mv      {min 300   mV     "design, M1b in strong inversion"}
        startup_ua      {max 0.5   uA     "design, start-up branch once running"}
    }
    # Sizing targets, tighter than the limits they serve
    variable targets {
        drift_ppm   1200
        phase_deg   60
        noise_uv    40
        offset_mv   3.2
        startup_ua  0.4
    }
    # Design-review case that each budget answers
    variable answers {
        supply_ua       "minor: supply-current factors"
        dc_gain_db      "minor: Middlebrook probe returns A beta"
        phase_deg       "serious: Cc sized at the slowest corner"
        drift_ppm       "serious: generator in moderate inversion"
        offset_mv       "none: offset sigma came out as planned"
        noise_uv        "minor: quad halves give most of the noise"
        tail_mv         "serious: pair n-well on VDD, M5 in triode"
        op1_out_mv      "minor: OP1 output range at ss, 0 C, 1.62 V"
        op1_in_mv       "minor: OP1 input range at ss, 0 C, 1.62 V (upper end)"
        op1_tail_mv     "minor: OP1 input range at ss, 0 C, 1.62 V (lower end)"
        pair_vov_mv     "none: architecture rule for M1 and M2"
        m1b_vov_mv      "serious: generator in moderate inversion"
        startup_ua      "none: architecture rule for the start-up branch"
    }
}
source [file join $hand::here design.tcl]
source [file join $hand::here kit_fit.tcl]
source [file join $hand::root benches tiles pelgrom.tcl]

proc hand::positive {args} {
    foreach {name value} $args {
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "hand: $name must be a positive number, got '$value'"
        }
    }
}

proc hand::kelvin {celsius} {
    if {![string is double -strict $celsius] || $celsius <= -273.15} {
        error "hand: bad temperature '$celsius'"
    }
    return [kit::kelvin $celsius]
}

# EQUATIONS
# The amplifier paper's Equations 1 to 3 as printed, with its gain factor
# K = kn / 2 and constants C1 and C3, then the same in the stated field model.

proc hand::equation1 {c1 kn field ids kp ratio} {
    positive C1 $c1 Kn $kn Ids $ids Kp $kp W/L $ratio
    return [expr {$c1 * $kn * $field * sqrt($ids) / (2.0 * sqrt($kp) * $ratio)}]
}

proc hand::equation2 {c3 field kn ids} {
    positive C3 $c3 Kn $kn Ids $ids
    return [expr {$c3 * $field * sqrt($kn * $ids)}]
}

# Ratio is the W/L of the narrower of the two generator devices.
proc hand::equation3 {a rb kn ratio} {
    positive A $a Rb $rb Kn $kn W/L $ratio
    if {$a <= 1} {
        error "hand: A must exceed 1, got $a"
    }
    return [expr {((sqrt($a) - 1) / sqrt($a)) ** 2 / ($rb ** 2 * $kn * $ratio)}]
}

# theta(T) = theta0 (T / 300 K)^-1.5
proc hand::theta {celsius} {
    variable theta
    variable reference
    return [expr {$theta * ([kelvin $celsius] / $reference) ** -1.5}]
}

# Vosm = -theta B Iq / gm1, referred to INP with its sign. The field model
# draws theta B Iq / 2 out of X and delivers it into Y. The quad's diode side
# (M3 on X) then carries less, its gate falls, and M4 sinks less from Y, so Y
# rises. A fall of INP does the same: M2 (gate INP) drains into Y and carries
# more. Y's rise turns M6 on harder, and OUT falls.
proc hand::field_offset {theta field iq gm1} {
    positive theta $theta Iq $iq gm1 $gm1
    return [expr {-$theta * $field * $iq / $gm1}]
}

# gm of one pair device at half the quad current, square law, k = mu Cox
proc hand::pair_gm {kp ratio iq} {
    positive kp $kp W/L $ratio Iq $iq
    return [expr {sqrt(2.0 * $kp * $ratio * $iq / 2.0)}]
}

# Equation 3 in k = mu Cox, with the narrower device's W/L
proc hand::bias_current {a rb kn ratio} {
    positive A $a Rb $rb kn $kn W/L $ratio
    if {$a <= 1} {
        error "hand: A must exceed 1, got $a"
    }
    return [expr {2.0 * (1 - 1 / sqrt($a)) ** 2 / ($kn * $ratio * $rb ** 2)}]
}

# Generator with thresholds: I Rb = Vgs1 - Vgs2, each Vt + sqrt(2 I / (k W/L)),
# where M2b's threshold rises by body (V/V) times its source's rise above VSB.
# Device arguments are {k vt ratio}, M2b's {k vt ratio vsb body}. Returns the
# larger root, the running state.
proc hand::generator {m1b m2b rb} {
    lassign $m1b k1 vt1 ratio1
    lassign $m2b k2 vt2 ratio2 vsb body
    if {$vsb eq ""} {
        set vsb 0.0
        set body 0.0
    }
    positive k1 $k1 k2 $k2 W/L1 $ratio1 W/L2 $ratio2 Rb $rb
    if {$body < 0} {
        error "hand: the body coefficient must not be negative, got $body"
    }
    set a [expr {sqrt(2.0 / ($k1 * $ratio1)) - sqrt(2.0 / ($k2 * $ratio2))}]
    set b [expr {$vt2 - $body * $vsb - $vt1}]
    set r [expr {$rb * (1 + $body)}]
    set discriminant [expr {$a * $a - 4.0 * $r * $b}]
    if {$a <= 0 || $discriminant < 0} {
        error "hand: the generator has no operating point (a = $a, b = $b V, Rb = $rb)"
    }
    return [expr {(($a + sqrt($discriminant)) / (2.0 * $r)) ** 2}]
}

# Box drift (max - min) / (S(27 C) x span) in ppm/C of a list of {celsius value}
proc hand::box {points} {
    variable span
    set values {}
    foreach point $points {
        lassign $point celsius value
        positive value $value
        lappend values $value
        if {$celsius == 27} {
            set middle $value
        }
    }
    if {![info exists middle]} {
        error "hand: the box method needs a value at 27 C"
    }
    lassign $span low high
    return [expr {1e6 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) \
        / ($middle * ($high - $low))}]
}

# Points of T^exponent over the span, 1 C apart, normalised at 27 C
proc hand::power_points {exponent} {
    variable span
    lassign $span low high
    set points {}
    for {set celsius $low} {$celsius <= $high} {incr celsius} {
        lappend points [list $celsius [expr {([kelvin $celsius] / 300.15) ** $exponent}]]
    }
    return $points
}

# Slope of T^exponent at 300 K, in ppm/C
proc hand::slope {exponent} {
    variable reference
    return [expr {1e6 * abs($exponent) / $reference}]
}

# KIT FILE

proc hand::read_kit {path corners} {
    set text [pelgrom::slurp $path]
    set lines [split [string trimright $text \n] \n]
    if {![string match "# Generated by `tclsh analysis/kit_fit.tcl`*" [lindex $lines 0]]} {
        error "hand: $path does not say that kit_fit.tcl generated it"
    }
    # kind: fields, of which the key, and the first number
    set shapes {jig {7 1 3} op {8 3 3} noise {5 3 3} noise_1k {5 3 3} fit {7 2 3}
        gmlaw {3 1 2} res {4 2 2} pullup {4 2 2} resfit {5 1 2} mim {3 1 2}}
    set kit [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set kind [lindex $fields 0]
        if {![dict exists $shapes $kind] || [llength $fields] != [lindex [dict get $shapes $kind] 0]} {
            error "hand: $path:$number: unparsed line '$line'"
        }
        lassign [dict get $shapes $kind] count keys first
        foreach field [lrange $fields $first end] {
            if {![pelgrom::is_number $field]} {
                error "hand: $path:$number: '$field' is not a number"
            }
        }
        set key [lrange $fields 1 $keys]
        set values [lrange $fields $keys+1 end]
        if {[dict exists $kit $kind {*}$key]} {
            error "hand: $path:$number: '$kind $key' given twice"
        }
        dict set kit $kind {*}$key [expr {[llength $values] == 1 ? [lindex $values 0] : $values}]
    }

    # The fits must be those of this design's devices, at every corner
    set jig [kit::jig]
    foreach device $jig {
        set key [lindex $device 0]
        if {![dict exists $kit jig $key]} {
            error "hand: $path has no jig row for $key"
        }
        set given [dict get $kit jig $key]
        foreach have $given want [lrange $device 1 end] {
            if {$have ne $want && !([pelgrom::is_number $have] && [pelgrom::is_number $want] && abs($have - $want) <= 1e-6 * abs($want))} {
                error "hand: $path was fitted with $key at {$given}, the design table gives {[lrange $device 1 end]}: run tclsh analysis/kit_fit.tcl"
            }
        }
    }
    if {[dict size [dict get $kit jig]] != [llength $jig]} {
        error "hand: $path has jig rows for [dict keys [dict get $kit jig]], the design has [llength $jig]"
    }
    foreach corner $corners {
        set name [dict get $corner name]
        set temperature [dict get $corner temp]
        set required [list [list mim $name] [list gmlaw $name] [list resfit $name] \
            [list pullup $name $temperature] [list res $name 27]]
        foreach device $jig {
            lappend required [list fit $name [lindex $device 0]] [list op $name [lindex $device 0] $temperature]
        }
        foreach key $kit::noised {
            lappend required [list noise $name $key $temperature] [list noise_1k $name $key $temperature]
        }
        foreach entry $required {
            if {![dict exists $kit {*}$entry]} {
                error "hand: $path has no '$entry'"
            }
        }
    }
    return $kit
}

# DEVICES AT A CORNER

proc hand::jig_device {kit key} {
    return [dict get $kit jig $key]
}

# {k vt} of a jig device at a temperature, from its fit
proc hand::fitted {kit corner key celsius} {
    lassign [dict get $kit fit $corner $key] k27 exponent vt27 slope
    return [list [expr {$k27 * ([kelvin $celsius] / 300.15) ** $exponent}] \
        [expr {$vt27 + $slope * ($celsius - 27.0)}]]
}

# Overdrive sqrt(2 I / (k W/L)) of a jig device at another current and W/L
proc hand::overdrive {kit corner key celsius current ratio} {
    positive current $current W/L $ratio
    lassign [fitted $kit $corner $key $celsius] k vt
    return [expr {sqrt(2.0 * $current / ($k * $ratio))}]
}

proc hand::gate_voltage {kit corner key celsius current ratio} {
    lassign [fitted $kit $corner $key $celsius] k vt
    return [expr {$vt + [overdrive $kit $corner $key $celsius $current $ratio]}]
}

proc hand::ratio {kit key} {
    lassign [jig_device $kit $key] model w l
    return [expr {double($w) / $l}]
}

proc hand::rb {kit corner celsius {units ""}} {
    if {$units eq ""} {
        set units $design::rb_units
    }
    lassign [dict get $kit resfit $corner] r27 tc1 tc2
    set dt [expr {$celsius - 27.0}]
    return [expr {$units * $r27 * (1 + $tc1 * $dt + $tc2 * $dt * $dt)}]
}

# Generator current at a corner and temperature, M1b of W/L ratio
proc hand::bias {kit corner celsius {ratio ""} {units ""}} {
    if {$ratio eq ""} {
        set ratio [ratio $kit m1b]
    }
    set m1b [list {*}[fitted $kit $corner m1b $celsius] $ratio]
    lassign [fitted $kit $corner m2b $celsius] k2 vt2
    set low [lindex [jig_device $kit m2b] 4]
    set high [lindex [jig_device $kit m2b_body] 4]
    set body [expr {([lindex [fitted $kit $corner m2b_body $celsius] 1] - $vt2) / ($high - $low)}]
    set m2b [list $k2 $vt2 [expr {$design::generator_ratio * $ratio}] $low $body]
    return [generator $m1b $m2b [rb $kit $corner $celsius $units]]
}

# gm of a pair device at its current: the fitted gain factor sets gm at the jig's
# current, and the kit's gm law carries it to the current given
proc hand::pair_gm_at {kit corner celsius current {law ""}} {
    lassign [jig_device $kit pair] model w l reference
    if {$law eq ""} {
        set law [dict get $kit gmlaw $corner]
    }
    lassign [fitted $kit $corner pair $celsius] k
    set gm [pair_gm $k [expr {double($w) / $l}] [expr {2.0 * $reference}]]
    return [expr {$gm * ($current / $reference) ** $law}]
}

# Field offset per tesla at a temperature, with its sign, for a quad current
# that is fixed (FIXED in A) or comes from the generator
proc hand::sensitivity {kit corner celsius {fixed ""} {law ""}} {
    set iq [expr {$fixed ne "" ? $fixed : $design::tail_ratio * [bias $kit $corner $celsius]}]
    return [field_offset [theta $celsius] 1.0 $iq [pair_gm_at $kit $corner $celsius [expr {$iq / 2.0}] $law]]
}

# Points {celsius value} over the span, 1 C apart, of a lambda whose last
# argument is the temperature
proc hand::sweep {lambda args} {
    variable span
    lassign $span low high
    set points {}
    for {set celsius $low} {$celsius <= $high} {incr celsius} {
        lappend points [list $celsius [apply $lambda {*}$args $celsius]]
    }
    return $points
}

proc hand::law {points} {
    set temperatures {}
    set values {}
    foreach point $points {
        lappend temperatures [lindex $point 0]
        lappend values [lindex $point 1]
    }
    return [kit::exponent $temperatures $values]
}

# PREDICTIONS

proc hand::predictions {kit corners} {
    set rows {}
    set bare [power_points -1.5]
    lappend rows [list bare "" -1.5 [slope -1.5] [box $bare]]
    lappend rows [list fixed_paper "" -0.75 [slope -0.75] [box [power_points -0.75]]]
    lappend rows [list compensated_paper "" 0.0 0.0 0.0]
    foreach corner $corners {
        set name [dict get $corner name]
        set nominal [expr {$design::tail_ratio * $design::bias}]
        set fixed [sweep {{kit name nominal celsius} {expr {abs([hand::sensitivity $kit $name $celsius $nominal])}}} $kit $name $nominal]
        set compensated [sweep {{kit name celsius} {expr {abs([hand::sensitivity $kit $name $celsius])}}} $kit $name]
        set current [sweep {{kit name celsius} {hand::bias $kit $name $celsius}} $kit $name]
        set resistor [sweep {{kit name celsius} {hand::rb $kit $name $celsius}} $kit $name]
        lassign [dict get $kit fit $name m1b] - kn_exponent
        lassign [dict get $kit fit $name pair] - kp_exponent
        set gm_law [dict get $kit gmlaw $name]
        lappend rows [list fixed_kit $name [law $fixed] [slope [law $fixed]] [box $fixed]]
        lappend rows [list compensated_kit $name [law $compensated] [slope [law $compensated]] [box $compensated]]
        lappend rows [list equation3_kit $name [expr {-$kn_exponent - 2 * [law $resistor]}] "" ""]
        lappend rows [list generator_kit $name [law $current] "" ""]
        lappend rows [list sensitivity_law $name [expr {1 - $gm_law}] "" ""]
        lappend rows [list zero_drift_law $name [expr {(1.5 + $kp_exponent / 2.0) / (1 - $gm_law)}] "" ""]
    }
    return $rows
}

# BUDGETS

# Loop gain of the closed-loop bench at angular frequency w: magnitude and phase
# in degrees, from the two-stage model with the Miller zero, the mirror doublet
# and the input pole of R1 || R2 with the pair's gate capacitance
proc hand::loop {model w} {
    dict with model {}
    set magnitude [expr {$beta * $gain * hypot(1, $w / $zero) * hypot(1, $w / (2 * $mirror)) \
        / (hypot(1, $w / $p1) * hypot(1, $w / $p2) * hypot(1, $w / $mirror) * hypot(1, $w / $input))}]
    set phase [expr {-atan($w / $p1) - atan($w / $p2) - atan($w / $mirror) + atan($w / (2 * $mirror)) \
        - atan($w / $zero) - atan($w / $input)}]
    return [list $magnitude [expr {$phase * 180 / acos(-1)}]]
}

proc hand::phase_margin {model} {
    set low [dict get $model p1]
    set high 1e13
    if {[lindex [loop $model $low] 0] <= 1} {
        error "hand: the loop gain is below 1 at the dominant pole"
    }
    if {[lindex [loop $model $high] 0] >= 1} {
        error "hand: the loop gain does not cross 1"
    }
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [loop $model $middle] 0] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list [expr {180 + [lindex [loop $model $low] 1]}] $low]
}

# Unity-gain frequency of A, angular. A is the loop gain over beta at every
# frequency, as the sign-off's loopgain bench takes it, so the input pole of
# R1 || R2 stays in.
proc hand::unity_gain {model} {
    foreach key {beta gain p1 p2 zero mirror input} {
        if {![dict exists $model $key]} {
            error "hand: the loop model has no $key"
        }
        positive $key [dict get $model $key]
    }
    set beta [dict get $model beta]
    set low [dict get $model p1]
    set high 1e13
    if {[lindex [loop $model $low] 0] / $beta <= 1} {
        error "hand: the open-loop gain is below 1 at the dominant pole"
    }
    if {[lindex [loop $model $high] 0] / $beta >= 1} {
        error "hand: the open-loop gain does not cross 1"
    }
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [loop $model $middle] 0] / $beta > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# PSRR = gm1 R_I gm6 / (gds7 (1 + s R_I Cc)), in dB at FREQUENCY in Hz
# VBP is taken to follow VDD, since the generator's diode holds M7's
# source-gate voltage, and VDD then reaches OUT through gds7 alone.
proc hand::psrr {gm1 first gm6 gds7 cc frequency} {
    positive gm1 $gm1 R_I $first gm6 $gm6 gds7 $gds7 Cc $cc frequency $frequency
    set w [expr {2 * acos(-1) * $frequency}]
    return [expr {20 * log10($gm1 * $first * $gm6 / ($gds7 * hypot(1, $w * $first * $cc)))}]
}

# Input-referred noise or offset of the pair and the quad halves: each pair
# device adds its own, and each half adds its own through (gm_half / gm1)^2
proc hand::input_referred {pair half gm_half gm1 halves} {
    positive gm_half $gm_half gm1 $gm1 halves $halves
    return [expr {sqrt(2 * $pair ** 2 + 2 * $halves * ($gm_half / $gm1) ** 2 * $half ** 2)}]
}

# DC gain of the two stages, the second loaded by the feedback network
proc hand::open_loop_gain {gm1 gds1 gds_half halves gm6 gds6 gds7 rload} {
    positive gm1 $gm1 gm6 $gm6 Rload $rload
    set first [expr {1.0 / ($gds1 + $halves * $gds_half)}]
    set second [expr {1.0 / ($gds6 + $gds7 + 1.0 / $rload)}]
    return [list [expr {$gm1 * $first * $gm6 * $second}] $first $second]
}

# Operating-point values of a jig device at a corner, scaled to CURRENT:
# gm as the square root of the current, gds in proportion
proc hand::small_signal {kit corner key celsius current} {
    lassign [jig_device $kit $key] model w l reference
    lassign [dict get $kit op $corner $key $celsius] vgs gm gds cgg
    set scale [expr {double($current) / $reference}]
    return [list [expr {$gm * sqrt($scale)}] [expr {$gds * $scale}] $cgg]
}

# Pelgrom threshold sigma of one device, read once from the kit's cards
proc hand::threshold_sigma {model w l} {
    variable sigmas
    if {![info exists sigmas($model,$w,$l)]} {
        set sigmas($model,$w,$l) [pelgrom::unit_sigma [pelgrom::kit_dir] sky130_fd_pr__${model}_01v8 $w $l]
    }
    return $sigmas($model,$w,$l)
}

proc hand::budget {kit corner {sizes {}}} {
    variable common_mode
    variable feedback
    variable load
    set sizes [dict merge [dict create \
        source_units $design::source_units \
        op1_load_units $design::op1_load_units \
        miller_units $design::miller_units] $sizes]
    set name [dict get $corner name]
    set celsius [dict get $corner temp]
    set vdd [dict get $corner vdd]
    set sources [dict get $sizes source_units]
    set halves [expr {2 * $design::quad_fingers}]
    set stage_units [expr {$design::load_ratio * $design::quad_fingers}]

    set ibias [bias $kit $name $celsius]
    set iq [expr {$design::tail_ratio * $ibias}]
    set side [expr {$iq / 2.0}]
    set result [dict create ibias_ua [expr {1e6 * $ibias}]]

    # supply
    set feeds [expr {double($design::mb_units + $design::md_units) / $sources}]
    set branches [expr {2 + $design::tail_ratio + $design::load_ratio + 0.5 + $feeds}]
    set pullup [dict get $kit pullup $name $celsius]
    dict set result supply_ua [expr {1e6 * ($branches * $ibias + $pullup)}]
    dict set result startup_ua [expr {1e6 * $pullup}]

    # headroom
    set pair_ratio [ratio $kit pair]
    set vsg1 [gate_voltage $kit $name pair $celsius $side $pair_ratio]
    set vdsat5 [overdrive $kit $name source $celsius [expr {$ibias / $sources}] 1.0]
    dict set result tail_mv [expr {1e3 * ($vdd - $common_mode - $vsg1 - $vdsat5)}]

    # OP1 drives vbp through the level shifter MN into the diode MD, so its
    # output sits at MN's gate. MN is M1b's size and carries MD's share of
    # Ibias. Its pair is in saturation down to Vcm - Vt.
    set vbp [expr {$vdd - [gate_voltage $kit $name source $celsius $ibias $sources]}]
    set shifter [gate_voltage $kit $name m1b $celsius \
        [expr {$ibias * $design::md_units / $sources}] [ratio $kit m1b]]
    set input [gate_voltage $kit $name m1b $celsius $ibias [ratio $kit m1b]]
    set op1_current [expr {$ibias / 4.0}]
    set op1_ratio [expr {$design::op1_units * [ratio $kit op1_pair]}]
    set op1_vgs [gate_voltage $kit $name op1_pair $celsius $op1_current $op1_ratio]
    set op1_vov [overdrive $kit $name op1_pair $celsius $op1_current $op1_ratio]
    set tail_node [expr {$input - $op1_vgs}]
    dict set result op1_out_mv [expr {1e3 * ($shifter - ($tail_node + $op1_vov))}]
    set op1_load [gate_voltage $kit $name op1_load $celsius $op1_current [dict get $sizes op1_load_units]]
    dict set result op1_in_mv [expr {1e3 * ($vdd - $op1_load - $tail_node - $op1_vov)}]
    set op1_tail_vov [overdrive $kit $name op1_bias $celsius [expr {$ibias / $sources}] 1.0]
    dict set result op1_tail_mv [expr {1e3 * ($tail_node - $op1_tail_vov)}]
    dict set result vbp_v $vbp
    dict set result op1_input_v $input
    dict set result op1_output_v $shifter

    # inversion
    set gm1 [pair_gm_at $kit $name $celsius $side]
    dict set result pair_vov_mv [expr {1e3 * 2 * $side / $gm1}]
    dict set result m1b_vov_mv [expr {1e3 * [overdrive $kit $name m1b $celsius $ibias [ratio $kit m1b]]}]

    # noise, gate-referred rms of the jig devices at their own currents
    lassign [small_signal $kit $name pair $celsius $side] - - cgg1
    lassign [small_signal $kit $name pair_drain $celsius $side] - gds1
    lassign [small_signal $kit $name quad $celsius [expr {$ibias / $halves}]] gmh gdsh cggh
    set pair_noise [dict get $kit noise $name pair $celsius]
    set half_noise [dict get $kit noise $name quad $celsius]
    dict set result noise_uv [expr {1e6 * [input_referred $pair_noise $half_noise $gmh $gm1 $halves]}]
    set pair_noise [dict get $kit noise_1k $name pair $celsius]
    set half_noise [dict get $kit noise_1k $name quad $celsius]
    dict set result noise_1k_uv [expr {1e6 * [input_referred $pair_noise $half_noise $gmh $gm1 $halves]}]

    # offset, Pelgrom threshold sigmas of the kit
    lassign [jig_device $kit pair] - w l
    lassign [jig_device $kit quad] - half_w half_l
    set sigma_pair [threshold_sigma pfet $w $l]
    set sigma_half [threshold_sigma nfet $half_w $half_l]
    dict set result offset_mv [expr {1e3 * [input_referred $sigma_pair $sigma_half $gmh $gm1 $halves]}]

    # gain and phase margin, with the output at mid-supply, where R2 takes part
    # of M7's current from M6
    lassign $feedback r1 r2
    set stage_current [expr {$design::load_ratio * $ibias - ($vdd / 2 - $common_mode) / $r2}]
    positive "M6 current" $stage_current
    lassign [small_signal $kit $name stage $celsius [expr {$stage_current / $stage_units}]] gm6 gds6 cgg6
    set gm6 [expr {$stage_units * $gm6}]
    set gds6 [expr {$stage_units * $gds6}]
    set c1 [expr {$stage_units * $cgg6}]
    lassign [small_signal $kit $name source $celsius [expr {$ibias / $sources}]] - gds7
    set gds7 [expr {$design::load_ratio * $sources * $gds7}]
    lassign [open_loop_gain $gm1 $gds1 $gdsh $halves $gm6 $gds6 $gds7 [expr {$r1 + $r2}]] gain first second
    dict set result dc_gain_db [expr {20 * log10($gain)}]

    set cc [expr {[dict get $sizes miller_units] * [dict get $kit mim $name]}]
    dict set result cc_pf [expr {1e12 * $cc}]
    set model [dict create beta [expr {$r1 / ($r1 + $r2)}] gain $gain \
        p1 [expr {1.0 / ($first * $gm6 * $second * $cc)}] \
        p2 [expr {$gm6 * $cc / ($c1 * $load + $cc * ($c1 + $load))}] \
        zero [expr {$gm6 / $cc}] \
        mirror [expr {$halves * $gmh / (2 * $halves * $cggh)}] \
        input [expr {($r1 + $r2) / ($r1 * $r2 * $cgg1)}]]
    lassign [phase_margin $model] phase crossing
    dict set result phase_deg $phase
    dict set result crossing_mhz [expr {$crossing / (2e6 * acos(-1))}]
    dict set result ugf_mhz [expr {[unity_gain $model] / (2e6 * acos(-1))}]

    # supply rejection
    dict set result psrr_1k_db [psrr $gm1 $first $gm6 $gds7 $cc 1e3]

    # drift by the box method over the span, on the sensitivity's magnitude
    dict set result drift_ppm [box [sweep {{kit name celsius} {expr {abs([hand::sensitivity $kit $name $celsius])}}} $kit $name]]
    dict set result field_in_mv_per_t [expr {1e3 * [sensitivity $kit $name $celsius]}]
    dict set result field_out_27c_mv_per_t [expr {1e3 * (1 + $r2 / $r1) * [sensitivity $kit $name 27]}]
    return $result
}

# Verdict of one budget figure against its limit, or against a tighter target
proc hand::meets {name value {target ""}} {
    variable budgets
    if {![dict exists $budgets $name]} {
        error "hand: no budget named '$name'"
    }
    if {![string is double -strict $value] || $value != $value} {
        error "hand: budget $name has no number, got '$value'"
    }
    lassign [dict get $budgets $name] bound limit
    if {$target ne ""} {
        set limit $target
    }
    return [expr {$bound eq "max" ? $value <= $limit : $value >= $limit}]
}

# Worst value of a budget over the corners: {value corner}
proc hand::worst {results name} {
    variable budgets
    set bound [lindex [dict get $budgets $name] 0]
    set worst ""
    dict for {corner result} $results {
        set value [dict get $result $name]
        if {$worst eq "" || ($bound eq "max" ? $value > [lindex $worst 0] : $value < [lindex $worst 0])} {
            set worst [list $value $corner]
        }
    }
    if {$worst eq ""} {
        error "hand: no corner to judge $name on"
    }
    return $worst
}

# SIZING
# Each choice is recomputed here and held against the design table, so that the
# kit fit, which was made at the table's sizes, stays the fit of this design.

proc hand::sizing {kit corners} {
    variable targets
    variable rb_window
    set chosen [dict create]

    # Rb: the whole number of units inside the window at tt, 27 C
    set unit [dict get $kit res tt 27]
    set units {}
    for {set n 1} {$n * $unit <= [lindex $rb_window 1]} {incr n} {
        if {$n * $unit >= [lindex $rb_window 0]} {
            lappend units $n
        }
    }
    if {[llength $units] != 1} {
        error "hand: [llength $units] string lengths of res_high_unit lie in the Rb window"
    }
    dict set chosen rb_units [lindex $units 0]

    # M1b and M2b: the length, in whole um up to the models' 20 um, whose
    # generator current at tt, 27 C lies nearest the design current
    set best ""
    for {set length 4} {$length <= 20} {incr length} {
        set ratio [expr {double($design::generator_width) / $length}]
        if {[catch {bias $kit tt 27 $ratio [dict get $chosen rb_units]} current]} {
            if {![string match "*no operating point*" $current]} {
                error $current
            }
            continue
        }
        set error [expr {abs($current - $design::bias)}]
        if {$best eq "" || $error < [lindex $best 1]} {
            set best [list $length $error]
        }
    }
    if {$best eq ""} {
        error "hand: no generator length gives an operating point"
    }
    dict set chosen generator_length [lindex $best 0]

    # M3b and M4b: the fewest units that leave the tail and OP1 their headroom
    foreach sources {2 4 6 8 10 12 14 16 20 24} {
        set good 1
        foreach corner $corners {
            set result [budget $kit $corner [dict create source_units $sources]]
            foreach name {tail_mv op1_out_mv op1_tail_mv} {
                set good [expr {$good && [meets $name [dict get $result $name]]}]
            }
        }
        if {$good} {
            dict set chosen source_units $sources
            break
        }
    }
    if {![dict exists $chosen source_units]} {
        error "hand: no PMOS source size leaves the headroom"
    }

    # OP1 load: the fewest units that keep OP1's diode-side device saturated
    foreach units {1 2 4 6 8 12 16 24} {
        set good 1
        foreach corner $corners {
            set result [budget $kit $corner [dict create op1_load_units $units]]
            set good [expr {$good && [meets op1_in_mv [dict get $result op1_in_mv]]}]
        }
        if {$good} {
            dict set chosen op1_load_units $units
            break
        }
    }
    if {![dict exists $chosen op1_load_units]} {
        error "hand: no OP1 load size keeps its input range"
    }

    # Cc: the fewest units, in steps of 4, with the target margin at every corner
    for {set cc 4} {$cc <= 64} {incr cc 4} {
        set good 1
        foreach corner $corners {
            set result [budget $kit $corner [dict create miller_units $cc]]
            set good [expr {$good && [meets phase_deg [dict get $result phase_deg] [dict get $targets phase_deg]]}]
        }
        if {$good} {
            dict set chosen miller_units $cc
            break
        }
    }
    if {![dict exists $chosen miller_units]} {
        error "hand: no Miller array up to 64 units gives the phase margin"
    }
    return $chosen
}

proc hand::check_table {chosen} {
    set problems {}
    dict for {name value} $chosen {
        set table [set design::$name]
        if {$table != $value} {
            lappend problems "$name: sizing gives $value, analysis/design.tcl holds $table"
        }
    }
    return $problems
}

# REPORT

proc hand::row {cells} {
    return "| [join $cells { | }] |"
}

proc hand::report {kit corners} {
    variable budgets
    variable targets
    variable answers
    set lines {}

    lappend lines "PREDICTIONS" [row {Case Corner Exponent "Slope at 300 K (ppm/C)" "Box 0 to 85 C (ppm/C)"}]
    foreach prediction [predictions $kit $corners] {
        lassign $prediction case corner exponent slope box
        set cells [list $case [expr {$corner eq "" ? "any" : $corner}] [format %.3f $exponent]]
        foreach value [list $slope $box] {
            lappend cells [expr {$value eq "" ? "" : [format %.0f $value]}]
        }
        lappend lines [row $cells]
    }

    set chosen [sizing $kit $corners]
    lappend lines "" "SIZING" [row {Device Size}]
    set sources $design::source_units
    set units_m6 [expr {$design::load_ratio * $design::quad_fingers}]
    foreach {device size} [list \
        "M1, M2" "$design::pair_units pfet_unit each (W/L = [expr {4 * $design::pair_units}]/4), n-well on the tail" \
        "M3, M4" "$design::quad_fingers split-drain fingers each (nfet, two halves of 2/4)" \
        M5 "[expr {$design::tail_ratio * $sources}] pfet_unit" \
        M6 "$units_m6 nfet_unit (W/L = [expr {4 * $units_m6}]/4)" \
        M7 "[expr {$design::load_ratio * $sources}] pfet_unit" \
        "M3b, M4b" "$sources pfet_unit each" \
        M1b "nfet W/L = $design::generator_width/$design::generator_length" \
        M2b "A = $design::generator_ratio, nfet W/L = [expr {$design::generator_ratio * $design::generator_width}]/$design::generator_length" \
        Rb "$design::rb_units res_high_unit in series" \
        Cc "$design::miller_units mim_unit" \
        "OP1 pair" "$design::op1_units nfet_half_unit ($design::op1_unit_width/4) each side" \
        "OP1 load" "$design::op1_load_units pfet_unit each" \
        "OP1 tail" "[expr {$sources / 2}] nfet_unit, gate on MB" \
        "MB (OP1 bias)" "$design::mb_units nfet_unit, diode-connected, fed by $design::mb_units pfet_unit on vbp" \
        "MN (level shifter)" "1 nfet_long_unit (M1b's size), gate on OP1's output, drain on vbp" \
        "MD" "$design::md_units pfet_unit, diode-connected on vbp" \
        "start-up" "pull-up of [lindex $design::startup_pullup 2] pfet [lindex $design::startup_pullup 0]/[lindex $design::startup_pullup 1] in series (gates on VSS) against an nfet_long_unit on M1b's gate, driving a pull-down on vbp" \
        "generator compensation" "$design::generator_rz_units res_high_unit between the drains of M1b and M2b, $design::generator_cap_units mim_unit from OP1's output to VSS"] {
        lappend lines [row [list $device $size]]
    }
    set problems [check_table $chosen]

    set results [dict create]
    foreach corner $corners {
        dict set results [dict get $corner name] [budget $kit $corner]
    }
    set names [dict keys $results]
    lappend lines "" "BUDGETS" [row [list Budget Limit {*}$names "Worst margin" Answers]]
    set failures {}
    foreach name {ibias_ua vbp_v op1_input_v op1_output_v cc_pf crossing_mhz ugf_mhz field_in_mv_per_t field_out_27c_mv_per_t \
            noise_1k_uv psrr_1k_db} {
        set cells [list $name ""]
        foreach corner $names {
            lappend cells [format %.4g [dict get $results $corner $name]]
        }
        lappend lines [row [list {*}$cells "" ""]]
    }
    foreach {name entry} $budgets {
        lassign $entry bound limit unit
        set cells [list $name "[expr {$bound eq "max" ? "<=" : ">="}] $limit $unit"]
        foreach corner $names {
            set value [dict get $results $corner $name]
            set mark [expr {[meets $name $value] ? "" : " FAILS"}]
            lappend cells "[format %.4g $value]$mark"
            if {$mark ne ""} {
                lappend failures "$name at $corner: [format %.4g $value] $unit"
            }
        }
        lassign [worst $results $name] value corner
        set margin [expr {$bound eq "max" ? $limit - $value : $value - $limit}]
        lappend cells "[format %.3g $margin] $unit ([format %.0f [expr {100.0 * $margin / $limit}]] %) at $corner"
        lappend cells [dict get $answers $name]
        lappend lines [row $cells]
    }
    set misses {}
    foreach {name target} $targets {
        dict for {corner result} $results {
            set value [dict get $result $name]
            if {![meets $name $value $target]} {
                lappend misses "$name misses its sizing target $target at $corner: [format %.4g $value]"
            }
        }
    }
    return [list [join $lines \n] [concat $problems $failures] $misses]
}

proc hand::main {arguments} {
    variable root
    set path [file join $root analysis kit.txt]
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[llength $arguments] != 0} {
        error "usage: tclsh analysis/magamp.tcl ?KIT_FILE?"
    }
    set corners [kit::corners [file join $root signoff magamp.limits.toml]]
    set kit [read_kit $path $corners]
    lassign [report $kit $corners] text problems misses
    puts $text
    puts ""
    foreach miss $misses {
        puts "hand: unmet target: $miss"
    }
    foreach problem $problems {
        puts "hand: FAILS: $problem"
    }
    return [expr {[llength $problems] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {hand::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
