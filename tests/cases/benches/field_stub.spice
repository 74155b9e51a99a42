* magamp_top stand-in for the field and offset benches: a core whose X and Y
* each sit on 1 kOhm to VSS, an amplifier of gain GAIN whose input is offset by
* OFFSET and by SHIFT (V(Y) - V(X)), and a quad current of IQ (T / 300.15 K)^LAW
* into VSSQ

.subckt magamp_top VDD VSS VSSQ INP INN OUT
Xcore VDD VSS VSSQ INP INN OUT core_stub
.ends

.subckt core_stub VDD VSS VSSQ INP INN OUT
Rx x VSS 1k
Ry y VSS 1k
Bquad VDD VSSQ I = IQ * pow((temper + 273.15) / 300.15, LAW)
Bgain a VSS V = GAIN * (V(INP) + OFFSET - V(INN) - SHIFT * (V(y) - V(x)))
Rout a OUT 10
.ends
