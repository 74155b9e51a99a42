package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bias_loop.tcl]
source [file join $root design tiles.tcl]
set bench_cases [file join $root tests cases benches]
set bench_scratch [tcltest::temporaryDirectory]
file mkdir $bench_scratch

proc bench_write {name text} {
    global bench_scratch
    set path [file join $bench_scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc bench_read {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# deck from a bench with its title first, then the given lines, then the rest
proc bench_deck {name bench lines} {
    global root
    set body [split [bench_read [file join $root benches $bench]] \n]
    return [bench_write $name [join [concat [lrange $body 0 0] $lines [lrange $body 1 end]] \n]]
}

proc ngspice_log {deck} {
    catch {exec ngspice -b $deck 2>@1} output
    return $output
}

# Loop gain K / ((1 + jf/f1)(1 + jf/f2)(1 + jf/f3)): phase margin and gain margin
proc known_loop {gain poles} {
    set magnitude {{f} {
        upvar gain gain poles poles
        set m $gain
        foreach p $poles { set m [expr {$m / sqrt(1 + ($f / $p) ** 2)}] }
        return $m
    }}
    set phase {{f} {
        upvar poles poles
        set ph 0.0
        foreach p $poles { set ph [expr {$ph - atan($f / $p) * 180 / acos(-1)}] }
        return $ph
    }}
    foreach {name target} {crossing 1.0 inversion -180.0} {
        set low 1.0
        set high 1e9
        for {set i 0} {$i < 200} {incr i} {
            set middle [expr {sqrt($low * $high)}]
            if {$name eq "crossing"} {
                set value [apply $magnitude $middle]
                set above [expr {$value > $target}]
            } else {
                set value [apply $phase $middle]
                set above [expr {$value > $target}]
            }
            if {$above} { set low $middle } else { set high $middle }
        }
        set at($name) $low
    }
    return [list [expr {180 + [apply $phase $at(crossing)]}] \
        [expr {-20 * log10([apply $magnitude $at(inversion)])}]]
}

set mn_bias ".subckt magamp_bias VDD VSS VBP\nXsources D1 D2 VBP VBP mirror\nXmn VBP O1 VSS VSS ring_nfet_long_unit\nXcz O1 VSS VSS mim_12\n.ends\n"
set mn_top ".subckt magamp_top VDD VSS VSSQ INP INN OUT\nXbias VDD VSS VBP magamp_bias\nXcore VDD VSS VSSQ INP INN OUT VBP magamp_core\n.ends\n"

# GENERATOR LOOP: CUT

test bias-loop-cut {MN's gate moves to O1_LOOP, and both nets become pins of the copies} -body {
    global mn_bias mn_top
    set text [loop::cut "$mn_bias$mn_top"]
    list [regexp {\nXmn VBP O1_LOOP VSS VSS ring_nfet_long_unit\n} $text] \
        [regexp {\.subckt magamp_bias_loop VDD VSS VBP O1 O1_LOOP\n} $text] \
        [regexp {\nXcz O1 VSS VSS mim_12\n} $text] \
        [regexp {\nXbias VDD VSS VBP O1 O1_LOOP magamp_bias_loop\n} $text] \
        [regexp {\.subckt magamp_top_loop VDD VSS VSSQ INP INN OUT O1 O1_LOOP\n} $text]
} -result {1 1 1 1 1}

test bias-loop-cut-none {a generator with no device from VBP to O1 is refused} -body {
    global mn_bias mn_top
    loop::cut "[string map {"Xmn VBP O1" "Xmn VBP O2"} $mn_bias]$mn_top"
} -returnCodes error -result {bias_loop: magamp_bias has 0 instances with drain on VBP and gate on O1, not one}

test bias-loop-cut-two {two devices from VBP to O1 are refused, since the cut would be ambiguous} -body {
    global mn_bias mn_top
    loop::cut "[string map {"Xcz O1 VSS" "Xpull VBP O1 VSS VSS ring_nfet_unit\nXcz O1 VSS"} $mn_bias]$mn_top"
} -returnCodes error -result {bias_loop: magamp_bias has 2 instances with drain on VBP and gate on O1, not one}

test bias-loop-cut-missing {a netlist without magamp_top, or with magamp_bias unclosed, is refused} -body {
    global mn_bias mn_top
    list [catch {loop::cut $mn_bias} first] $first \
        [catch {loop::cut [string map {.ends ""} $mn_bias]} second] $second
} -result {1 {bias_loop: the netlist holds no .subckt magamp_top} 1 {bias_loop: .subckt magamp_bias has no .ends}}

# GENERATOR LOOP: LOG

set good_log "dc_loop_db = 3.0e+01\ndc_loop_deg = -1.2e+00\nphase_margin_deg = 9.6e+01\ngain_margin_db = 1.59e+01\n"

test bias-loop-figures {a complete log gives both margins} -body {
    global good_log
    dict get [loop::figures $good_log] phase_margin_deg
} -result 9.6e+01

test bias-loop-figures-missing {a log without the gain margin fails} -body {
    global good_log
    loop::figures [regsub {gain_margin_db[^\n]*\n} $good_log ""]
} -returnCodes error -result {bias_loop: ngspice printed no gain_margin_db}

test bias-loop-figures-garbled {a margin that is not a number fails} -body {
    global good_log
    loop::figures [string map {"9.6e+01" "nan"} $good_log]
} -returnCodes error -result {bias_loop: phase_margin_deg is not a number: nan}

test bias-loop-figures-error {an ngspice error line fails, as does a failed measure} -body {
    global good_log
    list [catch {loop::figures "Error: no such vector o1\n$good_log"} first] $first \
        [catch {loop::figures "$good_log\nmeas ac inversion_hz when(WHEN) : out of interval"}]
} -result {1 {bias_loop: ngspice: Error: no such vector o1} 1}

test bias-loop-figures-positive {a loop whose DC phase is near 180 degrees is positive feedback and fails} -body {
    global good_log
    loop::figures [string map {"dc_loop_deg = -1.2e+00" "dc_loop_deg = 1.79e+02"} $good_log]
} -returnCodes error -result {bias_loop: the loop is positive at DC (phase 1.79e+02 deg)}

test bias-loop-figures-twice {a figure printed twice fails} -body {
    global good_log
    loop::figures "$good_log$good_log"
} -returnCodes error -result {bias_loop: dc_loop_db printed twice}

# GENERATOR LOOP: CORNERS

test bias-loop-worst {the least margin of each kind and its corner are found with the corners in either order} -body {
    set one {phase_margin_deg 60 gain_margin_db 12}
    set two {phase_margin_deg 50 gain_margin_db 15}
    list [lindex [loop::worst [dict create a $one b $two]] 0] [lindex [loop::worst [dict create b $two a $one]] 0]
} -result {{phase_margin_deg {50 b} gain_margin_db {12 a}} {phase_margin_deg {50 b} gain_margin_db {12 a}}}

test bias-loop-limits {44.9 degrees and 9.9 dB fail, 45.1 degrees and 10.1 dB pass} -body {
    list [lindex [loop::worst {tt {phase_margin_deg 44.9 gain_margin_db 10.1}}] 1] \
        [lindex [loop::worst {tt {phase_margin_deg 45.1 gain_margin_db 9.9}}] 1] \
        [lindex [loop::worst {tt {phase_margin_deg 45.1 gain_margin_db 10.1}}] 1]
} -result {{{phase_margin_deg 44.9 at tt is under 45}} {{gain_margin_db 9.9 at tt is under 10}} {}}

test bias-loop-worst-empty {no corner at all fails} -body {
    loop::worst {}
} -returnCodes error -result {bias_loop: no corner gave phase_margin_deg}

# GENERATOR LOOP: PROBE AGAINST A KNOWN LOOP

test bias-loop-known {the probe on a three-pole loop of gain 100 with its break loaded (10 kOhm into 10 kOhm) gives the analytic margins within 0.5 degree and 0.2 dB} -constraints {} -body {
    global bench_cases bench_scratch
    set cut [bench_write known_cut.spice [loop::cut [bench_read [file join $bench_cases loop_stub.spice]]]]
    set deck [bench_deck known.sp bias_loop.sp [list ".param vdd=1.8" ".include [file join $bench_cases loop_stub.spice]" ".include $cut"]]
    set result [loop::figures [ngspice_log $deck]]
    lassign [known_loop 100.0 {1e3 1e5 1e6}] margin gain_margin
    list [expr {abs([dict get $result phase_margin_deg] - $margin) < 0.5}] \
        [expr {abs([dict get $result gain_margin_db] - $gain_margin) < 0.2}] \
        [format %.1f $margin] [format %.1f $gain_margin]
} -result {1 1 48.1 20.9}

# START-UP BENCH

test startup-dead {a DC bias current of 1.5 uA voids the start-up run with an ngspice error} -body {
    global bench_cases
    set stub [bench_write dead.spice [string map {CURRENT 3u} [bench_read [file join $bench_cases dead_top.spice]]]]
    set startup_log [ngspice_log [bench_deck dead.sp startup.sp [list ".param vdd=1.8" ".include $stub"]]]
    list [regexp {Error: DC bias current 1.5 uA is under 2 uA} $startup_log] [regexp {ibias_error_pct =} $startup_log]
} -result {1 0}

test startup-steady {a steady 2.5 uA bias current passes and reads no error} -body {
    global bench_cases
    set stub [bench_write steady.spice [string map {FIXED 1 LAGGED 0 LEAKY 0} [bench_read [file join $bench_cases slow_top.spice]]]]
    set startup_log [ngspice_log [bench_deck steady.sp startup.sp [list ".param vdd=1.8" ".include $stub"]]]
    list [regexp -line {^ibias_error_pct = (\S+)$} $startup_log - value] [expr {$value < 1e-6}]
} -result {1 1}

test startup-worst-first {the largest error is kept when it comes first: a 1 ms lag errs most after the 10 us ramp} -body {
    global bench_cases
    set stub [bench_write slow.spice [string map {FIXED 0.5 LAGGED 0.5 LEAKY 0} [bench_read [file join $bench_cases slow_top.spice]]]]
    set startup_log [ngspice_log [bench_deck slow.sp startup.sp [list ".param vdd=1.8" ".include $stub"]]]
    regexp -line {^leak 1e15 Ohm ramp 10e-6 s error (\S+) %$} $startup_log - first
    regexp -line {^ibias_error_pct = (\S+)$} $startup_log - worst
    list [expr {$first > 40}] [expr {$worst == $first}]
} -result {1 1}

test startup-worst-last {the largest error is kept when it comes last: halving o1 through the leakage resistor errs by 5 %} -body {
    global bench_cases
    set stub [bench_write leaky.spice [string map {FIXED 1 LAGGED 0 LEAKY 0.1} [bench_read [file join $bench_cases slow_top.spice]]]]
    set startup_log [ngspice_log [bench_deck leaky.sp startup.sp [list ".param vdd=1.8" ".include $stub"]]]
    regexp -line {^ibias_error_pct = (\S+)$} $startup_log - worst
    expr {abs($worst - 5) < 0.1}
} -result 1

test startup-leak-unattached {a leakage resistor that reaches no net of the generator voids the run} -body {
    global bench_cases
    set stub [bench_write unattached.spice [string map {CURRENT 5u} [bench_read [file join $bench_cases dead_top.spice]]]]
    set startup_log [ngspice_log [bench_deck unattached.sp startup.sp [list ".param vdd=1.8" ".include $stub"]]]
    list [regexp {Error: the leakage resistor on xdut.xbias.o1 carries no current} $startup_log] [regexp {ibias_error_pct =} $startup_log]
} -result {1 0}

# TILE LIBRARY

test tiles-subcircuits {subcircuits are read by name; an unclosed one or a stray .ends fails} -body {
    list [dict keys [subcircuits ".subckt a X\nR1 X 0 1\n.ends\n.subckt b Y\n.ends b\n"]] \
        [catch {subcircuits ".subckt a X\n"} first] $first \
        [catch {subcircuits ".ends\n"} second] $second
} -result {{a b} 1 {tiles: a has no .ends} 1 {tiles: .ends outside a subcircuit}}

test tiles-instanced {instanced models are listed once; an instance with parameters fails, since m= must not reach a tile} -body {
    list [instanced "Xa 1 2 mirror\nxb 3 4 mirror\nXc 5 6 quad\nR1 1 0 1k\n"] \
        [catch {instanced "Xa 1 2 mirror m=2\n"}]
} -result {{mirror quad} 1}
