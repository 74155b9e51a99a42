# Writes the cut rows and metal1 strap of a hand-drawn square tap ring, to be
# pasted into a case:
#   tclsh tests/cases/checks/cut_ring.tcl X0 Y0 X1 Y1 BAND CONTACT
# Units are those of the case (magscale 1 2, 5 nm). Tap contacts are 0.17 um
# squares on a 0.34 um pitch in the middle of each side's band, the last one
# at the far corner, each under an mcon (viali), and a metal1 strap covers the
# band. The rings of pfet_ring, pfet_bare, mim_row and res_string were given
# their cuts and strap with it:
#   pfet_ring, pfet_bare  0 0 580 860 60 nsubdiffcont
#   mim_row               0 0 2600 800 60 psubdiffcont
#   res_string            0 0 1370 1200 60 psubdiffcont

lassign $argv x0 y0 x1 y1 band contact
set size 34
set pitch 68
set inset [expr {($band - $size) / 2}]

# cut positions along a side from one corner to the other, the last one at the
# far corner
proc positions {from to size pitch} {
    set result {}
    for {set p $from} {$p + $size <= $to} {incr p $pitch} {
        lappend result $p
    }
    if {[lindex $result end] != $to - $size} {
        lappend result [expr {$to - $size}]
    }
    return $result
}

# lower-left corners of the cuts, each corner cut once
set corners {}
set low_x [expr {$x0 + $inset}]
set high_x [expr {$x1 - $inset - $size}]
set low_y [expr {$y0 + $inset}]
set high_y [expr {$y1 - $inset - $size}]
foreach x [positions $low_x [expr {$x1 - $inset}] $size $pitch] {
    lappend corners [list $x $low_y] [list $x $high_y]
}
foreach y [positions $low_y [expr {$y1 - $inset}] $size $pitch] {
    lappend corners [list $low_x $y] [list $high_x $y]
}
set corners [lsort -integer -index 1 [lsort -integer -index 0 [lsort -unique $corners]]]

puts "<< $contact >>"
foreach corner $corners {
    lassign $corner x y
    puts "rect $x $y [expr {$x + $size}] [expr {$y + $size}]"
}
puts "<< viali >>"
foreach corner $corners {
    lassign $corner x y
    puts "rect $x $y [expr {$x + $size}] [expr {$y + $size}]"
}
puts "<< metal1 >>"
puts "rect $x0 $y0 $x1 [expr {$y0 + $band}]"
puts "rect $x0 [expr {$y1 - $band}] $x1 $y1"
puts "rect $x0 [expr {$y0 + $band}] [expr {$x0 + $band}] [expr {$y1 - $band}]"
puts "rect [expr {$x1 - $band}] [expr {$y0 + $band}] $x1 [expr {$y1 - $band}]"
