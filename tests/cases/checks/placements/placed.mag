magic
tech sky130A
magscale 1 2
timestamp 0
use nfet_unit  nfet_unit_0
timestamp 0
transform 1 0 1586 0 1 444
box 0 0 1006 1040
use nfet_dummy  nfet_dummy_1
timestamp 0
transform -1 0 10614 0 1 444
box 0 0 1006 1040
use nfet_unit  nfet_unit_1
timestamp 0
transform 1 0 2732 0 -1 3000
box 0 0 1006 1040
<< end >>
