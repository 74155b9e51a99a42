package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches tiles pelgrom.tcl]
set kit [pelgrom::kit_dir]
set scratch [tcltest::temporaryDirectory]

# Kit copy with one model file rewritten; the others are linked
proc kit_copy {name {file ""} {from ""} {to ""}} {
    global kit scratch
    set copy [file join $scratch $name]
    file mkdir [file join $copy continuous]
    foreach path [glob [file join $kit continuous *.spice]] {
        set target [file join $copy continuous [file tail $path]]
        if {[file tail $path] ne $file} {
            file link -symbolic $target $path
            continue
        }
        set text [pelgrom::slurp $path]
        if {[string first $from $text] < 0} {
            error "kit_copy: '$from' is not in $file"
        }
        set handle [open $target w]
        puts -nonewline $handle [string map [list $from $to] $text]
        close $handle
    }
    return $copy
}

proc write_csv {name text} {
    global scratch
    file mkdir $scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set header "row,where,value,unit,netlist\n"
set mirror_line "mirror_error_sigma,\"tt, sigma of 40 samples\",0.70,%,schematic\n"

# UNIT SIGMAS

test pelgrom-pfet-unit {pfet 4/4: 5.856 mV um over sqrt(16 um2) is 1.464 mV} -body {
    format %.4f [expr {1e3 * [pelgrom::unit_sigma $kit sky130_fd_pr__pfet_01v8 4 4]}]
} -result 1.4640

test pelgrom-nfet-unit {nfet 4/4: 3.356 / 4 mV times the geometry factor 1.008 x 1.02625 x 1.0025 is 0.8701 mV} -body {
    format %.4f [expr {1e3 * [pelgrom::unit_sigma $kit sky130_fd_pr__nfet_01v8 4 4]}]
} -result 0.8701

test pelgrom-area {four times the pfet area halves the sigma} -body {
    set small [pelgrom::unit_sigma $kit sky130_fd_pr__pfet_01v8 4 4]
    set large [pelgrom::unit_sigma $kit sky130_fd_pr__pfet_01v8 8 8]
    format %.6f [expr {$small / $large}]
} -result 2.000000

# PAIR AND MIRROR

test pelgrom-pair {1.464 mV a unit, 8 units a side: 1.464 x sqrt(2/8) = 0.732 mV} -body {
    format %.4f [expr {1e3 * [pelgrom::pair_sigma 1.464e-3 8]}]
} -result 0.7320

test pelgrom-mirror {0.8701 mV a unit, 4 units a side, 13 /V: 100 x 13 x 0.8701e-3 x sqrt(2/4) = 0.7998 %} -body {
    format %.4f [pelgrom::mirror_sigma 0.8701e-3 4 13.0]
} -result 0.7998

test pelgrom-gm-over-id {the mirror unit at 2.5 uA sits in moderate inversion} -body {
    set value [pelgrom::gm_over_id $kit [file join $scratch op]]
    expr {$value > 10 && $value < 20}
} -result 1

# BAD INPUTS

test pelgrom-negative-area {a negative width fails} -body {
    pelgrom::unit_sigma $kit sky130_fd_pr__pfet_01v8 -4 4
} -returnCodes error -match glob -result {*positive area*}

test pelgrom-zero-length {a zero length fails} -body {
    pelgrom::unit_sigma $kit sky130_fd_pr__nfet_01v8 4 0
} -returnCodes error -match glob -result {*positive area*}

test pelgrom-no-pdk {PDK_ROOT unset fails} -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    catch {pelgrom::kit_dir} message
    set env(PDK_ROOT) $saved
    set message
} -result {pelgrom: PDK_ROOT is not set}

test pelgrom-missing-file {a kit without models_global.spice fails} -body {
    set copy [kit_copy missing_file]
    file delete [file join $copy continuous models_global.spice]
    pelgrom::unit_sigma $copy sky130_fd_pr__pfet_01v8 4 4
} -returnCodes error -match glob -result {*cannot read*models_global.spice}

test pelgrom-missing-parameter {a kit without the pfet matching constant fails} -body {
    set copy [kit_copy missing_parameter models_global.spice \
        "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03" "+ sw_mm_unused = 5.856e-03"]
    pelgrom::unit_sigma $copy sky130_fd_pr__pfet_01v8 4 4
} -returnCodes error -result {pelgrom: parameter sw_mm_vth0_sky130_fd_pr__pfet_01v8 not found}

test pelgrom-garbled-parameter {a matching constant with a dangling operator fails} -body {
    set copy [kit_copy garbled_parameter models_global.spice \
        "sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03" "sw_mm_vth0_sky130_fd_pr__nfet_01v8 = {3.356e-03*}"]
    pelgrom::unit_sigma $copy sky130_fd_pr__nfet_01v8 4 4
} -returnCodes error -match glob -result {*cannot evaluate*}

test pelgrom-stray-character {a matching constant with a stray character fails} -body {
    set copy [kit_copy stray_character models_global.spice \
        "sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03" "sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03#"]
    pelgrom::unit_sigma $copy sky130_fd_pr__nfet_01v8 4 4
} -returnCodes error -match glob -result {*cannot read*}

test pelgrom-no-draw {a pfet card without its mismatch draw fails} -body {
    set term "+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    set copy [kit_copy no_draw models_fet.spice $term ""]
    pelgrom::unit_sigma $copy sky130_fd_pr__pfet_01v8 4 4
} -returnCodes error -match glob -result {*makes 0 mismatch draws*}

test pelgrom-unknown-device {a device that the kit does not model fails} -body {
    pelgrom::unit_sigma $kit nokit_pfet 4 4
} -returnCodes error -match glob -result {*has no subcircuit nokit_pfet}

test pelgrom-ngspice-error {an ngspice error line fails even with a value printed} -body {
    pelgrom::read_gm_over_id "Error: unknown subckt\ngm_over_id = 1.3e+01\n"
} -returnCodes error -match glob -result {*ngspice says*}

test pelgrom-ngspice-garbled {a gm_over_id that is not a number fails} -body {
    pelgrom::read_gm_over_id "gm_over_id = nan\n"
} -returnCodes error -result {pelgrom: ngspice printed no gm_over_id}

# AGREEMENT

test pelgrom-band-high {measured 1.39 and 1.41 times the estimate} -body {
    list [pelgrom::agrees 1.0 1.39] [pelgrom::agrees 1.0 1.41]
} -result {1 0}

test pelgrom-band-low {measured 0.72 and 0.70 times the estimate} -body {
    list [pelgrom::agrees 1.0 0.72] [pelgrom::agrees 1.0 0.70]
} -result {1 0}

test pelgrom-band-swapped {estimate and measurement swapped} -body {
    list [pelgrom::agrees 1.39 1.0] [pelgrom::agrees 1.41 1.0]
} -result {1 0}

test pelgrom-zero-sigma {a zero measured sigma fails} -body {
    pelgrom::agrees 0.73 0
} -returnCodes error -match glob -result {*must be positive*}

# MEASURED SIGMAS

test pelgrom-csv {rows of interest are read, quoted commas kept} -body {
    set pair_line "pair_offset_sigma,\"tt, sigma of 40 samples\",0.77,mV,extracted\n"
    set path [write_csv good.csv "$header${mirror_line}other_row,tt,5,mV,schematic\n$pair_line"]
    pelgrom::measured [list $path] {pair_offset_sigma mirror_error_sigma}
} -result {{mirror_error_sigma {tt, sigma of 40 samples} 0.70 schematic} {pair_offset_sigma {tt, sigma of 40 samples} 0.77 extracted}}

test pelgrom-csv-missing {a missing values file fails} -body {
    pelgrom::measured [list [file join $scratch none.csv]] {pair_offset_sigma}
} -returnCodes error -match glob -result {*cannot read*none.csv}

test pelgrom-csv-value {a value that is not a number fails} -body {
    set path [write_csv bad_value.csv "${header}pair_offset_sigma,tt,n/a,mV,schematic\n"]
    pelgrom::measured [list $path] {pair_offset_sigma}
} -returnCodes error -match glob -result {*value of 'n/a'}

test pelgrom-csv-nan {a value of nan fails} -body {
    set path [write_csv nan_value.csv "${header}pair_offset_sigma,tt,nan,mV,schematic\n"]
    pelgrom::measured [list $path] {pair_offset_sigma}
} -returnCodes error -match glob -result {*value of 'nan'}

test pelgrom-csv-short {a line with a missing field fails} -body {
    set path [write_csv short.csv "${header}pair_offset_sigma,0.77,mV,schematic\n"]
    pelgrom::measured [list $path] {pair_offset_sigma}
} -returnCodes error -match glob -result {*garbled line*}

test pelgrom-csv-header {a file without a value column fails} -body {
    set path [write_csv no_value.csv "row,where,unit,netlist\n"]
    pelgrom::measured [list $path] {pair_offset_sigma}
} -returnCodes error -match glob -result {*no value column}

test pelgrom-main-agrees {sigmas near the estimates pass} -body {
    set path [write_csv near.csv "${header}pair_offset_sigma,tt,0.77,mV,schematic\n$mirror_line"]
    pelgrom::main [list $path]
} -output {*} -match glob -result 0

test pelgrom-main-double {a pair sigma twice the estimate fails} -body {
    set path [write_csv double.csv "${header}pair_offset_sigma,tt,1.464,mV,schematic\n$mirror_line"]
    pelgrom::main [list $path]
} -output {*DISAGREES*} -match glob -result 1

test pelgrom-main-half {a mirror sigma half the estimate fails} -body {
    set path [write_csv half.csv "${header}pair_offset_sigma,tt,0.77,mV,schematic\nmirror_error_sigma,tt,0.40,%,schematic\n"]
    pelgrom::main [list $path]
} -output {*DISAGREES*} -match glob -result 1

test pelgrom-main-missing-row {a values file without the mirror row fails} -body {
    set path [write_csv pair_only.csv "${header}pair_offset_sigma,tt,0.77,mV,schematic\n"]
    pelgrom::main [list $path]
} -output {*mirror_error_sigma: no measured sigma*} -match glob -result 1

cleanupTests
