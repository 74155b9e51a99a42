# Loads CUE_LAYOUT with the leaf folders of CUE_LEAVES on the search path, writes
# the top cell's instances to CUE_WORK/uses and its flat copy to CUE_WORK/cue_flat.mag.
if {[catch {
    set layout $env(CUE_LAYOUT)
    set work $env(CUE_WORK)
    if {![file readable $layout]} {
        error "no readable layout $layout"
    }
    foreach folder $env(CUE_LEAVES) {
        addpath $folder
    }
    load [file rootname $layout]

    # instances
    select top cell
    set handle [open [file join $work uses] w]
    foreach instance [instance list children] {
        puts $handle [list $instance [instance list celldef $instance]]
    }
    close $handle

    # flat copy
    flatten cue_flat
    load cue_flat
    save [file join $work cue_flat]
} message]} {
    puts "flatten: $message"
    exit 1
}
quit -noprompt
