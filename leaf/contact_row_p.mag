magic
tech sky130A
magscale 1 2
timestamp 0
<< pdiff >>
rect 0 77 400 120
rect 0 43 47 77
rect 81 43 115 77
rect 149 43 183 77
rect 217 43 251 77
rect 285 43 319 77
rect 353 43 400 77
rect 0 0 400 43
<< pdiffc >>
rect 47 43 81 77
rect 115 43 149 77
rect 183 43 217 77
rect 251 43 285 77
rect 319 43 353 77
<< locali >>
rect 0 43 47 77
rect 81 43 115 77
rect 149 43 183 77
rect 217 43 251 77
rect 285 43 319 77
rect 353 43 400 77
<< viali >>
rect 47 43 81 77
rect 183 43 217 77
rect 319 43 353 77
<< metal1 >>
rect 0 77 400 83
rect 0 43 47 77
rect 81 43 183 77
rect 217 43 319 77
rect 353 43 400 77
rect 0 37 400 43
<< labels >>
rlabel metal1 0 37 400 83 0 T
port 1 nsew
<< end >>
