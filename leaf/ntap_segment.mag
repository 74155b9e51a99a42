magic
tech sky130A
magscale 1 2
timestamp 0
<< nsubdiff >>
rect 0 58 272 82
rect 0 24 17 58
rect 51 24 85 58
rect 119 24 153 58
rect 187 24 221 58
rect 255 24 272 58
rect 0 0 272 24
<< nsubdiffcont >>
rect 17 24 51 58
rect 85 24 119 58
rect 153 24 187 58
rect 221 24 255 58
<< locali >>
rect 0 24 17 58
rect 51 24 85 58
rect 119 24 153 58
rect 187 24 221 58
rect 255 24 272 58
<< viali >>
rect 17 24 51 58
rect 153 24 187 58
<< metal1 >>
rect 0 58 272 64
rect 0 24 17 58
rect 51 24 153 58
rect 187 24 272 58
rect 0 18 272 24
<< labels >>
rlabel metal1 0 18 272 64 0 T
port 1 nsew
<< end >>
