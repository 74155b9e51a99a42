magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 180 120 580 920
<< poly >>
rect 0 537 180 920
rect 0 503 47 537
rect 81 503 180 537
rect 0 120 180 503
rect 580 120 606 920
<< polycont >>
rect 47 503 81 537
<< locali >>
rect 31 537 97 554
rect 31 503 47 537
rect 81 503 97 537
rect 31 486 97 503
<< viali >>
rect 47 503 81 537
<< metal1 >>
rect 180 957 580 1003
rect 35 537 93 554
rect 35 503 47 537
rect 81 503 93 537
rect 35 486 93 503
rect 180 37 580 83
use contact_row  contact_row_0
timestamp 0
transform 1 0 180 0 1 0
box 0 0 400 120
use contact_row  contact_row_1
timestamp 0
transform 1 0 180 0 1 920
box 0 0 400 120
<< labels >>
rlabel metal1 180 957 580 1003 0 D
port 1 nsew
rlabel metal1 35 486 93 554 0 G
port 2 nsew
rlabel metal1 180 37 580 83 0 S
port 3 nsew
<< end >>
