* magamp_core: two-stage amplifier on a split-drain MAGFET quad
.include ../build/spice/magamp_tiles.spice

.subckt magamp_core VDD VSS VSSQ INP INN OUT VBP

* FIRST STAGE
Xpair X Y INN INP TAIL abba_pfet_4
Xquad X Y X VSSQ VSSQ VSS quad_nfet_4

* TAIL AND SECOND-STAGE LOAD
Xsources TAIL OUT VBP VDD VDD mirror_pfet_20_60

* SECOND STAGE
Xm6 OUT Y VSS VSS array_nfet_12
Xcc Y OUT VSS mim_12

.ends
