magic
tech sky130A
magscale 1 2
timestamp 0
<< mimcap >>
rect 200 200 600 240
rect 200 560 600 600
rect 200 240 240 560
rect 560 240 600 560
rect 800 200 1200 240
rect 800 560 1200 600
rect 800 240 840 560
rect 1160 240 1200 560
rect 1400 200 1800 240
rect 1400 560 1800 600
rect 1400 240 1440 560
rect 1760 240 1800 560
rect 2000 200 2400 240
rect 2000 560 2400 600
rect 2000 240 2040 560
rect 2360 240 2400 560
<< mimcapcontact >>
rect 240 240 560 560
rect 840 240 1160 560
rect 1440 240 1760 560
rect 2040 240 2360 560
<< metal4 >>
rect 220 220 580 580
rect 820 220 1180 580
rect 1420 220 1780 580
rect 2020 220 2380 580
<< metal3 >>
rect 100 100 2500 700
<< psubdiff >>
rect 0 0 2600 60
rect 0 740 2600 800
rect 0 60 60 740
rect 2540 60 2600 740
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
rect 1373 13 1407 47
rect 1441 13 1475 47
rect 1509 13 1543 47
rect 1577 13 1611 47
rect 1645 13 1679 47
rect 1713 13 1747 47
rect 1781 13 1815 47
rect 1849 13 1883 47
rect 1917 13 1951 47
rect 1985 13 2019 47
rect 2053 13 2087 47
rect 2121 13 2155 47
rect 2189 13 2223 47
rect 2257 13 2291 47
rect 2325 13 2359 47
rect 2393 13 2427 47
rect 2461 13 2495 47
rect 2529 13 2563 47
rect 2553 13 2587 47
rect 13 81 47 115
rect 2553 81 2587 115
rect 13 149 47 183
rect 2553 149 2587 183
rect 13 217 47 251
rect 2553 217 2587 251
rect 13 285 47 319
rect 2553 285 2587 319
rect 13 353 47 387
rect 2553 353 2587 387
rect 13 421 47 455
rect 2553 421 2587 455
rect 13 489 47 523
rect 2553 489 2587 523
rect 13 557 47 591
rect 2553 557 2587 591
rect 13 625 47 659
rect 2553 625 2587 659
rect 13 693 47 727
rect 2553 693 2587 727
rect 13 753 47 787
rect 81 753 115 787
rect 149 753 183 787
rect 217 753 251 787
rect 285 753 319 787
rect 353 753 387 787
rect 421 753 455 787
rect 489 753 523 787
rect 557 753 591 787
rect 625 753 659 787
rect 693 753 727 787
rect 761 753 795 787
rect 829 753 863 787
rect 897 753 931 787
rect 965 753 999 787
rect 1033 753 1067 787
rect 1101 753 1135 787
rect 1169 753 1203 787
rect 1237 753 1271 787
rect 1305 753 1339 787
rect 1373 753 1407 787
rect 1441 753 1475 787
rect 1509 753 1543 787
rect 1577 753 1611 787
rect 1645 753 1679 787
rect 1713 753 1747 787
rect 1781 753 1815 787
rect 1849 753 1883 787
rect 1917 753 1951 787
rect 1985 753 2019 787
rect 2053 753 2087 787
rect 2121 753 2155 787
rect 2189 753 2223 787
rect 2257 753 2291 787
rect 2325 753 2359 787
rect 2393 753 2427 787
rect 2461 753 2495 787
rect 2529 753 2563 787
rect 2553 753 2587 787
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
rect 1373 13 1407 47
rect 1441 13 1475 47
rect 1509 13 1543 47
rect 1577 13 1611 47
rect 1645 13 1679 47
rect 1713 13 1747 47
rect 1781 13 1815 47
rect 1849 13 1883 47
rect 1917 13 1951 47
rect 1985 13 2019 47
rect 2053 13 2087 47
rect 2121 13 2155 47
rect 2189 13 2223 47
rect 2257 13 2291 47
rect 2325 13 2359 47
rect 2393 13 2427 47
rect 2461 13 2495 47
rect 2529 13 2563 47
rect 2553 13 2587 47
rect 13 81 47 115
rect 2553 81 2587 115
rect 13 149 47 183
rect 2553 149 2587 183
rect 13 217 47 251
rect 2553 217 2587 251
rect 13 285 47 319
rect 2553 285 2587 319
rect 13 353 47 387
rect 2553 353 2587 387
rect 13 421 47 455
rect 2553 421 2587 455
rect 13 489 47 523
rect 2553 489 2587 523
rect 13 557 47 591
rect 2553 557 2587 591
rect 13 625 47 659
rect 2553 625 2587 659
rect 13 693 47 727
rect 2553 693 2587 727
rect 13 753 47 787
rect 81 753 115 787
rect 149 753 183 787
rect 217 753 251 787
rect 285 753 319 787
rect 353 753 387 787
rect 421 753 455 787
rect 489 753 523 787
rect 557 753 591 787
rect 625 753 659 787
rect 693 753 727 787
rect 761 753 795 787
rect 829 753 863 787
rect 897 753 931 787
rect 965 753 999 787
rect 1033 753 1067 787
rect 1101 753 1135 787
rect 1169 753 1203 787
rect 1237 753 1271 787
rect 1305 753 1339 787
rect 1373 753 1407 787
rect 1441 753 1475 787
rect 1509 753 1543 787
rect 1577 753 1611 787
rect 1645 753 1679 787
rect 1713 753 1747 787
rect 1781 753 1815 787
rect 1849 753 1883 787
rect 1917 753 1951 787
rect 1985 753 2019 787
rect 2053 753 2087 787
rect 2121 753 2155 787
rect 2189 753 2223 787
rect 2257 753 2291 787
rect 2325 753 2359 787
rect 2393 753 2427 787
rect 2461 753 2495 787
rect 2529 753 2563 787
rect 2553 753 2587 787
<< metal1 >>
rect 0 0 2600 60
rect 0 740 2600 800
rect 0 60 60 740
rect 2540 60 2600 740
<< labels >>
rlabel metal4 220 220 580 580 0 TA
port 1 nsew
rlabel metal4 820 220 1180 580 0 TB
port 2 nsew
rlabel metal4 1420 220 1780 580 0 TB
rlabel metal4 2020 220 2380 580 0 TA
rlabel metal3 100 100 2500 700 0 BOT
port 3 nsew
rlabel psubdiff 0 0 2600 60 0 VSS
port 4 nsew
<< end >>
