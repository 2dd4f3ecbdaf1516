* pmirror_1to1_25n: written by the tunrung mirror generator from its parameters, not extracted
.subckt pmirror_1to1_25n IN OUT VDD
XDUMMY1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=9
XIN1 IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=9
XIN2 IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=9
XOUT1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=9
XOUT2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=9
XOUT3 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=9
XOUT4 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=9
XIN3 IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=9
XIN4 IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=9
XDUMMY2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=9
.ends pmirror_1to1_25n
