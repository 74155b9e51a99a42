* linear three-pole loop with the level shifter's netlist shape
* T(0) = gm R1 x 2 x RL / (RL + Ro) = 100, poles at 1 kHz, 100 kHz and 1 MHz

.subckt loadstage D G S B
Rload G S 10k
Gm D S G S 1m
.ends

.subckt twopole OUT IN VSS
Ebuffer1 a VSS IN VSS 1
Rpole2 a b 1k
Cpole2 b VSS 1.5915n
Ebuffer2 c VSS b VSS 1
Rpole3 c d 1k
Cpole3 d VSS 159.15p
Egain e VSS d VSS 2
Rout e OUT 10k
.ends

.subckt magamp_bias VDD VSS VBP
Xmn VBP O1 VSS VSS loadstage
Rpole1 VBP VSS 100k
Cpole1 VBP VSS 1.5915n
Xamp O1 VBP VSS twopole
.ends

.subckt magamp_top VDD VSS VSSQ INP INN OUT
Xbias VDD VSS VBP magamp_bias
.ends
