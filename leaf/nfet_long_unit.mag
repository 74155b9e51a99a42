magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 180 120 980 3720
<< poly >>
rect 0 1937 180 3720
rect 0 1903 47 1937
rect 81 1903 180 1937
rect 0 120 180 1903
rect 980 120 1006 3720
<< polycont >>
rect 47 1903 81 1937
<< locali >>
rect 31 1937 97 1954
rect 31 1903 47 1937
rect 81 1903 97 1937
rect 31 1886 97 1903
<< viali >>
rect 47 1903 81 1937
<< metal1 >>
rect 180 3757 980 3803
rect 35 1937 93 1954
rect 35 1903 47 1937
rect 81 1903 93 1937
rect 35 1886 93 1903
rect 180 37 980 83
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
transform 1 0 180 0 1 3720
box 0 0 400 120
use contact_row  contact_row_3
timestamp 0
transform 1 0 580 0 1 3720
box 0 0 400 120
<< labels >>
rlabel metal1 180 3757 980 3803 0 D
port 1 nsew
rlabel metal1 35 1886 93 1954 0 G
port 2 nsew
rlabel metal1 180 37 980 83 0 S
port 3 nsew
<< end >>
