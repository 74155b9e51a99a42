.subckt contact_row_p T
.ends
