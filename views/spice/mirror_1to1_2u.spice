* mirror_1to1_2u: written by the tunrung mirror generator from its parameters, not extracted
.subckt mirror_1to1_2u IN OUT VSS
XDUMMY_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=9
XIN_1 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=9
XIN_2 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=9
XOUT_1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=9
XOUT_2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=9
XDUMMY_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=9
XDUMMY_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=9
XOUT_3 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=9
XOUT_4 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=9
XIN_3 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=9
XIN_4 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=9
XDUMMY_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=9
.ends mirror_1to1_2u
