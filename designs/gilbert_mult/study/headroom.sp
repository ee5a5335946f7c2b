* headroom.sp    operating points of gilbert_mult at the four grid corners
* a template: headroom.tcl fills in the corner, the netlist and the probes
.lib @LIB@ @PROCESS@
.temp @TEMP@
.include @NETLIST@
.include @BIAS@

xdut vdd vss xp xn yp yn outp outn ibias gilbert_mult
vdd   vdd  0   @VDD@
vss   vss  0   0
iref  vdd  ibias  10u
rlp   vdd  outp  2k
rln   vdd  outn  2k
vx    nx   0   0
vy    ny   0   0
exp   sxp  0   vol='vcmx + v(nx) / 2'
exn   sxn  0   vol='vcmx - v(nx) / 2'
eyp   syp  0   vol='vcmy + v(ny) / 2'
eyn   syn  0   vol='vcmy - v(ny) / 2'
rxp   sxp  xp  1k
rxn   sxn  xn  1k
ryp   syp  yp  1k
ryn   syn  yn  1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(nx) v(ny) @SAVES@
* X and Y at -150, 0 and +150 mV
dc vy -0.15 0.151 0.15 vx -0.15 0.151 0.15
let xin = v(nx)
let yin = v(ny)
@LETS@
wrdata points.txt xin yin @COLUMNS@
.endc
.end
