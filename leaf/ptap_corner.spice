.subckt ptap_corner T
.ends
