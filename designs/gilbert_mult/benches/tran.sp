* tran.sp    transient bench of gilbert_mult: settling after full-scale steps on X and Y
.include $ROOT/designs/gilbert_mult/bias.spice
.include $ROOT/designs/gilbert_mult/harness.spice
.param xstep=1 ystep=0

* The stepped input goes from -150 to +150 mV in 20 ps at 1 ns, the other
* is held at +150 mV; xstep and ystep choose which one steps.
vs    ns   0   pulse(-0.15 0.15 1n 20p 20p 1 2)
ex    nx   0   vol='xstep * v(ns) + (1 - xstep) * 0.15'
ey    ny   0   vol='ystep * v(ns) + (1 - ystep) * 0.15'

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
