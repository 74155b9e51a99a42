.subckt ntap_segment T
.ends
