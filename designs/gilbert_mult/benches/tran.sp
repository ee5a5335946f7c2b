* tran.sp    transient bench of gilbert_mult: settling after full-scale steps on X and Y
.include $ROOT/designs/gilbert_mult/bias.spice
.param xstep=1 ystep=0

* ----------------------------------------------------------------------------
* Cell, loads and bias
* ----------------------------------------------------------------------------

xdut vdd vss xp xn yp yn outp outn ibias gilbert_mult
vdd   vdd  0   {vdd}
vss   vss  0   0
iref  vdd  ibias  10u
rlp   vdd  outp  2k
rln   vdd  outn  2k
clp   outp vss  30f
cln   outn vss  30f

* ----------------------------------------------------------------------------
* Inputs: the stepped input goes from -150 to +150 mV in 20 ps at 1 ns, the
* other is held at +150 mV; xstep and ystep choose which one steps
* ----------------------------------------------------------------------------

vs    ns   0   pulse(-0.15 0.15 1n 20p 20p 1 2)
exp   sxp  0   vol='vcmx + (xstep * v(ns) + (1 - xstep) * 0.15) / 2'
exn   sxn  0   vol='vcmx - (xstep * v(ns) + (1 - xstep) * 0.15) / 2'
eyp   syp  0   vol='vcmy + (ystep * v(ns) + (1 - ystep) * 0.15) / 2'
eyn   syn  0   vol='vcmy - (ystep * v(ns) + (1 - ystep) * 0.15) / 2'
rxp   sxp  xp  1k
rxn   sxn  xn  1k
ryp   syp  yp  1k
ryn   syn  yn  1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* step on X, Y held at +150 mV
tran 2p 50n 0 5p
let vout = v(outp) - v(outn)
wrdata settle_x.txt vout

* step on Y, X held at +150 mV
alterparam xstep = 0
alterparam ystep = 1
reset
tran 2p 50n 0 5p
let vout = v(outp) - v(outn)
wrdata settle_y.txt vout
.endc
.end
