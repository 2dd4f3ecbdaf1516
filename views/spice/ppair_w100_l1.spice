* ppair_w100_l1: written by the tunrung pair generator from its parameters, not extracted
.subckt ppair_w100_l1 SA SB GA GB D VDD
XDUMMY_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_1 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_2 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_1 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_2 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_3 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_4 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_3 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_4 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_5 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_6 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_5 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_6 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_7 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_8 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_7 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_8 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_9 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_10 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_9 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_10 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_11 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_12 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_11 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_12 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_13 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_14 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_13 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_14 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_15 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_16 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_15 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_16 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_17 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_18 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_17 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_18 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_19 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_20 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_19 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_20 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XDUMMY_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XDUMMY_3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_21 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_22 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_21 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_22 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_23 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_24 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_23 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_24 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_25 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_26 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_25 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_26 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_27 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_28 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_27 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_28 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_29 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_30 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_29 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_30 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_31 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_32 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_31 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_32 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_33 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_34 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_33 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_34 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_35 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_36 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_35 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_36 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_37 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_38 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_37 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_38 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_39 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XA_40 D GA SA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_39 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XB_40 D GB SB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
XDUMMY_4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1
.ends ppair_w100_l1
