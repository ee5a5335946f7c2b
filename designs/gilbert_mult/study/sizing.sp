* sizing.sp    schematic figures of one sizing point: grid, bandwidths
* size.tcl fills in the corner, the design files and the probes
.lib @LIB@ @PROCESS@
.temp @TEMP@
.param vdd=@VDD@
.include @NETLIST@
.include @BIAS@
.include @HARNESS@

* X and Y, swept over the grid, then held for the ac runs
vx    nx   0   dc 0  ac 0
vy    ny   0   dc 0  ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(nx) v(ny) v(outp) v(outn) @SAVES@
dc vy -0.15 0.151 0.025 vx -0.15 0.151 0.025
let xin  = v(nx)
let yin  = v(ny)
let vout = v(outp) - v(outn)
@LETS@
wrdata points.txt xin yin vout @COLUMNS@

* from X, Y held at +150 mV
alter vy dc = 0.15
alter vx ac = 1
ac dec 50 1k 20G
let gain = mag(v(outp) - v(outn))
let edge = gain[0] * 0.70710678
meas ac bw_x when gain = edge fall = 1

* from Y, X held at +150 mV
alter vx dc = 0.15
alter vx ac = 0
alter vy dc = 0
alter vy ac = 1
ac dec 50 1k 20G
let gain = mag(v(outp) - v(outn))
let edge = gain[0] * 0.70710678
meas ac bw_y when gain = edge fall = 1
.endc
.end
