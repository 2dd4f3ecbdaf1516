* mirror_1to1_25n_gate: written by the tunrung mirror generator from its parameters, not extracted
.subckt mirror_1to1_25n_gate IN OUT GATE VSS
XDUMMY_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XIN_1 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XIN_2 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XOUT_1 OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XOUT_2 OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XDUMMY_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XDUMMY_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XOUT_3 OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XOUT_4 OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XIN_3 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XIN_4 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XDUMMY_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
.ends mirror_1to1_25n_gate
