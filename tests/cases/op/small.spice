* magamp_top with one unit a group, for the netlist walk and the parsers
.subckt magamp_top VDD VSS VSSQ INP INN OUT
Xbias VDD VSS VBP magamp_bias
Xcore VDD VSS VSSQ INP INN OUT VBP magamp_core
.ends

.subckt magamp_bias VDD VSS VBP
Xgenerator D1 D2 D1 D1 VSS RB VSS pair_nfet
Xrb RB VSS VSS res_unit
Xop1_pair LD O1 D1 D2 OT OT VSS pair_nfet
Xop1_tail NB OT NB NB VSS VSS VSS pair_nfet
Xpullup1 SU VSS VDD VDD ring_pfet
.ends

.subckt magamp_core VDD VSS VSSQ INP INN OUT VBP
Xpair X Y INN INP
+ TAIL TAIL TAIL pair_pfet
Xsources TAIL OUT VBP VBP VDD VDD VDD pair_pfet
Xcc Y OUT VSS mim_unit
.ends

.subckt pair_nfet DA DB GA GB SA SB VSS
XA1 DA GA SA VSS nfet_unit
XB1 DB GB SB VSS nfet_unit
XDUMMY1 VSS VSS nfet_dummy
.ends

.subckt pair_pfet DA DB GA GB SA SB VDD
XA1 DA GA SA VDD pfet_unit
XB1 DB GB SB VDD pfet_unit
XDUMMY1 VDD VDD pfet_dummy
.ends

.subckt ring_pfet D G S VDD
X1 D G S VDD pfet_narrow
.ends

.subckt nfet_unit D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=4 l=4
.ends

.subckt nfet_dummy R B
X0 R R R B sky130_fd_pr__nfet_01v8 w=4 l=4
.ends

.subckt pfet_unit D G S B
X0 D G S B sky130_fd_pr__pfet_01v8 w=4 l=4
.ends

.subckt pfet_dummy R B
X0 R R R B sky130_fd_pr__pfet_01v8 w=4 l=4
.ends

.subckt pfet_narrow D G S B
X0 D G S B sky130_fd_pr__pfet_01v8 w=0.42 l=19
.ends

.subckt res_unit R0 R1 B
X0 R0 R1 B sky130_fd_pr__res_high_po_1p41 l=40
.ends

.subckt mim_unit TOP BOT VSS
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
