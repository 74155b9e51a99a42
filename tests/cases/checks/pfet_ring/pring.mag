magic
tech sky130A
magscale 1 2
timestamp 0
<< pdiff >>
rect 200 200 240 600
rect 340 200 380 600
<< pmos >>
rect 240 200 340 600
<< poly >>
rect 240 600 340 660
<< nsubdiff >>
rect 0 0 580 60
rect 0 800 580 860
rect 0 60 60 800
rect 520 60 580 800
<< nwell >>
rect -40 -40 620 900
<< nsubdiffcont >>
rect 13 13 47 47
rect 81 13 115 47
rect 149 13 183 47
rect 217 13 251 47
rect 285 13 319 47
rect 353 13 387 47
rect 421 13 455 47
rect 489 13 523 47
rect 533 13 567 47
rect 13 81 47 115
rect 533 81 567 115
rect 13 149 47 183
rect 533 149 567 183
rect 13 217 47 251
rect 533 217 567 251
rect 13 285 47 319
rect 533 285 567 319
rect 13 353 47 387
rect 533 353 567 387
rect 13 421 47 455
rect 533 421 567 455
rect 13 489 47 523
rect 533 489 567 523
rect 13 557 47 591
rect 533 557 567 591
rect 13 625 47 659
rect 533 625 567 659
rect 13 693 47 727
rect 533 693 567 727
rect 13 761 47 795
rect 533 761 567 795
rect 13 813 47 847
rect 81 813 115 847
rect 149 813 183 847
rect 217 813 251 847
rect 285 813 319 847
rect 353 813 387 847
rect 421 813 455 847
rect 489 813 523 847
rect 533 813 567 847
<< viali >>
rect 13 13 47 47
rect 81 13 115 47
rect 149 13 183 47
rect 217 13 251 47
rect 285 13 319 47
rect 353 13 387 47
rect 421 13 455 47
rect 489 13 523 47
rect 533 13 567 47
rect 13 81 47 115
rect 533 81 567 115
rect 13 149 47 183
rect 533 149 567 183
rect 13 217 47 251
rect 533 217 567 251
rect 13 285 47 319
rect 533 285 567 319
rect 13 353 47 387
rect 533 353 567 387
rect 13 421 47 455
rect 533 421 567 455
rect 13 489 47 523
rect 533 489 567 523
rect 13 557 47 591
rect 533 557 567 591
rect 13 625 47 659
rect 533 625 567 659
rect 13 693 47 727
rect 533 693 567 727
rect 13 761 47 795
rect 533 761 567 795
rect 13 813 47 847
rect 81 813 115 847
rect 149 813 183 847
rect 217 813 251 847
rect 285 813 319 847
rect 353 813 387 847
rect 421 813 455 847
rect 489 813 523 847
rect 533 813 567 847
<< metal1 >>
rect 0 0 580 60
rect 0 800 580 860
rect 0 60 60 800
rect 520 60 580 800
<< labels >>
rlabel pdiff 200 200 240 600 0 D
port 1 nsew
rlabel pdiff 340 200 380 600 0 S
rlabel poly 240 600 340 660 0 G
port 2 nsew
rlabel nsubdiff 0 0 580 60 0 S
port 3 nsew
<< end >>
