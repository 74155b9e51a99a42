* magamp_top whose core draws CURRENT through VSSQ and nothing else

.subckt magamp_top VDD VSS VSSQ INP INN OUT
Iquad VDD VSSQ CURRENT
Rout OUT VSS 100k
.ends
