* npair_w8_l2: written by the tunrung pair generator from its parameters, not extracted
.subckt npair_w8_l2 DA DB GA GB S VSS
XDUMMY_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XA_1 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XA_2 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XB_1 DB GB S VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XB_2 DB GB S VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XB_3 DB GB S VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XB_4 DB GB S VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XA_3 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XA_4 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XDUMMY_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
.ends npair_w8_l2
