* ac.sp    ac bench of gilbert_mult: -3 dB bandwidth from X and from Y
.include $ROOT/designs/gilbert_mult/bias.spice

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
* Inputs: X and Y differential about VCMX and VCMY, 1 kOhm per pin
* ----------------------------------------------------------------------------

vx    nx   0   dc 0     ac 0
vy    ny   0   dc 0.15  ac 0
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

* from X, Y held at +150 mV
alter vx ac = 1
ac dec 50 1k 20G
let gain = mag(v(outp) - v(outn))
let edge = gain[0] * 0.70710678
meas ac bwx when gain = edge fall = 1
let bw_x_mhz = bwx / 1e6
print bw_x_mhz

* from Y, X held at +150 mV
alter vx dc = 0.15
alter vx ac = 0
alter vy dc = 0
alter vy ac = 1
ac dec 50 1k 20G
let gain = mag(v(outp) - v(outn))
let edge = gain[0] * 0.70710678
meas ac bwy when gain = edge fall = 1
let bw_y_mhz = bwy / 1e6
print bw_y_mhz
.endc
.end
