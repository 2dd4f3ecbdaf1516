* the matching constant of nfet_01v8, as the kit writes it
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-3
