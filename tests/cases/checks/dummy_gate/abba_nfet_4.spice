* abba_nfet_4
* as built, with the gate of XDUMMY2 alone on DA and its drain, source and body on VSS
.subckt abba_nfet_4 DA DB GA GB S VSS
XA1 DA GA S VSS nfet_unit
XB1 DB GB S VSS nfet_unit
XB2 DB GB S VSS nfet_unit
XA2 DA GA S VSS nfet_unit
XA3 DA GA S VSS nfet_unit
XB3 DB GB S VSS nfet_unit
XB4 DB GB S VSS nfet_unit
XA4 DA GA S VSS nfet_unit
XDUMMY1 VSS VSS nfet_dummy
XDUMMY2 VSS DA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XDUMMY3 VSS VSS nfet_dummy
XDUMMY4 VSS VSS nfet_dummy
.ends

.subckt nfet_unit D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=4 l=4
.ends

.subckt nfet_dummy R B
X0 R R R B sky130_fd_pr__nfet_01v8 w=4 l=4
.ends
