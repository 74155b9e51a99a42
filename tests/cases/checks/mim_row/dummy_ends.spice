* mim_row
.subckt mim_row TA TB BOT VSS
XDUMMY1 TA BOT mim_row_unit
XA1 TB BOT mim_row_unit
XA2 TB BOT mim_row_unit
XDUMMY2 TA BOT mim_row_unit
.ends

.subckt mim_row_unit T B
X0 T B sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
