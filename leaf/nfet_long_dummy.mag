magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 180 120 980 3920
<< poly >>
rect 0 1992 180 3920
rect 0 1958 47 1992
rect 81 1958 180 1992
rect 0 120 180 1958
rect 980 120 1006 3920
<< polycont >>
rect 47 1958 81 1992
<< locali >>
rect 31 1992 97 2009
rect 31 1958 47 1992
rect 81 1958 97 1992
rect 31 1941 97 1958
<< viali >>
rect 47 1958 81 1992
<< metal1 >>
rect 35 3957 980 4003
rect 35 1992 93 3957
rect 35 1958 47 1992
rect 81 1958 93 1992
rect 35 83 93 1958
rect 35 37 980 83
use contact_row  contact_row_0
timestamp 0
transform 1 0 180 0 1 0
box 0 0 400 120
use contact_row  contact_row_1
timestamp 0
transform 1 0 580 0 1 0
box 0 0 400 120
use contact_row  contact_row_2
timestamp 0
transform 1 0 180 0 1 3920
box 0 0 400 120
use contact_row  contact_row_3
timestamp 0
transform 1 0 580 0 1 3920
box 0 0 400 120
<< labels >>
rlabel metal1 35 37 93 4003 0 R
port 1 nsew
<< end >>
