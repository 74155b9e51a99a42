.subckt nfet_long_unit D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=4 l=19
.ends
