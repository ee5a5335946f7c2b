* monte.sp    one mismatch sample of a sizing point: the dc grid
* size.tcl fills in the corner, the seed and the design files
.lib @LIB@ @PROCESS@_mm
.option seed=@SEED@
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
dc vy -0.15 0.151 0.025 vx -0.15 0.151 0.025
let xin  = v(nx)
let yin  = v(ny)
let vout = v(outp) - v(outn)
wrdata points.txt xin yin vout
.endc
.end
