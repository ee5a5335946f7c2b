* ac.sp    ac bench of gilbert_mult: bandwidths from X and Y, X feedthrough
.include $ROOT/designs/gilbert_mult/bias.spice
.include $ROOT/designs/gilbert_mult/harness.spice

* X and Y; the control block moves the ac drive from X to Y
vx    nx   0   dc 0     ac 0
vy    ny   0   dc 0.15  ac 0

.control
set num_threads=1

* from X, Y held at +150 mV
alter vx ac = 1
ac dec 50 1k 20G
let gain = mag(v(outp) - v(outn))
let edge = gain[0] * 0.70710678
meas ac bwx when gain = edge fall = 1
meas ac gain_x_100m find gain at = 100e6
meas ac gain_x_1g find gain at = 1e9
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

* X feedthrough: from X with Y at 0, against the gain with Y at +150 mV
alter vx dc = 0
alter vx ac = 1
alter vy dc = 0
alter vy ac = 0
ac dec 50 1k 20G
let gain = mag(v(outp) - v(outn))
meas ac leak_x_100m find gain at = 100e6
meas ac leak_x_1g find gain at = 1e9
let feed_x_100mhz_pct = 100 * leak_x_100m / ac1.gain_x_100m
let feed_x_1ghz_pct = 100 * leak_x_1g / ac1.gain_x_1g
print feed_x_100mhz_pct
print feed_x_1ghz_pct
.endc
.end
