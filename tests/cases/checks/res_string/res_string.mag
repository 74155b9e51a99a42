magic
tech sky130A
magscale 1 2
timestamp 0
<< ppolyres >>
rect 200 300 270 900
rect 500 300 570 900
rect 800 300 870 900
rect 1100 300 1170 900
<< xpolycontact >>
rect 200 200 270 300
rect 200 900 270 1000
rect 500 200 570 300
rect 500 900 570 1000
rect 800 200 870 300
rect 800 900 870 1000
rect 1100 200 1170 300
rect 1100 900 1170 1000
<< psubdiff >>
rect 0 0 1370 60
rect 0 1140 1370 1200
rect 0 60 60 1140
rect 1310 60 1370 1140
<< labels >>
rlabel xpolycontact 200 200 270 300 0 VSS
rlabel xpolycontact 200 900 270 1000 0 VSS
rlabel xpolycontact 500 200 570 300 0 IN
port 1 nsew
rlabel xpolycontact 500 900 570 1000 0 M
rlabel xpolycontact 800 200 870 300 0 OUT
port 2 nsew
rlabel xpolycontact 800 900 870 1000 0 M
rlabel xpolycontact 1100 200 1170 300 0 VSS
rlabel xpolycontact 1100 900 1170 1000 0 VSS
rlabel psubdiff 0 0 1370 60 0 VSS
port 3 nsew
<< end >>
