magic
tech sky130A
magscale 1 2
timestamp 0
<< xpolycontact >>
rect 0 8400 282 8832
rect 0 0 282 432
<< ppolyres >>
rect 0 432 282 8400
<< viali >>
rect 30 8430 252 8802
rect 30 30 252 402
<< metal1 >>
rect 0 8802 282 8832
rect 0 8430 30 8802
rect 252 8430 282 8802
rect 0 8400 282 8430
rect 0 402 282 432
rect 0 30 30 402
rect 252 30 282 402
rect 0 0 282 30
<< labels >>
rlabel metal1 0 0 282 432 0 R0
port 1 nsew
rlabel metal1 0 8400 282 8832 0 R1
port 2 nsew
<< end >>
