magic
tech sky130A
magscale 1 2
timestamp 0
use nfet_unit  nfet_unit_0
timestamp 0
array 0 3 1146 0 0 0
transform 1 0 1586 0 1 444
box 0 0 1006 1040
<< end >>
