* magamp_top whose VSSQ current is 5 uA x (FIXED + LAGGED v(lag) / 1.8) x (1 + LEAKY (v(o1) - 1)),
* with lag following VDD by 1 ms and o1 held at 1 V by 1 nA into 1 GOhm

.subckt stub_bias VDD VSS VSSQ
Ihold VDD O1 1n
Rhold O1 VSS 1g
Rlag VDD LAG 1meg
Clag LAG VSS 1n
Bquad VDD VSSQ I = 5u * (FIXED + LAGGED * v(LAG) / 1.8) * (1 + LEAKY * (v(O1) - 1))
.ends

.subckt magamp_top VDD VSS VSSQ INP INN OUT
Xbias VDD VSS VSSQ stub_bias
Rout OUT VSS 100k
.ends
