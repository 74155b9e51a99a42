.subckt pfet_dummy R B
X0 R R R B sky130_fd_pr__pfet_01v8 w=4 l=4
.ends
