* ring_nfet_unit
.subckt ring_nfet_unit D G S VSS
X1 D G S S nfet_unit
.ends

.subckt nfet_unit D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=4 l=4
.ends
