magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect -340 0 -300 400
rect -100 0 -60 400
rect -20 0 20 500
rect 140 0 180 500
rect 260 0 300 800
rect 500 0 540 800
<< nmos >>
rect -300 0 -100 400
rect 20 0 140 500
rect 300 0 500 800
<< poly >>
rect -300 400 -100 460
rect 20 500 140 560
rect 300 800 500 860
<< labels >>
rlabel ndiff -340 0 -300 400 0 DA
port 1 nsew
rlabel ndiff -100 0 -60 400 0 S
port 2 nsew
rlabel poly -300 400 -100 460 0 G
port 3 nsew
rlabel ndiff -20 0 20 500 0 DB
port 4 nsew
rlabel ndiff 140 0 180 500 0 S
rlabel poly 20 500 140 560 0 G
rlabel ndiff 260 0 300 800 0 DA
rlabel ndiff 500 0 540 800 0 S
rlabel poly 300 800 500 860 0 G
<< end >>
