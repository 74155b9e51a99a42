magic
tech sky130A
magscale 1 2
timestamp 0
use nfet_unit  nfet_unit_0
timestamp 0
box 0 0 1006 1040
<< end >>
