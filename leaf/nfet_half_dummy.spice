.subckt nfet_half_dummy R B
X0 R R R B sky130_fd_pr__nfet_01v8 w=2 l=4
.ends
