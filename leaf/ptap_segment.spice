.subckt ptap_segment T
.ends
