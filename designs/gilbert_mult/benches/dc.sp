* dc.sp    dc bench of gilbert_mult: supply current, full scale, nonlinearity, offset
.include $ROOT/designs/gilbert_mult/bias.spice
.include $ROOT/designs/gilbert_mult/harness.spice

* X and Y, swept over the grid
vx    nx   0   0
vy    ny   0   0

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
