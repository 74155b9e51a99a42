* magamp_top: MAGAMP, bias generator and amplifier

.subckt magamp_top VDD VSS VSSQ INP INN OUT
Xbias VDD VSS VBP magamp_bias
Xcore VDD VSS VSSQ INP INN OUT VBP magamp_core
.ends
