.subckt pfet_unit D G S B
X0 D G S B sky130_fd_pr__pfet_01v8 w=4 l=4
.ends
