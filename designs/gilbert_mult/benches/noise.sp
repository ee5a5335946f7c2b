* noise.sp    noise bench of gilbert_mult: full scale over integrated output noise
.include $ROOT/designs/gilbert_mult/bias.spice
.include $ROOT/designs/gilbert_mult/harness.spice

* X and Y; X carries the noise analysis' input reference
vx    nx   0   dc 0  ac 1
vy    ny   0   dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* full scale from the same grid as the dc bench
dc vy -0.15 0.151 0.025 vx -0.15 0.151 0.025
let xin   = v(nx)
let yin   = v(ny)
let vout  = v(outp) - v(outn)
let iprod = i(vlp) - i(vln)
let isup  = -i(vdd)
wrdata dcgrid.txt xin yin vout iprod isup

* output noise at the full-scale point, X = Y = +150 mV; ngspice runs
* no noise analysis with KLU, so the solver goes back to Sparse here
alter vx dc = 0.15
alter vy dc = 0.15
option sparse
noise v(outp, outn) vx dec 50 1k 1G
setplot noise1
wrdata noisespec.txt onoise_spectrum
setplot noise2
let vn_total_uv = onoise_total * 1e6
print vn_total_uv
print vn_total_uv > noisetotal.txt
.endc
.end
