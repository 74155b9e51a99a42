magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 40 400
rect 140 0 180 400
<< nmos >>
rect 40 0 140 400
<< poly >>
rect 40 400 140 460
<< nwell >>
rect 0 -1 20 20
<< metal1 >>
rect 4 616 64 676
<< metal2 >>
rect 200 660 260 720
<< metal3 >>
rect 446 582 506 642
<< metal4 >>
rect 614 614 674 674
<< labels >>
rlabel ndiff 0 0 40 400 0 n1
rlabel ndiff 140 0 180 400 0 S
rlabel poly 40 400 140 460 0 G
rlabel metal1 4 616 64 676 0 D
port 1 nsew
rlabel metal2 200 660 260 720 0 G
port 2 nsew
rlabel metal3 446 582 506 642 0 S
port 3 nsew
rlabel metal4 614 614 674 674 0 B
port 4 nsew
<< end >>
