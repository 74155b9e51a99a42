* row
.subckt row D1 D2 D3 D4 G S
XA1 D1 G S S nfet_row
XA2 D2 G S S nfet_row
XDUMMY1 D3 G S S nfet_row
XDUMMY2 D4 G S S nfet_row
.ends

.subckt nfet_row D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends
