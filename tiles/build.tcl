if {[catch {
    source [file join [file dirname [file normalize [info script]]] draw.tcl]
    source [file join $cue::root tiles catalogue.tcl]
} message]} {
    puts stderr "build: $message"
    exit 1
}

set status 0
foreach {cell call checks} $catalogue {
    if {[catch {eval $call} message]} {
        puts stderr "build: $cell failed: $message"
        set status 1
        continue
    }
    foreach {folder extension} {mag mag spice spice lef lef gds gds} {
        if {![file exists [file join $cue::build $folder $cell.$extension]]} {
            puts stderr "build: $cell wrote no $extension view"
            set status 1
        }
    }
    puts "build: $cell"
}
if {$status} {
    exit 1
}
quit -noprompt
