* pins
.subckt pins D G S B
XA1 n1 G S B nfet_pins
.ends

.subckt nfet_pins D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends
