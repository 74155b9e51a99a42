* res_string
.subckt res_string IN OUT VSS
XDUMMY1 VSS VSS VSS res_string_unit
XA1 IN M VSS res_string_unit
XA2 M OUT VSS res_string_unit
XDUMMY2 VSS VSS VSS res_string_unit
.ends

.subckt res_string_unit R0 R1 B
X0 R0 R1 B sky130_fd_pr__res_high_po_0p35 l=3
.ends
