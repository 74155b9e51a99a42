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
    if {[catch {source [file join $cue::root layout $block.tcl]} message]} {
        puts stderr "layout: $block failed: $message"
        set status 1
        continue
    }
    foreach {folder extension} {mag mag lef lef gds gds} {
        if {![file exists [file join $cue::build $folder $block.$extension]]} {
            puts stderr "layout: $block wrote no $extension view"
            set status 1
        }
    }
    puts "layout: $block"
}
if {$status} {
    exit 1
}
quit -noprompt
