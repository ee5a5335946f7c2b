* dc.sp    dc bench of gilbert_mult: supply current, full scale, nonlinearity, offset
.include $ROOT/designs/gilbert_mult/bias.spice

* ----------------------------------------------------------------------------
* Cell, loads and bias
* ----------------------------------------------------------------------------

xdut vdd vss xp xn yp yn outp outn ibias gilbert_mult
vdd   vdd  0   {vdd}
vss   vss  0   0
iref  vdd  ibias  10u

* loads, with 0 V sources that measure the current each output sinks
vlp   vdd  lp  0
vln   vdd  ln  0
rlp   lp   outp  2k
rln   ln   outn  2k
clp   outp vss  30f
cln   outn vss  30f

* ----------------------------------------------------------------------------
* Inputs: X and Y differential about VCMX and VCMY, 1 kOhm per pin
* ----------------------------------------------------------------------------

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
dc vy -0.15 0.151 0.025 vx -0.15 0.151 0.025
let xin   = v(nx)
let yin   = v(ny)
let vout  = v(outp) - v(outn)
let iprod = i(vlp) - i(vln)
let isup  = -i(vdd)
wrdata dcgrid.txt xin yin vout iprod isup
.endc
.end
