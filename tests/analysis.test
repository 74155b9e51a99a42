package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root analysis magamp.tcl]
set limits [file join $root signoff magamp.limits.toml]
set committed [file join $root analysis kit.txt]
set scratch [tcltest::temporaryDirectory]
file mkdir $scratch

proc write_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# committed kit file with one edit
proc kit_variant {name from to} {
    global committed
    set text [pelgrom::slurp $committed]
    if {[string first $from $text] < 0} {
        error "kit_variant: '$from' is not in kit.txt"
    }
    return [write_file $name [string map [list $from $to] $text]]
}

proc close_to {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set corners [kit::corners $limits]
set kit [hand::read_kit $committed $corners]

# EQUATIONS

test equation1-point {Equation 1 at one point: C1 Kn B sqrt(Ids) / (2 sqrt(Kp) W/L)} -body {
    # 2 x 1e-4 x 1 x 2e-3 / (2 x 5e-3 x 1) = 4e-5
    close_to [hand::equation1 2 1e-4 1 4e-6 25e-6 1] 4e-5
} -result 1

test equation2-point {Equation 2 at one point: C3 B sqrt(Kn Ids)} -body {
    # 0.5 x 2 x sqrt(1e-10) = 1e-5
    close_to [hand::equation2 0.5 2 1e-4 1e-6] 1e-5
} -result 1

test equation3-point {Equation 3 at one point: ((sqrt A - 1) / sqrt A)^2 / (Rb^2 Kn W/L)} -body {
    # 0.25 / (1.6e9 x 1e-4 x 0.25) = 6.25e-6
    close_to [hand::equation3 4 40e3 1e-4 0.25] 6.25e-6
} -result 1

test equation3-ours {our form with kn = mu Cox equals the paper's with K = kn / 2} -body {
    list [close_to [hand::bias_current 4 40e3 2e-4 0.25] 6.25e-6] \
        [close_to [hand::bias_current 9 25e3 3e-4 0.2] [hand::equation3 9 25e3 1.5e-4 0.2]]
} -result {1 1}

test equation1-field-model {Equation 1 at unity W/L is the field model's magnitude with C1 Kn = 2 theta, Ids = Iq / 2 and Kp = kp / 2} -body {
    set theta 0.03
    set kn 1e-4
    set kp 6e-5
    set iq 10e-6
    set model [hand::field_offset $theta 1 $iq [hand::pair_gm $kp 1 $iq]]
    close_to [hand::equation1 [expr {2 * $theta / $kn}] $kn 1 [expr {$iq / 2}] [expr {$kp / 2}] 1] [expr {-$model}]
} -result 1

test equation2-from-1 {Equation 2 is Equation 1 with Kn = Kp and C3 = C1 / (2 W/L)} -body {
    close_to [hand::equation2 [expr {3.0 / (2 * 2)}] 1 5e-5 4e-6] [hand::equation1 3 5e-5 1 4e-6 5e-5 2]
} -result 1

test field-offset-point {Vosm = -theta B Iq / gm1 is -6 mV at 0.03 /T, 1 T, 10 uA and 50 uS (a field out of the die acts as a fall of INP), and turns with B} -body {
    list [close_to [hand::field_offset 0.03 1 10e-6 50e-6] -6e-3] \
        [close_to [hand::field_offset 0.03 -1 10e-6 50e-6] 6e-3]
} -result {1 1}

test pair-gm-point {gm1 = sqrt(2 kp W/L Iq / 2) is 44.72 uS at 50 uA/V2, W/L 4 and 10 uA} -body {
    close_to [hand::pair_gm 50e-6 4 10e-6] [expr {sqrt(2e-9)}]
} -result 1

test theta-points {theta is 0.03 /T at 300 K and falls as T^-1.5} -body {
    list [close_to [hand::theta 26.85] 0.03] [close_to [hand::theta 326.85] [expr {0.03 * 2 ** -1.5}]]
} -result {1 1}

# PREDICTIONS

test bare-slope {1.5 / T is 5000 ppm/C at 300 K, and half of it 2500} -body {
    list [close_to [hand::slope -1.5] 5000] [close_to [hand::slope -0.75] 2500]
} -result {1 1}

test bare-box {box figure of T^-1.5 over 0 to 85 C, against the closed form} -body {
    set high [expr {(300.15 / 273.15) ** 1.5}]
    set low [expr {(300.15 / 358.15) ** 1.5}]
    close_to [hand::box [hand::power_points -1.5]] [expr {1e6 * ($high - $low) / 85}] 1e-9
} -result 1

test sensitivity-square-law {with a square-law pair the field offset goes as the square root of Iq} -body {
    set one [hand::sensitivity $kit tt 27 10e-6 0.5]
    set two [hand::sensitivity $kit tt 27 20e-6 0.5]
    close_to [expr {$two / $one}] [expr {sqrt(2)}]
} -result 1

test sensitivity-kit-law {with the kit's gm law the field offset goes as Iq^(1 - m)} -body {
    set law [dict get $kit gmlaw tt]
    set one [hand::sensitivity $kit tt 27 10e-6]
    set two [hand::sensitivity $kit tt 27 20e-6]
    close_to [expr {$two / $one}] [expr {2 ** (1 - $law)}]
} -result 1

test fixed-bias-paper-halves {under the paper's assumption a fixed bias halves the bare exponent} -body {
    set rows [hand::predictions $kit $corners]
    set bare [lindex [lsearch -index 0 -inline $rows bare] 2]
    set fixed [lindex [lsearch -index 0 -inline $rows fixed_paper] 2]
    close_to $fixed [expr {$bare / 2}]
} -result 1

test fixed-bias-kit {with a fixed bias the kit's exponent is -1.5 - (kp exponent) / 2} -body {
    lassign [dict get $kit fit tt pair] - exponent
    set rows [hand::predictions $kit $corners]
    set row [lsearch -inline -index 1 [lsearch -all -inline -index 0 $rows fixed_kit] tt]
    close_to [lindex $row 2] [expr {-1.5 - $exponent / 2}] 1e-3
} -result 1

test field-point-output {at tt the output moves by 11 Vosm, negative and within 5 % of the 67.1 mV/T (magnitude) of the first review's run} -body {
    set vosm [hand::sensitivity $kit tt 27]
    set output [expr {11e3 * $vosm}]
    list [expr {$output < 0}] [expr {abs(-$output / 67.1 - 1) < 0.05}]
} -result {1 1}

# GENERATOR

test generator-equation3 {with equal gain factors and no threshold difference the generator is Equation 3} -body {
    # a = sqrt(2 / 5e-5) - sqrt(2 / 2e-4) = 100, I = a^2 / Rb^2
    close_to [hand::generator {2e-4 0.5 0.25} {2e-4 0.5 1.0} 40e3] 6.25e-6
} -result 1

test generator-threshold {a threshold 50 mV higher in M2b gives the larger root of Rb x^2 - a x + b} -body {
    # x = (100 + sqrt(1e4 - 4 x 4e4 x 0.05)) / 8e4
    set x [expr {(100 + sqrt(1e4 - 8e3)) / 8e4}]
    close_to [hand::generator {2e-4 0.5 0.25} {2e-4 0.55 1.0} 40e3] [expr {$x * $x}]
} -result 1

test generator-threshold-sign {a higher M2b threshold lowers the current and a lower one raises it} -body {
    set base [hand::generator {2e-4 0.5 0.25} {2e-4 0.5 1.0} 40e3]
    list [expr {[hand::generator {2e-4 0.5 0.25} {2e-4 0.52 1.0} 40e3] < $base}] \
        [expr {[hand::generator {2e-4 0.5 0.25} {2e-4 0.48 1.0} 40e3] > $base}]
} -result {1 1}

test generator-body {body effect of 0.2 V/V at the source scales Rb by 1.2} -body {
    set with [hand::generator {2e-4 0.5 0.25} {2e-4 0.5 1.0 0.0 0.2} 40e3]
    close_to $with [hand::generator {2e-4 0.5 0.25} {2e-4 0.5 1.0} 48e3]
} -result 1

test generator-no-state {a threshold step too large to cross leaves no operating point} -body {
    hand::generator {2e-4 0.5 0.25} {2e-4 0.6 1.0} 40e3
} -returnCodes error -match glob -result {*no operating point*}

test generator-second-simulation {the generator current at tt, 27 C lies within 3 % of an ngspice run of the generator with an ideal OP1} -body {
    set lines [list "* generator with an ideal OP1" \
        ".lib [file join [pelgrom::kit_dir] sky130.lib.spice] tt" "Vdd vdd 0 1.8"]
    set sources $design::source_units
    set width $design::generator_width
    set length $design::generator_length
    lappend lines \
        "Xm3b n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=[expr {4 * $sources}] l=4" \
        "Xm4b n2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=[expr {4 * $sources}] l=4" \
        "Xm1b n1 n1 0 0 sky130_fd_pr__nfet_01v8 w=$width l=$length"
    for {set i 1} {$i <= $design::generator_ratio} {incr i} {
        lappend lines "Xm2b$i n2 n1 r0 0 sky130_fd_pr__nfet_01v8 w=$width l=$length"
    }
    for {set i 1} {$i <= $design::rb_units} {incr i} {
        set next [expr {$i == $design::rb_units ? 0 : "r$i"}]
        lappend lines "Xr$i r[expr {$i - 1}] $next 0 sky130_fd_pr__res_high_po_1p41 l=40"
    }
    lappend lines {Bop vbp 0 V = 0.9 + 0.9 * tanh(50 * (v(n2) - v(n1)))} \
        ".nodeset v(vbp)=0.5 v(n1)=0.9" .control "set num_threads=1" op \
        {echo "IBIAS $&@m.xm1b.msky130_fd_pr__nfet_01v8[id]"} .endc .end
    set deck [write_file generator.sp "[join $lines \n]\n"]
    set output [kit::run $deck [file join $scratch generator]]
    if {![regexp -line {^IBIAS (\S+)$} $output -> simulated] || ![pelgrom::is_number $simulated]} {
        error "no IBIAS in the ngspice output"
    }
    set predicted [hand::bias $kit tt 27]
    expr {abs($predicted / $simulated - 1) < 0.03}
} -result 1

# BOX METHOD AND WORST CORNER

test box-point {box figure of 1.1, 1.0 and 0.9 over 85 C is 2352.9 ppm/C, in either order} -body {
    set points {{0 1.1} {27 1.0} {85 0.9}}
    list [close_to [hand::box $points] [expr {1e6 * 0.2 / 85}]] \
        [close_to [hand::box [lreverse $points]] [expr {1e6 * 0.2 / 85}]] \
        [close_to [hand::box {{0 0.9} {27 1.0} {85 1.1}}] [expr {1e6 * 0.2 / 85}]]
} -result {1 1 1}

test box-no-middle {the box method needs a value at 27 C} -body {
    hand::box {{0 1.1} {85 0.9}}
} -returnCodes error -match glob -result {*27 C*}

test box-negative {a negative sensitivity is refused} -body {
    hand::box {{0 1.1} {27 -1.0} {85 0.9}}
} -returnCodes error -match glob -result {*positive*}

test worst-both-orders {the worst corner is the greatest value of a max budget and the least of a min budget, in either order} -body {
    set up [dict create a [dict create supply_ua 60 phase_deg 70] b [dict create supply_ua 80 phase_deg 55]]
    set down [dict create b [dict get $up b] a [dict get $up a]]
    list [hand::worst $up supply_ua] [hand::worst $down supply_ua] \
        [hand::worst $up phase_deg] [hand::worst $down phase_deg]
} -result {{80 b} {80 b} {55 b} {55 b}}

test budget-limits {every budget fails just past its limit and holds just inside it} -body {
    set result {}
    dict for {name entry} $hand::budgets {
        lassign $entry bound limit
        set step [expr {1e-6 * abs($limit)}]
        set past [expr {$bound eq "max" ? $limit + $step : $limit - $step}]
        set inside [expr {$bound eq "max" ? $limit - $step : $limit + $step}]
        if {[hand::meets $name $past] || ![hand::meets $name $inside] || ![hand::meets $name $limit]} {
            lappend result $name
        }
    }
    set result
} -result {}

test budget-targets {a sizing target is tighter than its limit and fails just past itself} -body {
    set result {}
    dict for {name target} $hand::targets {
        lassign [dict get $hand::budgets $name] bound limit
        set step [expr {1e-6 * abs($target)}]
        set past [expr {$bound eq "max" ? $target + $step : $target - $step}]
        if {[hand::meets $name $past $target] || ($bound eq "max" ? $target >= $limit : $target <= $limit)} {
            lappend result $name
        }
    }
    set result
} -result {}

test supply-branches {supply at tt is the sum of every branch's units at Ibias / 10 each, with MB's feed at 2 units and MD at 10, plus the start-up pull-up} -body {
    set ibias [hand::bias $kit tt 27]
    set pullup [dict get $kit pullup tt 27]
    # M3b, M4b, M5, M7, OP1 tail, MB's feed, MD
    set units [expr {10 + 10 + 20 + 60 + 5 + 2 + 10}]
    set hand_sum [expr {1e6 * ($units * $ibias / 10 + $pullup)}]
    set supply [dict get [hand::budget $kit {name tt temp 27 vdd 1.8}] supply_ua]
    list $units [close_to $supply $hand_sum 1e-9]
} -result {117 1}

test op1-pair-halves {OP1's pair is fitted as one 2/4 device, and its tail budget at tt takes two of them a side, where one a side would be off by far more than the tolerance} -body {
    set ibias [hand::bias $kit tt 27]
    lassign [dict get $kit fit tt m1b] k_m1b - vt_m1b
    lassign [dict get $kit fit tt op1_pair] k_pair - vt_pair
    lassign [dict get $kit fit tt op1_bias] k_tail
    set tolerance 0.01

    # M1b 4/19 at Ibias, tail unit 4/4 at Ibias / 10, Ibias / 4 a side
    set input [expr {$vt_m1b + sqrt(2 * $ibias / ($k_m1b * 4 / 19.0))}]
    set tail_vov [expr {sqrt(2 * $ibias / 10 / $k_tail)}]
    set side [expr {$ibias / 4}]

    # The pair's overdrive cancels out of op1_out_mv and op1_in_mv, which hold
    # only its Vt, so the count a side shows in op1_tail_mv alone.
    set two [expr {1e3 * ($input - $vt_pair - sqrt(2 * $side / ($k_pair * 2 * 2 / 4.0)) - $tail_vov)}]
    set one [expr {1e3 * ($input - $vt_pair - sqrt(2 * $side / ($k_pair * 2 / 4.0)) - $tail_vov)}]
    set budget [dict get [hand::budget $kit {name tt temp 27 vdd 1.8}] op1_tail_mv]
    list [dict get $kit jig op1_pair] [expr {abs($budget - $two) < $tolerance}] [expr {abs($one - $two) > $tolerance}]
} -result {{nfet 2 4 6.25e-07 0.25} 1 1}

test budget-garbled {a budget without a number or without a name fails} -body {
    list [catch {hand::meets supply_ua nan}] [catch {hand::meets supply_ua ""}] [catch {hand::meets nokit 1}]
} -result {1 1 1}

test input-referred-point {2 x (10 uV)^2 plus 8 halves of 40 uV at a third of gm1 is 40.28 uV} -body {
    # 2e-10 + 8 x (1/9) x 1.6e-9 = 1.6222e-9
    close_to [hand::input_referred 10e-6 40e-6 16e-6 48e-6 4] [expr {sqrt(2e-10 + 8 * 1.6e-9 / 9)}]
} -result 1

test input-referred-halves {doubling the halves at the same gm ratio doubles their share of the power} -body {
    set two [hand::input_referred 0 40e-6 16e-6 48e-6 2]
    set four [hand::input_referred 0 40e-6 16e-6 48e-6 4]
    close_to [expr {($four / $two) ** 2}] 2
} -result 1

test noise-band-budget {at tt the 1 kHz to 100 kHz noise follows from the noise_1k rows with the gm ratio of the 1 Hz to 100 kHz figure, and is the smaller} -body {
    # noise^2 = 2 p^2 + 2 x 4 halves x g^2 h^2, solved for g^2 on the full band
    set result [hand::budget $kit {name tt temp 27 vdd 1.8}]
    set full [expr {1e-6 * [dict get $result noise_uv]}]
    set pair [dict get $kit noise tt pair 27]
    set half [dict get $kit noise tt quad 27]
    set ratio [expr {($full ** 2 - 2 * $pair ** 2) / (8 * $half ** 2)}]
    set pair [dict get $kit noise_1k tt pair 27]
    set half [dict get $kit noise_1k tt quad 27]
    set band [expr {1e6 * sqrt(2 * $pair ** 2 + 8 * $ratio * $half ** 2)}]
    list [close_to [dict get $result noise_1k_uv] $band 1e-9] [expr {$band < 1e6 * $full}]
} -result {1 1}

test open-loop-gain-point {gain of 50 uS over 0.25 uS times 400 uS over 10 uS is 8000} -body {
    # first stage: 0.05 uS + 4 x 0.05 uS; second: 0.5 + 0.5 uS + 1 / 111.1 kOhm
    lassign [hand::open_loop_gain 50e-6 0.05e-6 0.05e-6 4 400e-6 0.5e-6 0.5e-6 [expr {1 / 9e-6}]] gain first second
    list [close_to $gain 8000] [close_to $first 4e6] [close_to $second 1e5]
} -result {1 1 1}

test phase-margin-two-pole {two poles with the second at the gain-bandwidth give 51.8 degrees} -body {
    # crossing x = w / p2 solves x sqrt(1 + x^2) = 1, so x^2 = 0.618
    set model [dict create beta 1.0 gain 1e5 p1 10.0 p2 1e6 zero 1e30 mirror 1e30 input 1e30]
    lassign [hand::phase_margin $model] phase
    set x [expr {sqrt((sqrt(5) - 1) / 2)}]
    expr {abs($phase - (90 - atan($x) * 180 / acos(-1))) < 0.01}
} -result 1

test phase-margin-zero-sign {the right half-plane zero lowers the margin} -body {
    set model [dict create beta 1.0 gain 1e5 p1 10.0 p2 1e6 zero 1e30 mirror 1e30 input 1e30]
    set base [lindex [hand::phase_margin $model] 0]
    dict set model zero 3e6
    expr {[lindex [hand::phase_margin $model] 0] < $base - 5}
} -result 1

test unity-gain-two-pole {A of 1e5 with poles at 10 and 1e6 rad/s crosses 1 at 0.786e6 rad/s, whatever beta} -body {
    # x = w / p2 solves x sqrt(1 + x^2) = 1, so x^2 = 0.618
    set model [dict create beta [expr {1 / 11.0}] gain 1e5 p1 10.0 p2 1e6 zero 1e30 mirror 1e30 input 1e30]
    set x [expr {sqrt((sqrt(5) - 1) / 2)}]
    set eleven [hand::unity_gain $model]
    dict set model beta 1.0
    list [close_to $eleven [expr {1e6 * $x}] 1e-6] [close_to [hand::unity_gain $model] $eleven 1e-9]
} -result {1 1}

test unity-gain-bound {A just below 1 at the dominant pole fails, and just above it crosses there} -body {
    # |A(p1)| = gain / sqrt 2 with every other pole far out; above, w = p1 sqrt(1 + 4e-6)
    set model [dict create beta 0.1 gain [expr {sqrt(2) * (1 - 1e-6)}] p1 10.0 p2 1e30 zero 1e30 mirror 1e30 input 1e30]
    set below [catch {hand::unity_gain $model} message]
    dict set model gain [expr {sqrt(2) * (1 + 1e-6)}]
    list $below [string match "*below 1 at the dominant pole*" $message] [close_to [hand::unity_gain $model] 10.00002 1e-6]
} -result {1 1 1}

test unity-gain-bad-model {a loop model without p2, with a beta of 0, with a word for the gain or that never crosses 1 fails} -body {
    set model [dict create beta 0.1 gain 1e5 p1 10.0 p2 1e6 zero 1e30 mirror 1e30 input 1e30]
    list [catch {hand::unity_gain [dict remove $model p2]}] [catch {hand::unity_gain [dict replace $model beta 0]}] \
        [catch {hand::unity_gain [dict replace $model gain high]}] \
        [catch {hand::unity_gain [dict replace $model gain 1e13 p2 1e30]} message] [string match "*does not cross 1*" $message]
} -result {1 1 1 1 1}

test psrr-point {gm1 of 50 uS, R_I of 4 MOhm, gm6 of 200 uS and gds7 of 0.2 uS give 2e5 at DC, and 103.01 dB where w R_I Cc = 1} -body {
    # 20 log10(2e5 / sqrt 2) = 106.0206 - 3.0103
    set cc [expr {1 / (2 * acos(-1) * 1e3 * 4e6)}]
    expr {abs([hand::psrr 50e-6 4e6 200e-6 0.2e-6 $cc 1e3] - 103.0103) < 1e-4}
} -result 1

test psrr-bad {a gds7 of 0, a negative Cc or a word for the frequency fails, and a gds7 just above 0 gives a figure} -body {
    list [catch {hand::psrr 50e-6 4e6 200e-6 0 1e-12 1e3}] [catch {hand::psrr 50e-6 4e6 200e-6 0.2e-6 -1e-12 1e3}] \
        [catch {hand::psrr 50e-6 4e6 200e-6 0.2e-6 1e-12 1k}] [catch {hand::psrr 50e-6 4e6 200e-6 1e-300 1e-12 1e3}]
} -result {1 1 1 0}

# BAD INPUTS

test negative-current {a negative current is refused by every equation that takes one} -body {
    list [catch {hand::pair_gm 5e-5 4 -1e-6}] [catch {hand::field_offset 0.03 1 -1e-5 5e-5}] \
        [catch {hand::equation1 2 1e-4 1 -4e-6 25e-6 1}] [catch {hand::equation2 1 1 1e-4 -1e-6}] \
        [catch {hand::bias_current 4 -40e3 1e-4 0.25}] [catch {hand::overdrive $kit tt pair 27 -5e-6 4}]
} -result {1 1 1 1 1 1}

test ratio-one {A of 1 or less makes no generator} -body {
    list [catch {hand::equation3 1 40e3 1e-4 0.25}] [catch {hand::bias_current 0.5 40e3 1e-4 0.25}]
} -result {1 1}

test below-absolute-zero {a temperature below absolute zero is refused} -body {
    hand::theta -300
} -returnCodes error -match glob -result {*bad temperature*}

test kit-missing {a missing kit file fails} -body {
    hand::read_kit [file join $scratch nokit.txt] $corners
} -returnCodes error -match glob -result {*cannot read*}

test kit-empty {an empty kit file fails} -body {
    hand::read_kit [write_file empty.txt ""] $corners
} -returnCodes error -match glob -result {*generated*}

test kit-unsigned {a kit file that does not say it was generated fails} -body {
    hand::read_kit [kit_variant unsigned.txt "# Generated by" "# Written by"] $corners
} -returnCodes error -match glob -result {*generated*}

test kit-garbled-number {a kit row with a word for a number fails} -body {
    set line [lindex [regexp -all -inline -line {^fit tt pair .*$} [pelgrom::slurp $committed]] 0]
    hand::read_kit [kit_variant garbled.txt $line [regsub {\S+$} $line nan]] $corners
} -returnCodes error -match glob -result {*not a number*}

test kit-extra-field {a kit row with a field too many fails} -body {
    set line [lindex [regexp -all -inline -line {^mim tt .*$} [pelgrom::slurp $committed]] 0]
    hand::read_kit [kit_variant extra.txt $line "$line 1"] $corners
} -returnCodes error -match glob -result {*unparsed*}

test kit-truncated {a kit file cut short at a line end loses a corner's rows and fails} -body {
    set text [pelgrom::slurp $committed]
    set cut [string last \n $text [expr {[string length $text] / 2}]]
    hand::read_kit [write_file truncated.txt [string range $text 0 $cut]] $corners
} -returnCodes error -match glob -result {*has no*}

test kit-twice {a kit row given twice fails} -body {
    set line [lindex [regexp -all -inline -line {^gmlaw tt .*$} [pelgrom::slurp $committed]] 0]
    hand::read_kit [kit_variant twice.txt $line "$line\n$line"] $corners
} -returnCodes error -match glob -result {*twice*}

test kit-other-design {a kit file fitted at other sizes than the design table fails} -body {
    set line [lindex [regexp -all -inline -line {^jig m1b .*$} [pelgrom::slurp $committed]] 0]
    hand::read_kit [kit_variant other.txt $line [string map [list " $design::generator_length " " 7 "] $line]] $corners
} -returnCodes error -match glob -result {*design table*}

test kit-op1-pair-jig {a kit file whose op1_pair jig row is missing, garbled or fitted at the full 4/4 unit fails} -body {
    set line [lindex [regexp -all -inline -line {^jig op1_pair .*$} [pelgrom::slurp $committed]] 0]
    set result {}
    foreach {name from to pattern} [list \
        no_op1.txt "$line\n" "" "*no jig row for op1_pair*" \
        garbled_op1.txt $line [string map {" 2 4 " " 2u 4 "} $line] "*not a number*" \
        full_op1.txt $line [string map {" 2 4 6.25e-07 " " 4 4 1.25e-06 "} $line] "*design table*"] {
        set code [catch {hand::read_kit [kit_variant $name $from $to] $corners} message]
        lappend result [expr {$code == 1 && [string match $pattern $message]}]
    }
    set result
} -result {1 1 1}

test kit-missing-exponent {a kit file without a device's fit at one corner fails} -body {
    set line [lindex [regexp -all -inline -line {^fit ff_hot m2b .*$} [pelgrom::slurp $committed]] 0]
    hand::read_kit [kit_variant no_fit.txt "$line\n" ""] $corners
} -returnCodes error -match glob -result {*fit ff_hot m2b*}

test kit-missing-noise-band {a kit file without one noise_1k row, or fitted before that band was added, fails} -body {
    set text [pelgrom::slurp $committed]
    set line [lindex [regexp -all -inline -line {^noise_1k ss_cold quad 0 .*$} $text] 0]
    set one [catch {hand::read_kit [kit_variant no_band.txt "$line\n" ""] $corners} message]
    set older [write_file older.txt [regsub -all -line {^noise_1k .*\n} $text ""]]
    list $one [string match "*no 'noise_1k ss_cold quad 0'*" $message] [catch {hand::read_kit $older $corners}]
} -result {1 1 1}

# KIT FIT

test fit-line {least squares through (0, 1), (1, 3), (2, 5) is 1 + 2 x} -body {
    kit::line {0 1 2} {1 3 5}
} -result {1.0 2.0}

test fit-exponent {an exact T^-1.5 gives the exponent -1.5} -body {
    set values [lmap celsius {0 27 55 85} {expr {([kit::kelvin $celsius] / 300.0) ** -1.5}}]
    close_to [kit::exponent {0 27 55 85} $values] -1.5
} -result 1

test fit-square-law {gm of 50 uS at 5 uA and W/L 4 gives k = 62.5 uA/V2 and Vt = Vgs - 0.2 V} -body {
    lassign [kit::square_law {pair pfet 16 4 5e-6 0} 1.2 50e-6] k vt
    list [close_to $k 62.5e-6] [close_to $vt 1.0]
} -result {1 1}

test fit-resistor {an exact 1 + 500e-6 dT + 1.2e-6 dT^2 is recovered} -body {
    set result [dict create]
    foreach celsius {0 27 55 85} {
        set dt [expr {$celsius - 27.0}]
        dict set result res $celsius [expr {9000 * (1 + 500e-6 * $dt + 1.2e-6 * $dt * $dt)}]
    }
    lassign [kit::resistor_fit $result {0 27 55 85}] r27 tc1 tc2
    list [close_to $r27 9000] [close_to $tc1 500e-6 1e-6] [close_to $tc2 1.2e-6 1e-6]
} -result {1 1 1}

test fit-exponent-two-points {the pair's fitted k exponent at tt agrees with 2 ln(gm85 / gm0) / ln(T85 / T0) from its own rows} -body {
    set gm0 [lindex [dict get $kit op tt pair 0] 1]
    set gm85 [lindex [dict get $kit op tt pair 85] 1]
    set two_point [expr {2 * log($gm85 / $gm0) / log([kit::kelvin 85] / [kit::kelvin 0])}]
    expr {abs([lindex [dict get $kit fit tt pair] 1] - $two_point) < 0.05}
} -result 1

test fit-threshold-row {the pair's Vt at 27 C is Vgs - 2 I / gm of its own row} -body {
    lassign [dict get $kit op tt pair 27] vgs gm
    set current [lindex [dict get $kit jig pair] 3]
    close_to [lindex [dict get $kit fit tt pair] 2] [expr {$vgs - 2 * $current / $gm}] 1e-5
} -result 1

test fit-parse-missing {ngspice output without one device's operating point fails} -body {
    set jig {{pair pfet 16 4 5e-6 0}}
    kit::parse "MIM 5e-14\nRES 27 9000\nPULLUP 27 1e-7\nNOISE pair 27 1e-5" $jig 27
} -returnCodes error -match glob -result {*printed no 'op pair 27'*}

test fit-parse-missing-band {ngspice output without a device's 1 kHz to 100 kHz noise fails} -body {
    set jig {{pair pfet 16 4 5e-6 0}}
    kit::parse "MIM 5e-14\nRES 27 9000\nPULLUP 27 1e-7\nOP pair 27 1.2 5e-5 3e-8 3e-13\nNOISE pair 27 1e-5" $jig 27
} -returnCodes error -match glob -result {*printed no 'noise_1k pair 27'*}

test fit-parse-nan {ngspice output with nan for a figure fails} -body {
    kit::parse "OP pair 27 1.2 nan 1e-8 3e-13" {{pair pfet 16 4 5e-6 0}} 27
} -returnCodes error -match glob -result {*unparsed*}

test fit-parse-error {an ngspice error line fails} -body {
    kit::parse "Error: no such vector" {{pair pfet 16 4 5e-6 0}} 27
} -returnCodes error -match glob -result {*ngspice says*}

test corners-limits {the five locked corners are read with their process, supply and temperature} -body {
    lmap corner $corners {list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]}
} -result {{tt tt 1.8 27} {ss_hot ss 1.62 85} {ff_cold ff 1.98 0} {ss_cold ss 1.62 0} {ff_hot ff 1.62 85}}

test corners-garbled {a corner with an unreadable line, a missing supply or an unknown res fails} -body {
    set base "\[\[corner\]\]\nname = \"x\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n"
    list [catch {kit::corners [write_file c1.toml "$base= 3\n"]}] \
        [catch {kit::corners [write_file c2.toml [string map {"vdd = 1.8\n" ""} $base]]}] \
        [catch {kit::corners [write_file c3.toml "${base}res = \"nokit\"\n"]}] \
        [catch {kit::corners [write_file c4.toml "kind = \"analog\"\n"]}] \
        [catch {kit::corners [file join $scratch nokit.toml]}]
} -result {1 1 1 1 1}

# SIZING

test sizing-table {the sizing recomputes the design table} -body {
    hand::check_table [hand::sizing $kit $corners]
} -result {}

test sizing-table-mismatch {a design table that differs from the sizing is reported} -body {
    set chosen [hand::sizing $kit $corners]
    dict set chosen miller_units 8
    lindex [hand::check_table $chosen] 0
} -match glob -result {miller_units: sizing gives 8, *}

test analysis-runs {the analysis runs on the committed kit file and meets every limit} -body {
    lassign [hand::report $kit $corners] text problems
    list [regexp "\\| M7 \\| [expr {$design::load_ratio * $design::source_units}] pfet_unit \\|" $text] $problems
} -result {1 {}}

cleanupTests
