* pring
.subckt pring D G S
XA1 D G S S pfet_ring_unit
.ends

.subckt pfet_ring_unit D G S B
X0 D G S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends
