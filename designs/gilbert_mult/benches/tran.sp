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

* The transient goes back to Sparse.  With KLU, set for every bench, its
* Newton iterations follow the order of the extracted netlist's lines,
* which changes from one extraction to the next: the step on X at tt
* took 5143 iterations on one extraction and 33769 on another, where
* Sparse took 5078 on both.  The 50 ps step takes 1021 time points
* where 5 ps took about ten times as many; doc/gilbert_mult_solver.md
* compares their figures at every corner.
option sparse

* step on X, Y held at +150 mV
tran 2p 50n 0 50p
let vout = v(outp) - v(outn)
wrdata settle_x.txt vout

* step on Y, X held at +150 mV
alterparam xstep = 0
alterparam ystep = 1
reset
option sparse
tran 2p 50n 0 50p
let vout = v(outp) - v(outn)
wrdata settle_y.txt vout
.endc
.end
