* mirror_1to1_2u: written by the tunrung mirror generator from its parameters, not extracted
.subckt mirror_1to1_2u IN OUT VSS
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XIN1 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XIN2 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XOUT1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XOUT2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XOUT3 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XOUT4 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XIN3 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XIN4 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
.ends mirror_1to1_2u
