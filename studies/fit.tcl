namespace eval study {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}
source [file join $study::root analysis kit_fit.tcl]
source [file join $study::root benches decks.tcl]
source [file join $study::root analysis magamp.tcl]

# POINTS

proc study::numbers {what values} {
    foreach value $values {
        if {![pelgrom::is_number $value]} {
            error "study: $what '$value' is not a number"
        }
    }
}

proc study::positive {what values} {
    numbers $what $values
    foreach value $values {
        if {$value <= 0} {
            error "study: $what $value is not positive"
        }
    }
}

# Abscissae and ordinates of a fit: three or more pairs, every value a number
# and every ordinate positive
proc study::points {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "study: [llength $xs] abscissae against [llength $ys] values"
    }
    if {[llength $xs] < 3} {
        error "study: a fit needs three or more points, got [llength $xs]"
    }
    numbers abscissa $xs
    positive value $ys
    if {[llength [lsort -unique -real $xs]] != [llength $xs]} {
        error "study: an abscissa appears twice in {$xs}"
    }
}

# POWER LAWS

# y = coefficient x^exponent by least squares of ln y on ln x: {exponent coefficient}
proc study::power {xs ys} {
    points $xs $ys
    positive abscissa $xs
    lassign [kit::line [lmap x $xs {expr {log($x)}}] [lmap y $ys {expr {log($y)}}]] intercept slope
    return [list $slope [expr {exp($intercept)}]]
}

# Exponent of the values against absolute temperature, the points given in C
proc study::temperature_law {celsius values} {
    points $celsius $values
    positive "absolute temperature" [lmap t $celsius {kit::kelvin $t}]
    return [kit::exponent $celsius $values]
}

# BOX METHOD

# (max - min) / (value at 27 C x 85 C), in ppm/C, by the hand analysis's box
# method, after the checks of a fit's points; the temperatures must span
# exactly the hand analysis's 0 to 85 C
proc study::box {celsius values} {
    points $celsius $values
    if {![llength [lsearch -all -real $celsius 27]]} {
        error "study: the box method needs a point at 27 C, got {$celsius}"
    }
    set temperatures [lsort -real $celsius]
    if {[lindex $temperatures 0] != [lindex $hand::span 0] || [lindex $temperatures end] != [lindex $hand::span 1]} {
        error "study: the box method spans $hand::span C, got [lindex $temperatures 0] to [lindex $temperatures end] C"
    }
    return [hand::box [lmap t $celsius value $values {list $t $value}]]
}

# NGSPICE OUTPUT

# A log that holds an ngspice error line fails, with that line
proc study::clean {log} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|\y(failed|aborted)\y|out of interval|singular matrix|too small|iteration limit} $line]} {
            error "study: ngspice: [string trim $line]"
        }
    }
}

# The "name = number" figures of a log as a dict. SIGNS holds name and sign
# pairs: every name must be printed once, and a sign of + or - asks for a
# value of that sign, zero refused.
proc study::figures {log signs} {
    clean $log
    if {[catch {decks::figures $log [dict keys $signs]} figures]} {
        error "study: [regsub {^decks: } $figures {}]"
    }
    dict for {name sign} $signs {
        set value [dict get $figures $name]
        if {($sign eq "+" && $value <= 0) || ($sign eq "-" && $value >= 0)} {
            error "study: $name is $value, where a [expr {$sign eq "+" ? "positive" : "negative"}] value belongs"
        }
    }
    return $figures
}

# The rows "TAG key value ..." of a log, each with COUNT numbers after the tag,
# as a list; a key printed twice fails, and fewer than three rows fail
proc study::rows {log tag count} {
    clean $log
    set rows {}
    set keys {}
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} {
            continue
        }
        set values [lrange $words 1 end]
        if {[llength $values] != $count} {
            error "study: $tag row with [llength $values] values, not $count: '[string trim $line]'"
        }
        numbers "$tag value" $values
        set key [expr {double([lindex $values 0])}]
        if {$key in $keys} {
            error "study: $tag row for [lindex $values 0] printed twice"
        }
        lappend keys $key
        lappend rows $values
    }
    if {[llength $rows] < 3} {
        error "study: ngspice printed [llength $rows] $tag rows, fewer than three"
    }
    return $rows
}

# One column of rows
proc study::column {rows index} {
    return [lmap row $rows {lindex $row $index}]
}

# DECKS

proc study::corners {} {
    variable root
    return [kit::corners [file join $root signoff magamp.limits.toml]]
}

proc study::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The field bench with magamp_top replaced by the fixed_bias fault's circuit,
# written to PATH: magamp_core alone, its VBP on a diode of the 32 pfet units
# of mirror_pfet_10_10_2_10 fed by Ifix. The fault itself patches
# magamp_top's netlist, which a bench run by decks::run cannot take, so the
# deck carries the same circuit as a subcircuit of its own.
proc study::fixed_bias {path} {
    variable root
    set text [pelgrom::slurp [file join $root benches field.sp]]
    set fixed [join {
        ".subckt fixed_top VDD VSS VSSQ INP INN OUT"
        "Xcore VDD VSS VSSQ INP INN OUT VBP magamp_core"
        "Xdiode VBP VBP VBP VBP VBP VDD VDD mirror_pfet_10_10_2_10"
        "Ifix VBP VSS 15.93u"
        ".ends"
        "Xdut vdd 0 vssq inp inn out fixed_top"
    } \n]
    set count [regsub -all -line {^Xdut vdd 0 vssq inp inn out magamp_top[ \t]*$} $text $fixed text]
    if {$count != 1} {
        error "study: the field bench holds $count instances of magamp_top as Xdut, not one"
    }
    return [write $path $text]
}

# A deck with its fixed current set by the parameter ifix
proc study::current_parameter {text} {
    set count [regsub -all -line {^(Ifix[ \t]+VBP[ \t]+VSS[ \t]+)\S+[ \t]*$} $text {\1{ifix}} text]
    if {$count != 1} {
        error "study: the deck holds $count fixed current sources Ifix VBP VSS, not one"
    }
    return $text
}

# A deck with its one control block replaced by LINES
proc study::control {text lines} {
    set starts [regexp -all -line -nocase {^\.control[ \t]*$} $text]
    set ends [regexp -all -line -nocase {^\.endc[ \t]*$} $text]
    if {$starts != 1 || $ends != 1} {
        error "study: the deck holds $starts .control and $ends .endc lines, not one of each"
    }
    regexp -line -nocase -indices {^\.control[ \t]*$} $text first
    regexp -line -nocase -indices {^\.endc[ \t]*$} $text last
    if {[lindex $last 0] < [lindex $first 0]} {
        error "study: the deck's .endc comes before its .control"
    }
    set before [string range $text 0 [expr {[lindex $first 0] - 1}]]
    set after [string range $text [expr {[lindex $last 1] + 1}] end]
    return "$before[join [list .control {*}$lines .endc] \n]$after"
}

# PREDICTIONS

proc study::kit {} {
    variable root
    return [hand::read_kit [file join $root analysis kit.txt] [corners]]
}

# The hand analysis's Predictions rows on the committed kit fit, as a dict
# of case and corner ("any" for the corner-free cases) to {exponent slope box}
proc study::predictions {} {
    set result [dict create]
    foreach row [hand::predictions [kit] [corners]] {
        lassign $row case corner exponent slope box
        dict set result $case [expr {$corner eq "" ? "any" : $corner}] [list $exponent $slope $box]
    }
    return $result
}
