magic
tech sky130A
magscale 1 2
timestamp 0
<< pdiff >>
rect 200 200 240 600
rect 340 200 380 600
<< pmos >>
rect 240 200 340 600
<< poly >>
rect 240 600 340 660
<< nsubdiff >>
rect 0 0 580 60
rect 0 800 580 860
rect 0 60 60 800
rect 520 60 580 800
<< labels >>
rlabel pdiff 200 200 240 600 0 D
port 1 nsew
rlabel pdiff 340 200 380 600 0 S
rlabel poly 240 600 340 660 0 G
port 2 nsew
rlabel nsubdiff 0 0 580 60 0 S
port 3 nsew
<< end >>
