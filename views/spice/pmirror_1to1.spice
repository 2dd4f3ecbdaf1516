* pmirror_1to1: written by the tunrung mirror generator from its parameters, not extracted
.subckt pmirror_1to1 IN OUT VDD
XD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
XIN1 IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
XIN2 IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
XOUT1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
XOUT2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
XOUT3 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
XOUT4 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
XIN3 IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
XIN4 IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
XD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
.ends pmirror_1to1
