* magamp_top stand-in: gain GAIN, poles of 1 kOhm with FIRST and SECOND,
* supply coupling SUPPLY after both poles, and the thermal noise of NOISE
* Ohm in series with INP as its only noise

.subckt magamp_top VDD VSS VSSQ INP INN OUT
Rnoise INP inp_n NOISE
Rq VSSQ VSS 1k noisy=0
Egain a VSS inp_n INN GAIN
Rpole1 a b 1k noisy=0
Cpole1 b VSS FIRST
Ebuffer c VSS b VSS 1
Rpole2 c d 1k noisy=0
Cpole2 d VSS SECOND
Bsum e VSS V=V(d) + SUPPLY * (V(VDD) - 1.8)
Rout e OUT 10 noisy=0
.ends
