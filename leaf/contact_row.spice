.subckt contact_row T
.ends
