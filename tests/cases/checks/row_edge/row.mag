magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 40 400
rect 140 0 180 400
rect 200 0 240 400
rect 340 0 380 400
rect 400 0 440 400
rect 540 0 580 400
rect 602 0 642 400
rect 742 0 782 400
<< nmos >>
rect 40 0 140 400
rect 240 0 340 400
rect 440 0 540 400
rect 642 0 742 400
<< poly >>
rect 40 400 140 460
rect 240 400 340 460
rect 440 400 540 460
rect 642 400 742 460
<< labels >>
rlabel ndiff 0 0 40 400 0 D1
port 1 nsew
rlabel ndiff 140 0 180 400 0 S
port 2 nsew
rlabel poly 40 400 140 460 0 G
port 3 nsew
rlabel ndiff 200 0 240 400 0 D2
port 4 nsew
rlabel ndiff 340 0 380 400 0 S
rlabel poly 240 400 340 460 0 G
rlabel ndiff 400 0 440 400 0 D3
port 5 nsew
rlabel ndiff 540 0 580 400 0 S
rlabel poly 440 400 540 460 0 G
rlabel ndiff 602 0 642 400 0 D4
port 6 nsew
rlabel ndiff 742 0 782 400 0 S
rlabel poly 642 400 742 460 0 G
<< end >>
