magic
tech sky130A
timestamp 1797978165
<< checkpaint >>
rect -630 -630 1392 1392
<< metal1 >>
rect 421 634 453 637
rect 421 608 424 634
rect 450 608 453 634
rect 421 605 453 608
rect 145 404 177 407
rect 145 378 148 404
rect 174 378 177 404
rect 145 375 177 378
rect 421 174 453 177
rect 421 148 424 174
rect 450 148 453 174
rect 421 145 453 148
rect 70 2 100 32
<< via1 >>
rect 424 608 450 634
rect 148 378 174 404
rect 424 148 450 174
<< metal2 >>
rect 421 634 453 637
rect 421 608 424 634
rect 450 608 453 634
rect 421 605 453 608
rect 145 404 177 407
rect 145 378 148 404
rect 174 378 177 404
rect 145 375 177 378
rect 421 174 453 177
rect 421 148 424 174
rect 450 148 453 174
rect 421 145 453 148
use nfet_unit  nfet_unit_0
timestamp 0
transform 1 0 129 0 1 131
box 0 0 503 520
use ptap_corner  ptap_corner_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 41 41
use ptap_corner  ptap_corner_1
timestamp 0
transform 1 0 721 0 1 0
box 0 0 41 41
use ptap_corner  ptap_corner_2
timestamp 0
transform 1 0 0 0 1 721
box 0 0 41 41
use ptap_corner  ptap_corner_3
timestamp 0
transform 1 0 721 0 1 721
box 0 0 41 41
use ptap_segment  ptap_segment_0
timestamp 0
transform 1 0 41 0 1 0
box 0 0 136 41
use ptap_segment  ptap_segment_1
timestamp 0
transform 1 0 41 0 1 721
box 0 0 136 41
use ptap_segment  ptap_segment_2
timestamp 0
transform 1 0 177 0 1 0
box 0 0 136 41
use ptap_segment  ptap_segment_3
timestamp 0
transform 1 0 177 0 1 721
box 0 0 136 41
use ptap_segment  ptap_segment_4
timestamp 0
transform 1 0 313 0 1 0
box 0 0 136 41
use ptap_segment  ptap_segment_5
timestamp 0
transform 1 0 313 0 1 721
box 0 0 136 41
use ptap_segment  ptap_segment_6
timestamp 0
transform 1 0 449 0 1 0
box 0 0 136 41
use ptap_segment  ptap_segment_7
timestamp 0
transform 1 0 449 0 1 721
box 0 0 136 41
use ptap_segment  ptap_segment_8
timestamp 0
transform 1 0 585 0 1 0
box 0 0 136 41
use ptap_segment  ptap_segment_9
timestamp 0
transform 1 0 585 0 1 721
box 0 0 136 41
use ptap_segment  ptap_segment_10
timestamp 0
transform 0 1 0 -1 0 177
box 0 0 136 41
use ptap_segment  ptap_segment_11
timestamp 0
transform 0 1 721 -1 0 177
box 0 0 136 41
use ptap_segment  ptap_segment_12
timestamp 0
transform 0 1 0 -1 0 313
box 0 0 136 41
use ptap_segment  ptap_segment_13
timestamp 0
transform 0 1 721 -1 0 313
box 0 0 136 41
use ptap_segment  ptap_segment_14
timestamp 0
transform 0 1 0 -1 0 449
box 0 0 136 41
use ptap_segment  ptap_segment_15
timestamp 0
transform 0 1 721 -1 0 449
box 0 0 136 41
use ptap_segment  ptap_segment_16
timestamp 0
transform 0 1 0 -1 0 585
box 0 0 136 41
use ptap_segment  ptap_segment_17
timestamp 0
transform 0 1 721 -1 0 585
box 0 0 136 41
use ptap_segment  ptap_segment_18
timestamp 0
transform 0 1 0 -1 0 721
box 0 0 136 41
use ptap_segment  ptap_segment_19
timestamp 0
transform 0 1 721 -1 0 721
box 0 0 136 41
