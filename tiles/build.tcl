if {[catch {
    source [file join [file dirname [file normalize [info script]]] draw.tcl]
    source [file join $cue::root tiles catalogue.tcl]
} message]} {
    puts stderr "build: $message"
    exit 1
}

set status 0
foreach {cell call checks} $catalogue {
    if {![cue::built build $cell $call {mag spice lef gds}]} {
        set status 1
    }
}
if {$status} {
    exit 1
}
quit -noprompt
