* headroom.sp    operating points of gilbert_mult over the input grid
* headroom.tcl fills in the corner, the design files and the probes
.lib @LIB@ @PROCESS@
.temp @TEMP@
.param vdd=@VDD@
.include @NETLIST@
.include @BIAS@
.include @HARNESS@

* X and Y, swept over the grid
vx    nx   0   0
vy    ny   0   0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(nx) v(ny) @SAVES@
dc vy -0.15 0.151 0.025 vx -0.15 0.151 0.025
let xin = v(nx)
let yin = v(ny)
@LETS@
wrdata points.txt xin yin @COLUMNS@
.endc
.end
