* other.spice    a subcircuit that is not the device's

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b
Msky130_fd_pr__nfet_01v8_lvt d g s b lvt_model l = {l} w = {w}
.model lvt_model.1 nmos
+ lmin = 1.5E-7 lmax = 8E-6 wmin = 4.2E-7 wmax = 1E-4
.ends sky130_fd_pr__nfet_01v8_lvt
