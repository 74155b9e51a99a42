source [file join [file dirname [file normalize [info script]]] .. .. tiles draw.tcl]

# SHARED-CHANNEL SPLIT DRAINS
# Trial fingers, L = 4 um, drains DA and DB above one channel. Each is drawn
# flat in a ring so that only the finger itself can break a rule.
set shapes {
    notch_stub      {0.27 0.2 0.13 0}
    notch_gapped    {0.43 0.2 0.13 0.08}
    notch_deep      {0.27 0.5 0 0}
    notch_tall_stub {0.43 0.2 0.25 0.08}
}
set build [file join $cue::root build study]
file mkdir $build

proc p {layer x0 y0 x1 y1} {
    set ox 2.0
    set oy 2.0
    box [expr {$x0 + $ox}]um [expr {$y0 + $oy}]um [expr {$x1 + $ox}]um [expr {$y1 + $oy}]um
    paint $layer
}

proc finish_shape {name} {
    cue::ring {410 410 12000 9000} VSS
    select top cell
    gds write [file join $::build $name.gds]

    # devices as Magic extracts them
    set here [pwd]
    cd $::build
    extract all
    ext2spice lvs
    ext2spice
    cd $here
    set handle [open [file join $::build $name.spice]]
    foreach line [split [read $handle] \n] {
        if {[string match X* $line]} {
            puts "$name: $line"
        }
    }
    close $handle
}

foreach {name shape} $shapes {
    lassign $shape notch depth stub gap
    cue::begin $name
    set x1 2.0
    set x2 [expr {$x1 + $notch}]
    set xr [expr {$x2 + 2.0}]
    p ndiff 0 -0.9 $xr 0
    p nfet 0 0 $xr 4
    p poly $x1 [expr {4 - $depth}] $x2 4
    p ndiff 0 4 $x1 4.9
    p ndiff $x2 4 $xr 4.9
    p poly -0.8 0 0 4
    p poly $xr 0 [expr {$xr + 0.13}] 4
    if {$stub > 0} {
        p poly [expr {$x1 + $gap}] 4 [expr {$x2 - $gap}] [expr {4 + $stub}]
    }
    finish_shape $name
}

# T-shaped channel: stem from the source, bar out to DA on the left and DB on the right
cue::begin tee_channel
p poly -0.5 -0.13 7.0 4.13
p ndiff 2.5 -0.9 4.5 0
p nfet 2.5 0 4.5 2.0
p nfet 0 2.0 7.0 4.0
p ndiff -0.9 2.0 0 4.0
p ndiff 7.0 2.0 7.9 4.0
finish_shape tee_channel

quit -noprompt
