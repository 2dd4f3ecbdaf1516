* pmirror_1to1_25n: written by the tunrung mirror generator from its parameters, not extracted
.subckt pmirror_1to1_25n IN OUT VDD
XDUMMY_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=9
XIN_1 IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=9
XIN_2 IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=9
XOUT_1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=9
XOUT_2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=9
XOUT_3 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=9
XOUT_4 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=9
XIN_3 IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=9
XIN_4 IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=9
XDUMMY_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=9
.ends pmirror_1to1_25n
