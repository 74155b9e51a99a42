.subckt nfet_long_dummy R B
X0 R R R B sky130_fd_pr__nfet_01v8 w=4 l=19
.ends
