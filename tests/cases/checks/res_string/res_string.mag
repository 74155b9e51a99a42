magic
tech sky130A
magscale 1 2
timestamp 0
<< ppolyres >>
rect 200 300 270 900
rect 500 300 570 900
rect 800 300 870 900
rect 1100 300 1170 900
<< xpolycontact >>
rect 200 200 270 300
rect 200 900 270 1000
rect 500 200 570 300
rect 500 900 570 1000
rect 800 200 870 300
rect 800 900 870 1000
rect 1100 200 1170 300
rect 1100 900 1170 1000
<< psubdiff >>
rect 0 0 1370 60
rect 0 1140 1370 1200
rect 0 60 60 1140
rect 1310 60 1370 1140
<< psubdiffcont >>
rect 13 13 47 47
rect 81 13 115 47
rect 149 13 183 47
rect 217 13 251 47
rect 285 13 319 47
rect 353 13 387 47
rect 421 13 455 47
rect 489 13 523 47
rect 557 13 591 47
rect 625 13 659 47
rect 693 13 727 47
rect 761 13 795 47
rect 829 13 863 47
rect 897 13 931 47
rect 965 13 999 47
rect 1033 13 1067 47
rect 1101 13 1135 47
rect 1169 13 1203 47
rect 1237 13 1271 47
rect 1305 13 1339 47
rect 1323 13 1357 47
rect 13 81 47 115
rect 1323 81 1357 115
rect 13 149 47 183
rect 1323 149 1357 183
rect 13 217 47 251
rect 1323 217 1357 251
rect 13 285 47 319
rect 1323 285 1357 319
rect 13 353 47 387
rect 1323 353 1357 387
rect 13 421 47 455
rect 1323 421 1357 455
rect 13 489 47 523
rect 1323 489 1357 523
rect 13 557 47 591
rect 1323 557 1357 591
rect 13 625 47 659
rect 1323 625 1357 659
rect 13 693 47 727
rect 1323 693 1357 727
rect 13 761 47 795
rect 1323 761 1357 795
rect 13 829 47 863
rect 1323 829 1357 863
rect 13 897 47 931
rect 1323 897 1357 931
rect 13 965 47 999
rect 1323 965 1357 999
rect 13 1033 47 1067
rect 1323 1033 1357 1067
rect 13 1101 47 1135
rect 1323 1101 1357 1135
rect 13 1153 47 1187
rect 81 1153 115 1187
rect 149 1153 183 1187
rect 217 1153 251 1187
rect 285 1153 319 1187
rect 353 1153 387 1187
rect 421 1153 455 1187
rect 489 1153 523 1187
rect 557 1153 591 1187
rect 625 1153 659 1187
rect 693 1153 727 1187
rect 761 1153 795 1187
rect 829 1153 863 1187
rect 897 1153 931 1187
rect 965 1153 999 1187
rect 1033 1153 1067 1187
rect 1101 1153 1135 1187
rect 1169 1153 1203 1187
rect 1237 1153 1271 1187
rect 1305 1153 1339 1187
rect 1323 1153 1357 1187
<< viali >>
rect 13 13 47 47
rect 81 13 115 47
rect 149 13 183 47
rect 217 13 251 47
rect 285 13 319 47
rect 353 13 387 47
rect 421 13 455 47
rect 489 13 523 47
rect 557 13 591 47
rect 625 13 659 47
rect 693 13 727 47
rect 761 13 795 47
rect 829 13 863 47
rect 897 13 931 47
rect 965 13 999 47
rect 1033 13 1067 47
rect 1101 13 1135 47
rect 1169 13 1203 47
rect 1237 13 1271 47
rect 1305 13 1339 47
rect 1323 13 1357 47
rect 13 81 47 115
rect 1323 81 1357 115
rect 13 149 47 183
rect 1323 149 1357 183
rect 13 217 47 251
rect 1323 217 1357 251
rect 13 285 47 319
rect 1323 285 1357 319
rect 13 353 47 387
rect 1323 353 1357 387
rect 13 421 47 455
rect 1323 421 1357 455
rect 13 489 47 523
rect 1323 489 1357 523
rect 13 557 47 591
rect 1323 557 1357 591
rect 13 625 47 659
rect 1323 625 1357 659
rect 13 693 47 727
rect 1323 693 1357 727
rect 13 761 47 795
rect 1323 761 1357 795
rect 13 829 47 863
rect 1323 829 1357 863
rect 13 897 47 931
rect 1323 897 1357 931
rect 13 965 47 999
rect 1323 965 1357 999
rect 13 1033 47 1067
rect 1323 1033 1357 1067
rect 13 1101 47 1135
rect 1323 1101 1357 1135
rect 13 1153 47 1187
rect 81 1153 115 1187
rect 149 1153 183 1187
rect 217 1153 251 1187
rect 285 1153 319 1187
rect 353 1153 387 1187
rect 421 1153 455 1187
rect 489 1153 523 1187
rect 557 1153 591 1187
rect 625 1153 659 1187
rect 693 1153 727 1187
rect 761 1153 795 1187
rect 829 1153 863 1187
rect 897 1153 931 1187
rect 965 1153 999 1187
rect 1033 1153 1067 1187
rect 1101 1153 1135 1187
rect 1169 1153 1203 1187
rect 1237 1153 1271 1187
rect 1305 1153 1339 1187
rect 1323 1153 1357 1187
<< metal1 >>
rect 0 0 1370 60
rect 0 1140 1370 1200
rect 0 60 60 1140
rect 1310 60 1370 1140
<< labels >>
rlabel xpolycontact 200 200 270 300 0 VSS
rlabel xpolycontact 200 900 270 1000 0 VSS
rlabel xpolycontact 500 200 570 300 0 IN
port 1 nsew
rlabel xpolycontact 500 900 570 1000 0 M
rlabel xpolycontact 800 200 870 300 0 OUT
port 2 nsew
rlabel xpolycontact 800 900 870 1000 0 M
rlabel xpolycontact 1100 200 1170 300 0 VSS
rlabel xpolycontact 1100 900 1170 1000 0 VSS
rlabel psubdiff 0 0 1370 60 0 VSS
port 3 nsew
<< end >>
