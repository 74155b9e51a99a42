.subckt res_high_unit R0 R1 B
X0 R0 R1 B sky130_fd_pr__res_high_po_1p41 l=40
.ends
