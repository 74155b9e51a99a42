.subckt mim_unit TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
