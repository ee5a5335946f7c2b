* garbled.spice    a device card whose lmax is not a number

.subckt sky130_fd_pr__nfet_01v8 d g s b
Msky130_fd_pr__nfet_01v8 d g s b nbin l = {l} w = {w}
.model nbin.1 nmos
+ level = 54 lmin = 3E-7 lmax = {lmax_nbin} wmin = 5E-7 wmax = 1E-6
.ends sky130_fd_pr__nfet_01v8
