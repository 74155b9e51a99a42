if {[catch {
    source [file join [file dirname [file dirname [file normalize [info script]]]] tiles draw.tcl]
    source [file join $cue::root tiles route.tcl]
    addpath [file join $cue::build mag]
} message]} {
    puts stderr "layout: $message"
    exit 1
}

set status 0
# blocks in the order given, by name, in CUE_BLOCKS
foreach block $env(CUE_BLOCKS) {
    if {![cue::built layout $block [list source [file join $cue::root layout $block.tcl]] {mag lef gds}]} {
        set status 1
    }
}
if {$status} {
    exit 1
}
quit -noprompt
