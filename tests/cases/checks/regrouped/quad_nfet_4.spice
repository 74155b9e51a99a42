* quad_nfet_4
.subckt quad_nfet_4 X Y G SA SB VSS
XA1 X Y G SA VSS nfet_split
XB1 X Y G SB VSS nfet_split
XA3 X Y G SA VSS nfet_split
XA2 X Y G SA VSS nfet_split
.ends

.subckt nfet_split DA DB G S B
X0 DA G S B sky130_fd_pr__nfet_01v8 w=2 l=4
X1 DB G S B sky130_fd_pr__nfet_01v8 w=2 l=4
.ends
