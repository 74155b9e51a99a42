.subckt pfet_split DA DB G S B
X0 DA G S B sky130_fd_pr__pfet_01v8 w=2 l=4
X1 DB G S B sky130_fd_pr__pfet_01v8 w=2 l=4
.ends
