* row
.subckt row D1 D2 D3 D4 G S
XA1 D1 G S S nfet_row
XB1 D2 G S S nfet_row
XB2 D3 G S S nfet_row
XREF1 D4 G S S nfet_row
.ends

.subckt nfet_row D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends
