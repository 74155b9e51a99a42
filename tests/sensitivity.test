package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches tiles sensitivity.tcl]
source $script
set cases [file join $root tests cases sensitivity]
set scratch [tcltest::temporaryDirectory]

# BUILT NETLISTS
# The catalogue is built from a copy of tiles/ and leaf/, so the cases never
# depend on an earlier make tiles.
set copy [file join $scratch catalogue]
file mkdir $copy
file copy [file join $root tiles] [file join $root leaf] $copy
exec magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
    [file join $copy tiles build.tcl] < /dev/null 2>@1
set built [file join $copy build spice]

# Copy of a product file under its own path, with a case patch applied
proc patched {name file} {
    global root cases scratch built
    set folder [file join $scratch $name]
    file mkdir [file dirname [file join $folder $file]]
    if {[string match build/spice/* $file]} {
        file copy [file join $built [file tail $file]] [file join $folder $file]
    } else {
        file copy [file join $root $file] [file join $folder $file]
    }
    exec patch -s -p1 -d $folder -i [file join $cases $name.patch]
    return [file join $folder $file]
}

proc write_file {name text} {
    global scratch
    set path [file join $scratch files $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Exit code and output of the script run as a command
proc run_script {arguments} {
    global script
    set code 0
    if {[catch {exec tclsh $script {*}$arguments 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error $output
        }
        set code [lindex $status 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

set two_units ".subckt pair_two DA DB G S\nXA1 DA G S unit\nXB1 DB G S unit\nXDUMMY1 S S S unit\n.ends\n.subckt unit D G S\n.ends\n"

# NETLISTS

test sense-counts {units of each side come from the built netlists} -body {
    list [sensitivity::count [file join $built abba_pfet_8.spice] abba_pfet_8 A] \
        [sensitivity::count [file join $built abba_pfet_8.spice] abba_pfet_8 B] \
        [sensitivity::count [file join $built mirror_nfet_4_4.spice] mirror_nfet_4_4 A] \
        [sensitivity::count [file join $built mirror_nfet_4_4.spice] mirror_nfet_4_4 B]
} -result {8 8 4 4}

test sense-shifted-netlist {every unit's gate goes through its own source, dummies stay} -body {
    set target [file join $scratch files shifted.spice]
    set units [sensitivity::shifted_netlist [file join $built mirror_nfet_4_4.spice] mirror_nfet_4_4 $target]
    set text [pelgrom::slurp $target]
    list $units [regexp -all -line {^Vshift_X[AB]\d shift_X[AB]\d G dc 0$} $text] \
        [regexp -line {^XA1 DA shift_XA1 S VSS nfet_unit$} $text] \
        [regexp -line {^XDUMMY1 VSS VSS nfet_dummy$} $text]
} -result {{XA1 XA2 XA3 XA4 XB1 XB2 XB3 XB4} 8 1 1}

test sense-gate-port {the gate is found through the leaf's port G} -body {
    set path [write_file gate_last.spice ".subckt cell_g DA DB G\nXA1 DA G unit\nXB1 DB G unit\n.ends\n.subckt unit D G\n.ends\n"]
    dict get [sensitivity::read_cell $path cell_g] gates
} -result {XA1 2 XB1 2}

test sense-no-cell {a netlist without the cell fails} -body {
    sensitivity::read_cell [file join $built mirror_nfet_4_4.spice] abba_pfet_8
} -returnCodes error -match glob -result {*has no subcircuit abba_pfet_8}

test sense-no-ends {a truncated netlist fails} -body {
    set path [write_file truncated.spice [string range $two_units 0 60]]
    sensitivity::read_cell $path pair_two
} -returnCodes error -match glob -result {*has no .ends}

test sense-stranger {an instance that is no matched unit fails} -body {
    set path [write_file stranger.spice [string map {XDUMMY1 XEXTRA} $two_units]]
    sensitivity::read_cell $path pair_two
} -returnCodes error -match glob -result {*holds 'XEXTRA', which is no matched unit}

test sense-no-gate {a unit whose leaf has no port G fails} -body {
    set path [write_file no_gate.spice [string map {".subckt unit D G S" ".subckt unit D N S"} $two_units]]
    sensitivity::read_cell $path pair_two
} -returnCodes error -match glob -result {*does not fit the ports of unit}

test sense-one-side {a cell without B units fails} -body {
    set path [write_file one_side.spice [string map {XB1 XA2} $two_units]]
    sensitivity::read_cell $path pair_two
} -returnCodes error -match glob -result {*has no B units}

test sense-missing-netlist {a missing netlist fails} -body {
    sensitivity::count [file join $scratch none.spice] abba_pfet_8 A
} -returnCodes error -match glob -result {*cannot read*none.spice}

# DECKS

test sense-split-deck {the pair deck places its cell once and has one control block} -body {
    set parts [sensitivity::split_deck [file join $root benches tiles pair.sp] abba_pfet_8]
    list [dict get $parts instance] [dict get $parts title] [lindex [dict get $parts control] 1]
} -result {xdut {abba_pfet_8 offset at 5 uA a side} op}

test sense-deck-twice {a deck that places the cell twice fails} -body {
    set path [write_file twice.sp "title\nX1 a b c d e abba_pfet_8\nX2 a b c d e abba_pfet_8\n.control\nop\n.endc\n.end\n"]
    sensitivity::split_deck $path abba_pfet_8
} -returnCodes error -match glob -result {*places abba_pfet_8 2 times, not once}

test sense-deck-no-control {a deck without a control block fails} -body {
    set path [write_file no_control.sp "title\nX1 a b c d e abba_pfet_8\n.op\n.end\n"]
    sensitivity::split_deck $path abba_pfet_8
} -returnCodes error -match glob -result {*has no .control block}

test sense-deck-open-control {a control block without .endc fails} -body {
    set path [write_file open_control.sp "title\nX1 a b c d e abba_pfet_8\n.control\nop\n"]
    sensitivity::split_deck $path abba_pfet_8
} -returnCodes error -match glob -result {*has no .endc}

test sense-deck-own-include {a deck that brings its own cell netlist fails} -body {
    set path [write_file own_include.sp "title\n.include abba_pfet_8.spice\nX1 a b c d e abba_pfet_8\n.control\nop\n.endc\n.end\n"]
    sensitivity::split_deck $path abba_pfet_8
} -returnCodes error -match glob -result {*brings its own .include}

# FIGURES

test sense-figures {one figure is read for every variant} -body {
    sensitivity::read_figures "sensitivity variant nominal\nvos_mv = 1e-09\nsensitivity variant a\nvos_mv = 1.0\n" vos_mv {nominal a}
} -result {nominal 1e-09 a 1.0}

test sense-figure-missing {a variant without its figure fails} -body {
    sensitivity::read_figures "sensitivity variant nominal\nvos_mv = 0\nsensitivity variant a\n" vos_mv {nominal a}
} -returnCodes error -result {sensitivity: ngspice printed no vos_mv for a}

test sense-figure-twice {a figure printed twice for one variant fails} -body {
    sensitivity::read_figures "sensitivity variant nominal\nvos_mv = 0\nvos_mv = 1\n" vos_mv {nominal}
} -returnCodes error -match glob -result {*twice for nominal}

test sense-figure-nan {a figure that is not a number fails} -body {
    sensitivity::read_figures "sensitivity variant nominal\nerror_pct = nan\n" error_pct {nominal}
} -returnCodes error -match glob -result {*error_pct = nan for nominal}

test sense-figure-early {a figure before any variant fails} -body {
    sensitivity::read_figures "vos_mv = 0\nsensitivity variant nominal\nvos_mv = 0\n" vos_mv {nominal}
} -returnCodes error -match glob -result {*before any variant}

test sense-figure-error-line {an ngspice error line fails even with every figure printed} -body {
    sensitivity::read_figures "sensitivity variant nominal\nError: no such device\nvos_mv = 0\n" vos_mv {nominal}
} -returnCodes error -match glob -result {*ngspice says 'Error: no such device'}

# TOLERANCE

test sense-band-high {1.019 and 1.021 times the prediction} -body {
    list [sensitivity::agrees 1.0 1.019] [sensitivity::agrees 1.0 1.021]
} -result {1 0}

test sense-band-low {0.981 and 0.979 times the prediction} -body {
    list [sensitivity::agrees 1.0 0.981] [sensitivity::agrees 1.0 0.979]
} -result {1 0}

test sense-band-negative {a negative prediction, measured 1.019 and 1.021 times it} -body {
    list [sensitivity::agrees -1.3 -1.3247] [sensitivity::agrees -1.3 -1.3273]
} -result {1 0}

test sense-band-swapped {prediction and measurement swapped} -body {
    list [sensitivity::agrees 1.019 1.0] [sensitivity::agrees 1.022 1.0]
} -result {1 0}

test sense-band-sign {a change of the right size and the wrong sign} -body {
    sensitivity::agrees 0.125 -0.125
} -result 0

test sense-zero-prediction {a zero prediction fails} -body {
    sensitivity::agrees 0 0.1
} -returnCodes error -match glob -result {*bad predicted change '0'}

test sense-unit-current {a unit current that is not a positive number fails} -body {
    pelgrom::gm_over_id [pelgrom::kit_dir] [file join $scratch op] -2.5e-6
} -returnCodes error -result {pelgrom: bad unit current '-2.5e-6'}

test sense-usage {an unknown bench fails} -body {
    sensitivity::main [list -only opamp]
} -returnCodes error -match glob -result {usage:*}

# BENCHES

test sense-real {both product benches respond as predicted, exit 0} -body {
    lassign [run_script [list -built $built -work [file join $scratch real]]] code output
    list $code [regexp -all {, agrees} $output] [regexp -line {^sensitivity: every change within 2.0 % of the prediction$} $output]
} -result {0 5 1}

test sense-mirror-double-current {the mirror bench at 20 uA is refused} -body {
    sensitivity::main [list -only mirror -built $built -work [file join $scratch mirror_20u] \
        -deck mirror=[patched mirror_20u benches/tiles/mirror.sp]]
} -output {*mirror  a *ratio 0.7*DISAGREES*mirror  b *ratio 0.7*DISAGREES*} -match glob -result 1

test sense-mirror-swapped {the mirror bench with its error sign swapped is refused} -body {
    sensitivity::main [list -only mirror -built $built -work [file join $scratch mirror_swapped] \
        -deck mirror=[patched mirror_swapped benches/tiles/mirror.sp]]
} -output {*mirror  a *ratio -1.0*DISAGREES*mirror  b *ratio -0.9*DISAGREES*} -match glob -result 1

test sense-pair-volts {the pair bench printing volts is refused, exit 1} -body {
    lassign [run_script [list -only pair -built $built -work [file join $scratch pair_volts] \
        -deck pair=[patched pair_volts benches/tiles/pair.sp]]] code output
    list $code [regexp -all {ratio 0.0010, DISAGREES} $output] \
        [regexp -line {^sensitivity: 3 change\(s\) outside 2.0 % of the prediction$} $output]
} -result {1 3 1}

test sense-pair-swapped {the pair bench with its offset sign swapped is refused} -body {
    sensitivity::main [list -only pair -built $built -work [file join $scratch pair_swapped] \
        -deck pair=[patched pair_swapped benches/tiles/pair.sp]]
} -output {*pair    a *ratio -1.0000, DISAGREES*pair    b *ratio -1.0000, DISAGREES*pair    xa1 *ratio -0.99*DISAGREES*} -match glob -result 1

test sense-pair-half {a 4 + 4 netlist under the 8 + 8 cell is refused by its one-unit change} -body {
    sensitivity::main [list -only pair -built $built -work [file join $scratch pair_half] \
        -netlist pair=[patched pair_half build/spice/abba_pfet_8.spice]]
} -output {*lacks XA5 XB5 XB6 XA6 XA7 XB7 XB8 XA8*pair    xa1 *ratio 1.99*DISAGREES*} -match glob -result 1

test sense-ngspice-error {a deck that ngspice refuses fails, exit 1} -body {
    run_script [list -only pair -built $built -work [file join $scratch pair_bad_source] \
        -deck pair=[patched pair_bad_source benches/tiles/pair.sp]]
} -match glob -result {1 {sensitivity: ngspice failed on *: Undefined parameter \[gate_a\]}}

test sense-no-figure {a bench that never prints its figure fails} -body {
    sensitivity::main [list -only mirror -built $built -work [file join $scratch mirror_no_figure] \
        -deck mirror=[patched mirror_no_figure benches/tiles/mirror.sp]]
} -output {*} -match glob -returnCodes error -result {sensitivity: ngspice printed no error_pct for nominal}

test sense-no-built-netlist {a build without the cell's netlist fails, exit 1} -body {
    file mkdir [file join $scratch empty]
    run_script [list -only pair -built [file join $scratch empty] -work [file join $scratch no_netlist]]
} -match glob -result {1 {sensitivity: no built netlist *empty/abba_pfet_8.spice, run make tiles}}

cleanupTests
