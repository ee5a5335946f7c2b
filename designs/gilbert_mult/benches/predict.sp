* predict.sp    predict bench of gilbert_mult: the quantities the predictor gives
.include $ROOT/designs/gilbert_mult/bias.spice
.include $ROOT/designs/gilbert_mult/harness.spice

* X and Y; the control block moves the bias and the ac drive
vx    nx   0   dc 0     ac 0
vy    ny   0   dc 0.15  ac 0

* Each quantity goes to measured.txt as one line "name = value" in SI
* units: gm_x, gm_y in S, idd in A, bw_x, bw_y in Hz.
.control
set num_threads=1

* supply current at X = 0, Y = +150 mV
op
let idd = -i(vdd)
print idd > measured.txt

* gm_x: central difference over X = -5, 0, +5 mV, Y held at +150 mV
dc vx -0.005 0.0051 0.005
let xin   = v(nx)
let iprod = i(vlp) - i(vln)
let gm_x  = (iprod[2] - iprod[0]) / (xin[2] - xin[0])
print gm_x >> measured.txt

* gm_y: central difference over Y = -5, 0, +5 mV, X held at +150 mV
alter vx dc = 0.15
dc vy -0.005 0.0051 0.005
let yin   = v(ny)
let iprod = i(vlp) - i(vln)
let gm_y  = (iprod[2] - iprod[0]) / (yin[2] - yin[0])
print gm_y >> measured.txt

* bw_x: from X, Y held at +150 mV, as in ac.sp
alter vx dc = 0
alter vx ac = 1
alter vy dc = 0.15
ac dec 50 1k 20G
let gain = mag(v(outp) - v(outn))
let edge = gain[0] * 0.70710678
meas ac bw_x when gain = edge fall = 1
print bw_x >> measured.txt

* bw_y: from Y, X held at +150 mV, as in ac.sp
alter vx dc = 0.15
alter vx ac = 0
alter vy dc = 0
alter vy ac = 1
ac dec 50 1k 20G
let gain = mag(v(outp) - v(outn))
let edge = gain[0] * 0.70710678
meas ac bw_y when gain = edge fall = 1
print bw_y >> measured.txt
.endc
.end
