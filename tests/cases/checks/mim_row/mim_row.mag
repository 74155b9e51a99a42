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
