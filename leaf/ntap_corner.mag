magic
tech sky130A
timestamp 0
<< nsubdiff >>
rect 0 29 41 41
rect 0 12 12 29
rect 29 12 41 29
rect 0 0 41 12
<< nsubdiffcont >>
rect 12 12 29 29
<< locali >>
rect 12 29 29 41
rect 0 12 12 29
rect 29 12 41 29
rect 12 0 29 12
<< viali >>
rect 12 12 29 29
<< metal1 >>
rect 9 32 32 41
rect 0 29 41 32
rect 0 12 12 29
rect 29 12 41 29
rect 0 9 41 12
rect 9 0 32 9
<< labels >>
rlabel metal1 9 9 32 32 0 T
port 1 nsew
<< end >>
