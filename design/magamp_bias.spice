* magamp_bias: 1/Kn beta-multiplier bias generator with OP1, level shifter and start-up
.include ../build/spice/magamp_tiles.spice

.subckt magamp_bias VDD VSS VBP

* BETA MULTIPLIER
Xgenerator D1 D2 D1 VSS RB VSS mirror_nfet_long_1_4
Xrb RB VSS VSS res_high_4
Xsources D1 D2 NB VBP VBP VDD VDD mirror_pfet_10_10_2_10

* OP1
Xop1_pair LD O1 D1 D2 OT VSS abba_nfet_half_2
Xop1_load LD O1 LD VDD VDD mirror_pfet_12_12
Xop1_tail NB OT NB VSS VSS mirror_nfet_2_5

* LEVEL SHIFTER
Xmn VBP O1 VSS VSS ring_nfet_long_unit

* COMPENSATION
* Rz (two strings, 76 kOhm) sets the loop gain at M2b's drain to about
* gm(M4b) Rz, which leaves Cz (24 units) on OP1's output dominant. It carries
* OP1's offset over Rz, so every mV of offset moves Ibias by about 1.5 %.
Xrz1 D1 RZ VSS res_high_4
Xrz2 RZ D2 VSS res_high_4
Xcz1 O1 VSS VSS mim_12
Xcz2 O1 VSS VSS mim_12

* START-UP
Xpullup1 SU1 VSS VDD VDD ring_pfet_narrow
Xpullup2 SU2 VSS SU1 VDD ring_pfet_narrow
Xpullup3 SU VSS SU2 VDD ring_pfet_narrow
Xsense SU D1 VSS VSS ring_nfet_long_unit
Xpulldown VBP SU VSS VSS ring_nfet_unit

.ends
