* three
.subckt three DA DB G S
XB1 DA G S S nfet_narrow
XA1 DB G S S nfet_short
XB2 DA G S S nfet_wide
.ends

.subckt nfet_narrow D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=2 l=1
.ends

.subckt nfet_short D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.6
.ends

.subckt nfet_wide D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=4 l=1
.ends
