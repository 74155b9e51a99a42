magic
tech sky130A
magscale 1 2
timestamp 0
<< pmos >>
rect 96 70 180 3870
<< pdiff >>
rect 96 3920 180 3940
rect 96 3886 121 3920
rect 155 3886 180 3920
rect 96 3870 180 3886
rect 96 54 180 70
rect 96 20 121 54
rect 155 20 180 54
rect 96 0 180 20
<< pdiffc >>
rect 121 3886 155 3920
rect 121 20 155 54
<< poly >>
rect 70 2003 96 3870
rect 4 1987 96 2003
rect 4 1953 14 1987
rect 48 1953 96 1987
rect 4 1937 96 1953
rect 70 70 96 1937
rect 180 70 206 3870
<< polycont >>
rect 14 1953 48 1987
<< locali >>
rect 105 3920 171 3926
rect 105 3886 121 3920
rect 155 3886 171 3920
rect 105 3880 171 3886
rect 8 1987 54 2003
rect 8 1953 14 1987
rect 48 1953 54 1987
rect 8 1937 54 1953
rect 105 54 171 60
rect 105 20 121 54
rect 155 20 171 54
rect 105 14 171 20
<< viali >>
rect 121 3886 155 3920
rect 14 1953 48 1987
rect 121 20 155 54
<< metal1 >>
rect 92 3920 184 3940
rect 92 3886 121 3920
rect 155 3886 184 3920
rect 92 3848 184 3886
rect 0 1987 92 2016
rect 0 1953 14 1987
rect 48 1953 92 1987
rect 0 1924 92 1953
rect 92 54 184 92
rect 92 20 121 54
rect 155 20 184 54
rect 92 0 184 20
<< labels >>
rlabel metal1 92 3848 184 3940 0 D
port 1 nsew
rlabel metal1 0 1924 92 2016 0 G
port 2 nsew
rlabel metal1 92 0 184 92 0 S
port 3 nsew
<< end >>
