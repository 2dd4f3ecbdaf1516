* a subcircuit whose delvto names a parameter that the estimate does not know
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
+ delvto = {sw_mm_vth0_sky130_fd_pr__nfet_01v8*AGAUSS(0,1.0,1)*sw_new_factor/sqrt(l*w*mult)}

.model nshort_model.1 nmos
+ level = 54
.ends sky130_fd_pr__nfet_01v8
