magic
tech sky130A
magscale 1 2
timestamp 0
<< pmos >>
rect 96 70 180 4070
<< pdiff >>
rect 96 4120 180 4140
rect 96 4086 121 4120
rect 155 4086 180 4120
rect 96 4070 180 4086
rect 96 54 180 70
rect 96 20 121 54
rect 155 20 180 54
rect 96 0 180 20
<< pdiffc >>
rect 121 4086 155 4120
rect 121 20 155 54
<< poly >>
rect 70 2103 96 4070
rect 4 2087 96 2103
rect 4 2053 14 2087
rect 48 2053 96 2087
rect 4 2037 96 2053
rect 70 70 96 2037
rect 180 70 206 4070
<< polycont >>
rect 14 2053 48 2087
<< locali >>
rect 105 4120 171 4126
rect 105 4086 121 4120
rect 155 4086 171 4120
rect 105 4080 171 4086
rect 8 2087 54 2103
rect 8 2053 14 2087
rect 48 2053 54 2087
rect 8 2037 54 2053
rect 105 54 171 60
rect 105 20 121 54
rect 155 20 171 54
rect 105 14 171 20
<< viali >>
rect 121 4086 155 4120
rect 14 2053 48 2087
rect 121 20 155 54
<< metal1 >>
rect 92 4120 184 4140
rect 92 4086 121 4120
rect 155 4086 184 4120
rect 92 4048 184 4086
rect 0 2087 92 2116
rect 0 2053 14 2087
rect 48 2053 92 2087
rect 0 2024 92 2053
rect 92 54 184 92
rect 92 20 121 54
rect 155 20 184 54
rect 92 0 184 20
<< labels >>
rlabel metal1 92 4048 184 4140 0 D
port 1 nsew
rlabel metal1 0 2024 92 2116 0 G
port 2 nsew
rlabel metal1 92 0 184 92 0 S
port 3 nsew
<< end >>
