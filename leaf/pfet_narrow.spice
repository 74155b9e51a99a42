.subckt pfet_narrow D G S B
X0 D G S B sky130_fd_pr__pfet_01v8 w=0.42 l=19
.ends
