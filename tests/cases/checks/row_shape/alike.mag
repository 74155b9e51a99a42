magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 40 400
rect 440 0 480 400
rect 600 0 640 400
rect 1040 0 1080 400
rect 1200 0 1240 400
rect 1640 0 1680 400
rect 1800 0 1840 400
rect 2240 0 2280 400
<< nmos >>
rect 40 0 440 400
rect 640 0 1040 400
rect 1240 0 1640 400
rect 1840 0 2240 400
<< poly >>
rect 40 400 440 460
rect 640 400 1040 460
rect 1240 400 1640 460
rect 1840 400 2240 460
<< labels >>
rlabel ndiff 0 0 40 400 0 D1
port 1 nsew
rlabel ndiff 440 0 480 400 0 S
port 2 nsew
rlabel poly 40 400 440 460 0 G
port 3 nsew
rlabel ndiff 600 0 640 400 0 D2
port 4 nsew
rlabel ndiff 1040 0 1080 400 0 S
rlabel poly 640 400 1040 460 0 G
rlabel ndiff 1200 0 1240 400 0 D3
port 5 nsew
rlabel ndiff 1640 0 1680 400 0 S
rlabel poly 1240 400 1640 460 0 G
rlabel ndiff 1800 0 1840 400 0 D4
port 6 nsew
rlabel ndiff 2240 0 2280 400 0 S
rlabel poly 1840 400 2240 460 0 G
<< end >>
