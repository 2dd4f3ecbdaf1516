* mirror_1to1_2u: written by the tunrung mirror generator from its parameters, not extracted
.subckt mirror_1to1_2u IN OUT VSS
XDUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=9
XIN1 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=9
XIN2 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=9
XOUT1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=9
XOUT2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=9
XOUT3 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=9
XOUT4 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=9
XIN3 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=9
XIN4 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=9
XDUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=9
.ends mirror_1to1_2u
