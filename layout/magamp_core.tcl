# The tail and load mirror spans the block at the top. Below it the input pair
# sits over the quad on the block's axis, M6 to their left and Cc to their
# right. Routing runs metal3 across and metal4 up and down; metal4 crosses the
# transistor tiles, which use none, and nothing crosses the MiM array.

cue::begin magamp_core
cue::clear_routes

proc snap {value pitch} {
    return [expr {$pitch * round(double($value) / $pitch)}]
}

# PLACEMENT
lassign [cue::tile_bbox mirror_pfet_20_60] - - mirror_width mirror_height
lassign [cue::tile_bbox abba_pfet_4] - - pair_width pair_height
lassign [cue::tile_bbox quad_nfet_4] - - quad_width quad_height
lassign [cue::tile_bbox array_nfet_12] - - m6_width m6_height
set axis [expr {$mirror_width / 2}]

set quad_x [expr {$axis - $quad_width / 2}]
set pair_x [expr {$axis - $pair_width / 2}]
set pair_y [snap [expr {$quad_height + 540}] 680]
set mirror_y [snap [expr {$pair_y + $pair_height + 1540}] 680]
set m6_right 98220
set cc_x 143480

cue::use quad_nfet_4 xquad $quad_x 0
cue::use abba_pfet_4 xpair $pair_x $pair_y
cue::use mirror_pfet_20_60 xsources 0 $mirror_y
cue::use array_nfet_12 xm6 [expr {$m6_right - $m6_width}] 680 MY
cue::use mim_12 xcc $cc_x 0

# vertical tracks left of the pair, metal4
set x_x 103420
set x_y 102740
set x_tail 101660
set x_inn 100740
set x_inp 99820
set x_out 98900

# vertical tracks right of the pair, metal4
set x_out_cc 142140
set x_y_cc 143060

# horizontal tracks, metal3: under the mirror, and between quad and pair
set y_tail [expr {$pair_y + $pair_height + 340}]
set y_out [expr {$y_tail + 680}]
set y_cc [expr {($quad_height + $pair_y) / 2}]
set y_top [expr {$mirror_y + $mirror_height - 840}]

# X AND Y
# Matched pair from the pair's drains to the quad, the same layers and turns
lassign [cue::end_point xquad.X] - - y_quad_x
lassign [cue::end_point xquad.Y] - - y_quad_y
lassign [cue::end_point xquad.G] - - y_quad_g
cue::elbow X xpair.DA [list $x_x $y_quad_x] metal3 metal4
cue::wire X metal3 [list $x_x $y_quad_x metal4] xquad.X
cue::elbow Y xpair.DB [list $x_y $y_quad_y] metal3 metal4
cue::wire Y metal3 [list $x_y $y_quad_y metal4] xquad.Y
lassign [cue::matched X Y 0.05] length_x length_y mismatch
puts [format "magamp_core: X %.3f um, Y %.3f um, %.1f %% apart" [expr {$length_x / 1000.0}] [expr {$length_y / 1000.0}] [expr {100 * $mismatch}]]

# quad gate on X, M6 gate and Cc on Y
cue::wire X_gate metal3 [list $x_x $y_quad_g metal4] xquad.G
cue::wire Y_m6 metal3 xm6.G [list $x_y $y_quad_y]
lassign [cue::end_point xcc.A] - - y_cc_top
cue::elbow Y_cc [list $x_y $y_cc metal4] [list $x_y_cc $y_cc_top] metal3 metal4
cue::wire Y_cc metal4 [list $x_y_cc $y_cc_top] xcc.A

# TAIL
cue::elbow TAIL xsources.DA [list 340 $y_tail] metal3 metal4
cue::wire TAIL metal3 [list 340 $y_tail metal4] [list $x_tail $y_tail]
cue::elbow TAIL xpair.S [list $x_tail $y_tail metal3] metal3 metal4

# OUT, its pin on the left edge beyond the turn down
lassign [cue::end_point xsources.DB] - - y_db
cue::wire OUT metal3 xsources.DB [list 340 $y_db]
cue::wire OUT metal4 [list 1380 $y_db metal3] [list 1380 $y_out metal3]
cue::wire OUT metal3 [list 1380 $y_out] [list $x_out_cc $y_out]
cue::elbow OUT xm6.D [list $x_out $y_out metal3] metal3 metal4
cue::elbow OUT [list $x_out_cc $y_out metal3] xcc.BOT metal3 metal4 v

# INPUTS
cue::elbow INN xpair.GA [list $x_inn $y_top] metal3 metal4
cue::elbow INP xpair.GB [list $x_inp $y_top] metal3 metal4

# VDD AND VBP
lassign [cue::end_point xsources.S] - - y_vdd
lassign [cue::end_point xsources.VDD] - x_ring
cue::wire VDD metal3 xsources.S [list 340 $y_vdd]
cue::wire VDD metal3 xsources.VDD [list $x_ring $y_vdd]
lassign [cue::end_point xsources.G] - - y_vbp
cue::wire VBP metal3 xsources.G [list 340 $y_vbp]

# VSS
lassign [cue::end_point xm6.VSS] - x_m6_ring
lassign [cue::end_point xcc.VSS] - x_cc_ring y_rail
cue::elbow VSS xm6.S [list [expr {$m6_right + 340}] [expr {$y_rail + 80}] metal1] metal3 metal3
cue::wire VSS metal1 xm6.VSS [list $x_m6_ring $y_rail]
cue::strap VSS metal1 [list $x_m6_ring $y_rail] xcc.VSS 300

# VSSQ, apart from VSS
set x_vssq [cue::grid_nearest metal3 [expr {$quad_x - 500}]]
lassign [cue::end_point xquad.SA] - - y_sa
cue::wire VSSQ metal3 xquad.SB [list $x_vssq [lindex [cue::end_point xquad.SB] 2]]
cue::wire VSSQ metal3 xquad.SA [list $x_vssq $y_sa]
cue::wire VSSQ metal3 [list $x_vssq $y_sa] [list $x_vssq 340]

# PINS
cue::block_pin VDD metal3 [list 340 $y_vdd]
cue::block_pin VSS metal1 [list [cue::grid_nearest metal1 $axis] $y_rail]
cue::block_pin VSSQ metal3 [list $x_vssq 340]
cue::block_pin INP metal4 [list $x_inp $y_top]
cue::block_pin INN metal4 [list $x_inn $y_top]
cue::block_pin OUT metal3 [list 340 $y_db]
cue::block_pin VBP metal3 [list 340 $y_vbp]

# inner nets that benches reach by name
foreach {net layer x y} [list X metal4 $x_x $y_cc Y metal4 $x_y [expr {$y_cc + 2000}] TAIL metal4 $x_tail [expr {$y_tail - 2000}]] {
    cue::net_label $net $layer [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]
}

cue::finish_block
