.subckt ntap_corner T
.ends
