source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join $cue::root tiles catalogue.tcl]

set status 0
foreach {cell call} $catalogue {
    if {[catch {eval $call} message]} {
        puts stderr "build: $cell failed: $message"
        set status 1
    } else {
        puts "build: $cell"
    }
}
if {$status} {
    exit 1
}
quit -noprompt
